Channel overshoot with both thermal cancellations
=================================================

alnis_outdrv at commit 37c7d25 has one rsil and cap_cmim branch pair across its degeneration, and
main's pre-driver (commit 35917ad) has its own branch across its degeneration. A copy of this branch
with main's `ip/alnis_predrv.sp` read, from `signoff sim signoff/alnis.toml step --corner
fast_cold` (alnis_outdrv, alnis_bias and alnis_ladder extracted), an overshoot of 3.27% against the
2.5% limit. The driver alone on this branch read 2.44%, and without its branches 1.67%.

The lift of each branch decays within the 2 ns that the step bench holds a level faster than the
heating builds up, so the output stands above the level at the end of the window, against which
the overshoot is taken (doc, output driver thermal cancellation). The driver now draws two
capacitors per branch, which doubles its time constant at the same lift. At commit b061755 the
driver alone reads 1.99% and the copy with main's pre-driver 2.62%, still above the limit. A third
capacitor per branch reads 2.35% with main's pre-driver on the schematic, and is not drawn. The
pre-driver's branch, with the same cause, is not this block's.

The pre-driver's branch was then lengthened in time constant rather than the driver given a third
capacitor. With 1.4 kohm and 10.2 pF (14 ns, two cap_cmim) against the 10 ns of the heating, the
channel's step overshoot reads 2.20% at fast_cold and the thermal tail at most 0.94% in the signoff
run on commit 96d1423 (thermal tail note). A 1.8 kohm branch read 2.11% but left 1.38% of tail at
fast_cold, and a 10 ns branch of 1.4 kohm and 7.4 pF read 2.34% (dev runs on a copy of main with
this driver merged, `signoff sim signoff/alnis.toml step steplong`).
