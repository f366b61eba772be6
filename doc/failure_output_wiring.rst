Output wiring of the drawn driver
=================================

The first layout of alnis_outdrv placed the pair as a two-row checkerboard and collected each row's
collectors on Metal2 and Metal3 buses, 4 um wide, in the channels between the rows. The buses of
outp and outn ran side by side, and the Metal4 emitter trunks crossed them on their way to the
tails. Its extraction put 33 fF from outp to vss, 25 fF from outp to outn and 20 fF to ep and en
on each output, against the 15 fF that the schematic had assumed. The return loss of the
extracted driver read 9.96 dB at typical, below the 10 dB limit.

A second layout flipped the n devices, stacked each collector up to a TopMetal1 line over its row
and gave each row one line per output. It read 12.2 dB at typical but only 10.9 dB at slow_hot.
The two lines of a row still faced each other, the trunks still crossed them, and every collector
carried a stack from Metal1 to Metal5. Magic charges the fringe of every layer of a same-net stack
to the substrate. A bare wall of Metal2 to TopMetal1 along half a row extracts at 10.7 fF, against
2.6 fF for TopMetal1 alone.

The pair is now a cross-coupled quad. Each side's five collectors in a half row feed one TopMetal1
wall through small stacks, both rows turn their collectors towards a middle band, and the two
outputs cross there once, outn on a short Metal4 and Metal5 bridge under outp. The tails sit above
and below the pair, so no trunk passes an output. Each output now extracts at about 13.4 fF to
vss, 4.9 fF to its own emitter net and 2.6 fF to the other output. `signoff run
signoff/alnis_outdrv.toml` reads 13.8 dB at typical and 12.3 dB at slow_hot.
