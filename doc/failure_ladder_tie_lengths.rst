Ladder ties after the frequency scaling
=======================================

When the ladder was scaled from 1.2 to 1.14 in frequency, its capacitor sides became 3.615, 11.31,
14.59 and 22.095 um, and the drc of the redrawn block failed three times. Sides with a 5 nm last
digit put the halves that place the capacitors and their via stacks on 2.5 nm steps (rule 3.1,
several hundred via and metal markers), so C1 and C7 went to 3.62 and 22.1 um, within 0.2% of
their capacitance. The substrate-tie ring then broke Cnt.b, because the ptap1 PCell spaced its
contacts too closely on the odd lengths that the wider block gave the ties. The tie lengths are
now taken down to a 0.1 um step, which left a notch where the vertical ties met the top one
(Act.b), so the top tie is now placed on the vertical ties' ends. `signoff run
signoff/alnis_ladder.toml` then passed with drc clean, lvs matched and the fault caught.
