Ladder C1 top plate strap under the TopMetal1 minimum
=====================================================

When the terminations of alnis_ladder were widened to 8 um, C1 had to give up their own
capacitance and their wider wiring, and its side went from 3.61 um to 1.96 um. The first
`signoff run signoff/alnis_ladder.toml --only drc,lvs` of that layout (working tree before commit
66683c3) passed lvs and failed drc with two markers each of TM1.a (minimum TopMetal1 width
1.64 um) and TM1.b (minimum TopMetal1 space 1.64 um), one of each on either side of the C1 row.

The kit's cmim PCell draws the TopMetal1 of a 1.96 um capacitor 1.26 um wide, which is already
under TM1.a. The strap from the tap stack, 2.94 um tall and entering the capacitor by 1.0 um, left
a 0.61 um sliver of that TopMetal1 uncovered and came within 1.47 um of the TopMetal1 of C3 below.

The layout script now lets the strap cover the whole capacitor when the capacitor is narrower than
the strap, with the height cut to the capacitor's side (1.96 um). The next run passed drc with no
violation, and the strap still carries 29.4 mA against the 6.85 mA of a held Rs tap.
