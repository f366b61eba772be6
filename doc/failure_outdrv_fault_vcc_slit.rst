Output driver vcc riser in the back-termination fault
=====================================================

The vcc pin of alnis_outdrv was first drawn as TopMetal1 filling the whole gap between the inner
heads of the two back-termination rsils, from the vcc bus up to the block's top edge. In the copy
with tests/faults/short_back_termination.patch applied, the rsils are half as long, the gap grows
to about 68 um, and `signoff run signoff/alnis_outdrv.toml --only drc,lvs` on that copy failed drc
with one marker of Slt.c.TM1 (TopMetal1 wider than 30 um without a slit). lvs matched.

The riser now has a fixed width of 8 um, centred, and the vcc bus joins it to the rsil heads at any
length. The block itself and the faulted copy both passed drc with no violation and lvs matched.
