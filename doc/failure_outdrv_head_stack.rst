Output driver head stack below the TopMetal1 width
==================================================

The outer head of each back-termination rppd in alnis_outdrv was 10 um long, and the stack up to the
collector wall covered only its top 3 um. The rest of the head reached the wall through the head's
own Metal1, 0.3 um wide. A column of stacked vias was added down the whole head, drawn 1.3 um wide on
every layer. The first `signoff run -j 2 signoff/alnis_outdrv.toml` of that layout failed drc with
2 markers of TM1.a (minimum TopMetal1 width 1.64 um), one in each column.

The column now keeps its lower metals and its TopVia1 at 1.3 um and draws its TopMetal1 1.7 um wide.
The next run passed drc with no violation and lvs matched.
