Output driver current density
=============================

The supply current of alnis_outdrv enters at the vcc pin on the top edge and runs through one loop
per side. It goes down the vcc riser to the inner head of the back-termination rsil, through the
rsil to its outer head, down the edge strap as bp and along the middle band to the outer head of
the rppd, and from the rppd's inner head up the head column to the collector walls of outp and
outn. From the walls it passes the pair to its emitters (ep, en), the split tails to their emitters
(tep, ten) and the tail rsil to the vss band, which a TopMetal1 strap takes to the vss pins at
both ends. While the input is held away from zero, a further current crosses from one emitter net
to the other through the two halves of the degeneration. The outputs carry only what the load
takes. Every segment of these paths in layout/alnis_outdrv.py is compared here with the current
rating that the kit gives for its layer, via, contact or resistor.

Ratings
-------

The ratings are those of the SG13G2 Process Specification, Rev. 1.2, section 2.15 (Maximum Current
Densities), stated for a lifetime of 11 years at 105 C, with the resistors from sections 2.7 (Rsil)
and 2.8 (Rppd) and the device from section 3.1 (npn13g2).

.. list-table::
   :header-rows: 1

   * - Element
     - Rating
     - Source
   * - Metal1, wider than 0.36 um
     - 1 mA/um
     - section 2.15, JMAXM1
   * - Metal2 to Metal5, wider than 0.3 um
     - 2 mA/um
     - section 2.15, JMAXM2 to JMAXM5
   * - TopMetal1
     - 15 mA/um
     - section 2.15, JMAXM6
   * - TopMetal2
     - 16 mA/um
     - section 2.15, JMAXM7
   * - Contact
     - 0.3 mA each
     - section 2.15, JMAXCNT
   * - Via1 to Via4
     - 0.4 mA each
     - section 2.15, JMAXVIA1 to JMAXVIA4
   * - TopVia1
     - 1.4 mA each
     - section 2.15, JMAXTVIA1
   * - TopVia2
     - 10 mA each
     - section 2.15, JMAXTVIA2
   * - Rppd body
     - 1.2 mA/um of width
     - section 2.8, IMRPPD
   * - Rsil
     - limited by its contacts
     - section 2.7
   * - npn13G2 collector
     - 3.5 mA
     - section 3.1, NPN13G2_ICMAX

Section 2.7 limits the rsil by its contacts, and section 2.15 rates a contact, not a contact bar.
The resistor PCells draw one contact bar, 0.16 um wide, across each head. A bar is rated here as
the square contacts that would fit in its length at the minimum contact space of 0.18 um (Cnt.b),
that is one contact for each 0.34 um, 0.3 mA each. A bar of length L carries at most
0.3 mA x floor((L + 0.18 um) / 0.34 um), about 0.88 mA/um. The rppd heads are rated the same way.
The kit's npn13G2 cell also draws bar contacts, and it is rated as a device by its maximum
collector current.

A resistor head is fed through Metal1 no wider than the head, so the Metal1 rating and the bar
together set the width of every resistor in the loop.

Currents
--------

The currents are DC operating points of the schematic of the whole channel with a 100 ohm load, from
`signoff sim signoff/alnis_outdrv.toml dc --corner slow_hot,fast_hot --schematic` on commit
b061755. The input is once at rest and once held at the rated maximum of 500 mVppd at the pins, as
a long run of equal bits holds it. Both hot corners are at 105 C, and slow_hot draws more than
fast_hot, so every segment is judged at the larger of the two.

.. list-table::
   :header-rows: 1

   * - Current (mA)
     - fast_hot, rest
     - fast_hot, held
     - slow_hot, rest
     - slow_hot, held
   * - back-termination of one side
     - 14.92
     - 17.34
     - 15.75
     - 17.77
   * - both back-terminations (vcc)
     - 29.84
     - 29.84
     - 31.49
     - 31.48
   * - collectors of one side
     - 14.92
     - 19.72
     - 15.75
     - 20.26
   * - largest pair collector
     - 1.49
     - 1.97
     - 1.57
     - 2.03
   * - tails of one side
     - 14.94
     - 14.97
     - 15.83
     - 15.85
   * - both tails (vss)
     - 29.89
     - 29.89
     - 31.66
     - 31.65
   * - largest tail collector
     - 0.75
     - 0.75
     - 0.79
     - 0.79
   * - degeneration, both halves
     - 0
     - 4.80
     - 0
     - 4.58
   * - 100 ohm load
     - 0
     - 2.38
     - 0
     - 2.49

The degeneration current is the difference between the tails and the collectors of the side whose
pair carries less, an upper bound by the base currents. The two halves of the degeneration have
the same value and each carries half of it, 2.40 mA at fast_hot.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer and place
     - Drawn
     - Rated (mA)
     - Worst case (mA)
     - Use
   * - vcc
     - TopMetal2, top edge, centre
     - 8 x 4 um on 8 TopVia2
     - 80
     - 31.5, slow_hot
     - 39%
   * - vss (two)
     - TopMetal2, left and right ends of the vss band
     - 6 x 6 um each on 9 TopVia2
     - 90 each
     - 31.7, slow_hot
     - 35%
   * - outp, outn
     - TopMetal2, left and right edges, level with the upper walls
     - 3 um wide from the wall to the edge, on 5 TopVia2
     - 48
     - 2.49, slow_hot
     - 5%

The rating of each pin is the smaller of its TopVia2 and its TopMetal2. Either vss pin alone can
carry the whole tail current, so the level above may join one or both. The outputs carry only the
load's current at DC, and the collectors' current returns through vcc and vss.

Paths
-----

Each segment is judged at the largest current of the table above. Widths and via counts are those
of layout/alnis_outdrv.py on commit 8767dfd, with the counts read from the drawn GDS. The capacity
is the rating times the width or the count, and two layers in parallel add.

.. list-table::
   :header-rows: 1

   * - Segment
     - Net
     - Drawn
     - Capacity (mA)
     - Current (mA)
     - Use
   * - vcc riser
     - vcc
     - TopMetal1, 8.0 um
     - 120
     - 31.49
     - 26%
   * - vcc bus, each half
     - vcc
     - TopMetal1, 4.0 um
     - 60
     - 17.77
     - 30%
   * - stack at the inner rsil head
     - vcc
     - 54 TopVia1
     - 75.6
     - 17.77
     - 24%
   * - stack at the inner rsil head
     - vcc
     - 245 of each of Via1 to Via4
     - 98
     - 17.77
     - 18%
   * - Metal1 into each rsil head
     - vcc, bp
     - Metal1, 23.96 um
     - 23.96
     - 17.77
     - 74%
   * - rsil heads (24 x 59.45 um)
     - vcc, bp
     - contact bar, 23.86 um (70 contacts)
     - 21.0
     - 17.77
     - 85%
   * - stack at the outer rsil head
     - bp
     - 54 TopVia1, 245 of each of Via1 to Via4
     - 75.6
     - 17.77
     - 24%
   * - edge strap and band feed
     - bp
     - TopMetal1, 4.0 um
     - 60
     - 17.77
     - 30%
   * - stack at the outer rppd head
     - bp
     - 54 TopVia1, 245 of each of Via1 to Via4
     - 75.6
     - 17.77
     - 24%
   * - Metal1 into each rppd head
     - bp, outp, outn
     - Metal1, 23.96 um
     - 23.96
     - 17.77
     - 74%
   * - rppd body (24 x 2.78 um)
     - bp, outp, outn
     - 24 um wide
     - 28.8
     - 17.77
     - 62%
   * - rppd heads
     - bp, outp, outn
     - contact bar, 23.86 um (70 contacts)
     - 21.0
     - 17.77
     - 85%
   * - head column and wall stack at the inner rppd head
     - outp, outn
     - 30 TopVia1
     - 42
     - 17.77
     - 42%
   * - head column and wall stack at the inner rppd head
     - outp, outn
     - 156 of each of Via1 to Via4
     - 62.4
     - 17.77
     - 28%
   * - head column
     - outp, outn
     - TopMetal1, 1.7 um
     - 25.5
     - 17.77
     - 70%
   * - collector walls
     - outp, outn
     - TopMetal1, 3.0 um
     - 45
     - 20.26
     - 45%
   * - crossing in the middle band
     - outp, outn
     - TopMetal1, 1.7 um
     - 25.5
     - 10.13
     - 40%
   * - bridge of outn under outp
     - outn
     - Metal4 and Metal5, 3.0 um each
     - 12
     - 10.13
     - 84%
   * - ends of that bridge
     - outn
     - 9 TopVia1 each
     - 12.6
     - 10.13
     - 80%
   * - collector pad of one device
     - outp, outn
     - 2 TopVia1
     - 2.8
     - 2.03
     - 72%
   * - collector pad of one device
     - outp, outn
     - 6 of each of Via1 to Via4
     - 2.4
     - 2.03
     - 85%
   * - collector strap of one device
     - outp, outn
     - Metal1, 2.3 um
     - 2.3
     - 2.03
     - 88%
   * - collector of the kit's npn13G2 cell
     - outp, outn
     - device
     - 3.5
     - 2.03
     - 58%
   * - emitter jog of one pair device
     - ep, en
     - Metal2, 1.85 um
     - 3.7
     - 2.03
     - 55%
   * - trunk from the emitter bus to the tail collectors
     - ep, en
     - Metal4, 1.5 um
     - 3.0
     - 2.03
     - 68%
   * - that trunk over a bus
     - ep, en
     - 12 Via3
     - 4.8
     - 2.03
     - 42%
   * - collector stub of one tail device
     - ep, en
     - Metal1, 1.6 um
     - 1.6
     - 0.79
     - 50%
   * - Metal1 into each degeneration rsil head, input held
     - ep, dm, dl
     - Metal1, 3.46 um
     - 3.46
     - 2.40
     - 69%
   * - degeneration rsil heads (3.5 x 3.765 um, each half), input held
     - ep, dm, dl
     - contact bar, 3.36 um (10 contacts)
     - 3.0
     - 2.40
     - 80%
   * - degeneration rppd body (10 x 0.5 um, each half), input held
     - dm, dl, en
     - 10 um wide
     - 12
     - 2.40
     - 20%
   * - degeneration rppd heads, input held
     - dm, dl, en
     - contact bar, 9.86 um (29 contacts)
     - 8.7
     - 2.40
     - 28%
   * - degeneration pads, stacked to Metal3, input held
     - ep, en
     - 56 of each of Via1 and Via2
     - 22.4
     - 2.40
     - 11%
   * - degeneration pads to the centre trunk, input held
     - ep, en
     - 24 Via3
     - 9.6
     - 2.40
     - 25%
   * - centre trunks, input held
     - ep, en
     - Metal4, 3.0 um
     - 6.0
     - 2.40
     - 40%
   * - tail collector and pair emitter buses, input held
     - ep, en
     - Metal2 and Metal3, 2.0 um each
     - 8.0
     - 2.40
     - 30%
   * - emitter jog of one tail device
     - tep, ten
     - Metal2, 1.85 um
     - 3.7
     - 0.79
     - 21%
   * - tail line of five devices
     - tep, ten
     - Metal2 and Metal3, 2.0 um each
     - 8.0
     - 3.96
     - 50%
   * - tail track at the edge
     - tep, ten
     - Metal4 and Metal5, 5.0 um each
     - 20
     - 15.85
     - 79%
   * - tail feed to the rsil
     - tep, ten
     - Metal2 and Metal3, 8.0 um each
     - 32
     - 15.85
     - 50%
   * - Metal1 into each tail rsil head
     - tep, ten, vss
     - Metal1, 19.96 um
     - 19.96
     - 15.85
     - 79%
   * - tail rsil heads (20 x 17.82 um)
     - tep, ten, vss
     - contact bar, 19.86 um (58 contacts)
     - 17.4
     - 15.85
     - 91%
   * - stack from the band to the vss strap, over each tail rsil
     - vss
     - 402 TopVia1, 1416 of each of Via3 and Via4
     - 563
     - 15.85
     - 3%
   * - vss strap over the band
     - vss
     - TopMetal1, 6.0 um
     - 90
     - 31.66
     - 35%

The stack to the vss strap sits over the tail rsils, so the band below it carries each side's
current only up into the strap, and the strap is charged with both sides' current for the case of
one vss pin. With the degeneration split above and below the pair, no degeneration current crosses
the emitter links at the edge.

The closest segment is the tail rsil heads at 91%, whose 20 um contact bar counts as 58 contacts.
Every other segment carries its held-input current with at least 12% margin.

The back-terminations are 24 um wide (they were 20 um, whose bars counted as 58 contacts, 17.4 mA,
below the 17.77 mA of a held input at slow_hot). Each is longer by the same ratio less the share of
its heads (59.45 against 49.35 um, and 2.78 against 2.27 um), so that each part keeps its value.
From `signoff sim` of a bench (not committed) that holds the resistors alone with the channel
configuration's corners, the composite reads 50.72 ohm at tt against 50.70 ohm before, 61.36
against 61.22 ohm at slow_hot and 43.01 against 43.09 ohm at fast_cold.

Return loss
-----------

The pins, the dummies and the wider back-terminations add capacitance to the outputs (the table
below is the capacitance-only extraction of `signoff extract signoff/alnis_outdrv.toml`). The
output pins were first drawn as TopMetal1 risers from the walls to the top edge, which added about
9 fF on each output and took rl_outdrv at slow_hot to 10.62 dB. The TopMetal2 strips to the sides
add about 4 fF. The return-loss runs below are of commit b061755, which had two TopVia2 on each
wall where 8767dfd has five (0.3 fF more on each output).

.. list-table::
   :header-rows: 1

   * - Net
     - 37c7d25, total
     - 37c7d25, to vss
     - 8767dfd, total
     - 8767dfd, to vss
   * - outp
     - 31.3 fF
     - 17.5 fF
     - 37.0 fF
     - 22.2 fF
   * - outn
     - 33.1 fF
     - 19.4 fF
     - 38.9 fF
     - 24.1 fF

.. list-table::
   :header-rows: 1

   * - Row and run
     - Corner
     - 37c7d25
     - b061755
   * - rl_outdrv, `signoff sim signoff/alnis_outdrv.toml rl`
     - tt
     - 12.79 dB
     - 12.41 dB
   * - rl_outdrv, the same
     - slow_hot
     - 11.18 dB
     - 10.79 dB
   * - rl_outdrv, the same
     - fast_cold
     - 12.97 dB
     - 12.65 dB
   * - return_loss, `signoff sim signoff/alnis.toml rl`
     - tt
     - 14.68 dB
     - 14.23 dB
   * - return_loss, the same
     - slow_hot
     - 13.13 dB
     - 12.69 dB
   * - return_loss, the same
     - fast_cold
     - 14.42 dB
     - 14.08 dB

The b061755 column of rl_outdrv is from `signoff run -j 2 signoff/alnis_outdrv.toml`, which ended in
SIGNOFF PASS, and that of 37c7d25 from a copy of that commit. Both use the extracted output driver.
rl_outdrv keeps 0.79 dB above its limit at slow_hot, return_loss 2.69 dB.

Not done
--------

- Reading the contact bars as square contacts leaves the tail rsil heads at 91%. The kit's npn13G2
  cell would fail the same reading at its collector bar (5 contacts, 1.5 mA, for 2.03 mA), so the
  device is rated by its maximum collector current instead.
- The composites keep a third in rsil. Moving more into rppd would narrow the back-termination's
  spread over the corners (rppd moves by about 10% between slow_hot and fast_cold where rsil moves by
  about 90%), but the degeneration would have to follow to keep the gain's spread, and that was not
  tried.
