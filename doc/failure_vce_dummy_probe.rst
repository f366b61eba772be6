Vce rows voided by the output driver's dummies
==============================================

The output driver's shorted dummies (collector, base and emitter on vss) were listed by
`tools/vce_bench.py` as one more probe group, outdrv_qd, so every vce bench and iref_absent measured
their Vce as exactly 0 V. signoff reads an exact zero as a measure window outside the run, and in the
signoff run on commit 12f97f1 the rows vce, headroom, the vce variants, iref_absent_vce and
iref_fallback gave no value at any corner.

The generator now leaves out every device whose collector and emitter are one net, since it has no
Vce to probe, and prints how many it left out (146 npn13G2 in 27 probe groups, 4 shorted dummies
left out). In the signoff run on commit 96d1423 every one of those rows is measured and met.
