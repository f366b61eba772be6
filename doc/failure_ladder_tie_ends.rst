Ladder tie ends after the capacitor retune
==========================================

When the capacitor sides of alnis_ladder were taken to 3.61, 11.26, 14.45 and 22.02 um, the block
became 0.16 um narrower and 0.28 um shorter, and the first `signoff run -j 2
signoff/alnis_ladder.toml` failed drc with 20 markers of Cnt.b near the two upper corners of the
substrate-tie ring. The side ties had become 169.3 um long. The ptap1 PCell centres its contacts on
a 0.34 um pitch, and at that length the last contact of each side tie sat 0.08 um from the end that
meets the top tie, so it came too close to the top tie's contacts. At the former 169.6 um that
margin was 0.23 um.

The layout script now steps a side tie's length down by 0.1 um until its end contact clears its end
by 0.15 um, which gave 169.2 um. The next run passed drc with no violation, lvs matched and the
fault ladder_cap_wrong_tap was caught.
