Output driver dummies under the wall stack
==========================================

When shorted dummies were added at both ends of the pair rows of alnis_outdrv, the back-termination
rppd moved out by one device pitch to make room, and the stack from its inner head up to the
collector wall kept running from the head to the first pair device. It then covered each upper
dummy. The first `signoff run signoff/alnis_outdrv.toml --only drc,lvs` of that layout failed both.
lvs found outp and outn shorted to vss, because the stack's Metal1 lay on each dummy's collector
strip, and drc found 4 markers of V1.b (Via1 space) where the stack's Via1 met the Via1 of the
dummies' emitters.

The stack now ends 1.2 um before the dummy, which leaves it 3.6 um wide as before, and the wall
continues over the dummy on TopMetal1 alone. The next run passed drc with no violation and lvs
matched.
