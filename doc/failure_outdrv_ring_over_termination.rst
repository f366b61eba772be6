Output driver tie ring over the back-termination rsil
=====================================================

When the back-termination rsil of alnis_outdrv moved above the vcc bus at 20 um wide, the top side
of the substrate-tie ring was meant to sit 2 um above it. The first `signoff run -j 2
signoff/alnis_outdrv.toml` of that layout failed drc with 76 markers (Cnt.j, CntB.b to CntB.j,
pSD.i and M1.c1, all at the rsil heads), and lvs and pex stopped because vcc and vss were shorted
through the substrate. The ring's height was taken from rsil_w after the tail section had set that
name to the 16 um width of the tail rsil, so the ring's Activ ran across both heads of each rsil.

The script now keeps the top of the back-terminations in its own name, block_top, and the ring
is placed from it. The next run passed drc, lvs matched and rl_outdrv held at every corner.
