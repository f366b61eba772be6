Ladder spine vias off the grid
==============================

With R_CM widened for its 22 mA and the bleeder for its 7.5 mA, the Metal2 overlay of the vtl spine
in alnis_ladder was extended from the Rs taps down to the RL taps, so that it also carries the
pre-driver currents and the bleeder current between the two rows. The first `signoff run
signoff/alnis_ladder.toml` of that layout failed drc on the kit's rule 3.1 with 16,080 markers of
via1_drw_Offgrid and 4 of metal2_drw_Offgrid. The overlay is one via stack placed at the midpoint
of its two ends, and the new lower end put that midpoint on 2.5 nm (y = -22.7525 um), so every via
of the array was off the kit's 5 nm grid.

The layout script now rounds the centre of the stack to 10 nm. The next run passed drc with no
violation.
