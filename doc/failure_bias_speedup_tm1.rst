Top plate drop of the bias speed-up capacitor
=============================================

The top plate of the speed-up capacitor xcbfb in alnis_bias is on vbn. A TopMetal1 strip comes up
from a via stack on the vbn return below the capacitor and overlaps the plate's TopMetal1 across
its left edge. In the first run the strip reached 1 um into the capacitor, and drc failed with 2
markers of TM1.a (minimum TopMetal1 width 1.64 um) at (14.122, -12.99). The overlap left a step
0.78 um high in the merged TopMetal1, and the kit's euclidian width check measures 1.61 um from
the upper edge of the strip to the lower edge of the plate across that step.

The strip now reaches 2.5 um into the plate, so that the step is higher than 1.64 um. The next
`signoff run signoff/alnis_bias.toml` passed drc with no violation.
