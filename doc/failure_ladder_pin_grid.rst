Ladder port pins off the grid
=============================

The first drc of the drawn alnis_ladder failed on the kit's rule 3.1 topmetal1_pin_Offgrid with
8 markers. The pin squares of a1, a3 and a7 were placed at the centres of their capacitors, and a
side of 3.43 um or 11.015 um puts that centre on a 2.5 nm step, off the kit's 5 nm grid. Every
shape that the PCells drew was on the grid.

The layout script now rounds each label position to 10 nm. The next `signoff run
signoff/alnis_ladder.toml` passed drc with no violation.
