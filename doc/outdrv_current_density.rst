Output driver current density
=============================

The whole supply current of alnis_outdrv runs through one loop per side. It leaves the vcc bus
through the back-termination rsil, which lies above the bus, comes down the edge strap as bp to
the rppd in the middle band, and reaches the collector walls of outp and outn. From there it passes
the pair to its emitters (ep, en), the split tails to their emitters (tep, ten) and the tail rsil to
the vss band. Every segment of that loop in layout/alnis_outdrv.py is compared here with the current
rating that the kit gives for its layer, via or resistor.

Ratings
-------

The ratings are those of the SG13G2 Process Specification, Rev. 1.2, section 2.15 (Maximum Current
Densities), stated for a lifetime of 11 years at 105 C, with the resistors from sections 2.7 (Rsil)
and 2.8 (Rppd).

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
   * - Contact
     - 0.3 mA each
     - section 2.15, JMAXCNT
   * - Via1 to Via4
     - 0.4 mA each
     - section 2.15, JMAXVIA1 to JMAXVIA4
   * - TopVia1
     - 1.4 mA each
     - section 2.15, JMAXTVIA1
   * - Rppd body
     - 1.2 mA/um of width
     - section 2.8, IMRPPD
   * - Rsil
     - set by its contacts
     - section 2.7

Section 2.7 refers the rsil rating to section 2.9, which in this revision describes Rhigh, so the
contact rating of section 2.15 is taken. The resistor PCells and the kit's npn13G2 cell draw one bar
contact, 0.16 um wide, where the specification rates a square contact of that side. A bar is rated
here at the same current density in its cross-section, 0.3 mA for each 0.16 um of its length
(1.875 mA/um). That reading is this document's, not the kit's.

A resistor head is fed through Metal1 no wider than the head, so the Metal1 rating, not the contact,
sets the width of every resistor in the loop.

Currents
--------

The currents are DC operating points of the schematic of the whole channel with a 100 ohm load, from
`signoff sim signoff/alnis_outdrv.toml dc --corner fast_hot --schematic` and the same with
`--corner slow_hot`, on commit 3f28791. The input is once at rest and once held at the rated maximum
of 500 mVppd at the pins, as a long run of equal bits holds it. Both hot corners are at 105 C, and
slow_hot (2.375 V) draws more than fast_hot (2.625 V), since its tails carry 15.9 mA per side against
15.0 mA.

.. list-table::
   :header-rows: 1

   * - Current (mA)
     - fast_hot, rest
     - fast_hot, held
     - slow_hot, rest
     - slow_hot, held
   * - back-termination of one side
     - 14.97
     - 17.26
     - 15.84
     - 17.76
   * - collectors of one side
     - 14.97
     - 19.52
     - 15.84
     - 20.13
   * - largest pair collector
     - 1.50
     - 1.95
     - 1.58
     - 2.01
   * - tails of one side
     - 14.99
     - 15.02
     - 15.92
     - 15.95
   * - largest tail collector
     - 0.75
     - 0.75
     - 0.80
     - 0.80
   * - degeneration
     - 0
     - 4.50
     - 0
     - 4.18
   * - 100 ohm load
     - 0
     - 2.26
     - 0
     - 2.36

The degeneration current is the difference between the collectors and the tails of a side. A half
row carries half of its side's collectors. The five trunks of a half row are taken to share its
emitter current evenly, and a centre trunk next to a degeneration pad is charged with the whole
degeneration current.

Paths
-----

Each segment is judged at the largest current of the table above. Widths and via counts are those
of layout/alnis_outdrv.py on commit 3f28791, with the counts read from the drawn GDS. The capacity is
the rating times the width or the count, and two layers in parallel add.

.. list-table::
   :header-rows: 1

   * - Segment
     - Net
     - Drawn
     - Capacity (mA)
     - Current (mA)
     - Use
   * - vcc bus, each half
     - vcc
     - TopMetal1, 4.0 um
     - 60
     - 17.76
     - 30%
   * - stack at the inner rsil head
     - vcc
     - 46 TopVia1
     - 64.4
     - 17.76
     - 28%
   * - stack at the inner rsil head
     - vcc
     - 205 of each of Via1 to Via4
     - 82
     - 17.76
     - 22%
   * - Metal1 into each rsil head
     - vcc, bp
     - Metal1, 19.96 um
     - 19.96
     - 17.76
     - 89%
   * - rsil heads (20 x 49.35 um)
     - vcc, bp
     - bar contact, 19.86 um
     - 37.2
     - 17.76
     - 48%
   * - stack at the outer rsil head
     - bp
     - 46 TopVia1, 205 of each of Via1 to Via4
     - 64.4
     - 17.76
     - 28%
   * - edge strap and band feed
     - bp
     - TopMetal1, 4.0 um
     - 60
     - 17.76
     - 30%
   * - stack at the inner rppd head
     - bp
     - 46 TopVia1, 205 of each of Via1 to Via4
     - 64.4
     - 17.76
     - 28%
   * - Metal1 into each rppd head
     - bp, outp, outn
     - Metal1, 19.96 um
     - 19.96
     - 17.76
     - 89%
   * - rppd body (20 x 2.27 um)
     - bp, outp, outn
     - 20 um wide
     - 24.0
     - 17.76
     - 74%
   * - rppd heads
     - bp, outp, outn
     - bar contact, 19.86 um
     - 37.2
     - 17.76
     - 48%
   * - column down the outer rppd head and wall stack
     - outp, outn
     - 28 TopVia1
     - 39.2
     - 17.76
     - 45%
   * - column down the outer rppd head and wall stack
     - outp, outn
     - 147 of each of Via1 to Via4
     - 58.8
     - 17.76
     - 30%
   * - column down the outer rppd head
     - outp, outn
     - TopMetal1, 1.7 um
     - 25.5
     - 17.76
     - 70%
   * - collector walls
     - outp, outn
     - TopMetal1, 3.0 um
     - 45
     - 20.13
     - 45%
   * - crossing in the middle band
     - outp, outn
     - TopMetal1, 1.7 um
     - 25.5
     - 10.06
     - 39%
   * - bridge of outn under outp
     - outn
     - Metal4 and Metal5, 3.0 um each
     - 12
     - 10.06
     - 84%
   * - ends of that bridge
     - outn
     - 9 TopVia1 each
     - 12.6
     - 10.06
     - 80%
   * - collector pad of one device
     - outp, outn
     - 2 TopVia1
     - 2.8
     - 2.01
     - 72%
   * - collector pad of one device
     - outp, outn
     - 6 of each of Via1 to Via4
     - 2.4
     - 2.01
     - 84%
   * - collector strap of one device
     - outp, outn
     - Metal1, 2.3 um
     - 2.3
     - 2.01
     - 87%
   * - collector contact of the kit's npn13G2 cell
     - outp, outn
     - bar contact, 1.65 um
     - 3.1
     - 2.01
     - 65%
   * - emitter jog of one pair device
     - ep, en
     - Metal2, 1.85 um
     - 3.7
     - 2.01
     - 54%
   * - trunk from the emitter bus to the tail collectors
     - ep, en
     - Metal4, 1.5 um
     - 3.0
     - 2.01
     - 67%
   * - trunk over a bus
     - ep, en
     - 12 Via3
     - 4.8
     - 2.01
     - 42%
   * - collector stub of one tail device
     - ep, en
     - Metal1, 1.6 um
     - 1.6
     - 0.80
     - 50%
   * - degeneration rsil heads (4 x 1.6 um), input held
     - ep, dm
     - Metal1, 3.96 um
     - 3.96
     - 4.50
     - 114%, exceeded
   * - stacks from the degeneration pads to the centre trunks next to those stacks, input held
     - ep, en
     - 6 of each of Via1 to Via3
     - 2.4
     - 4.50
     - 188%, exceeded
   * - centre trunks next to those stacks, input held
     - ep, en
     - Metal4, 1.5 um
     - 3.0
     - 4.50
     - 150%, exceeded
   * - emitter jog of one tail device
     - tep, ten
     - Metal2, 1.85 um
     - 3.7
     - 0.80
     - 22%
   * - tail line of five devices
     - tep, ten
     - Metal2 and Metal3, 2.0 um each
     - 8.0
     - 3.99
     - 50%
   * - tail track at the edge
     - tep, ten
     - Metal4 and Metal5, 5.0 um each
     - 20
     - 15.95
     - 80%
   * - tail feed to the rsil
     - tep, ten
     - Metal2 and Metal3, 8.0 um each
     - 32
     - 15.95
     - 50%
   * - Metal1 into the tail rsil heads
     - tep, ten, vss
     - Metal1, 15.96 um
     - 15.96
     - 15.95
     - 100%
   * - tail rsil heads (16 x 14 um)
     - tep, ten, vss
     - bar contact, 15.86 um
     - 29.7
     - 15.95
     - 54%
   * - vss band
     - vss
     - Metal1 to Metal3, 6.0 um each
     - 30
     - 15.95
     - 53%

Both resistors of each back-termination are 20 um wide, where the rsil was 8 um and the rppd 10 um.
Each is a little longer than the former number of squares (49.35 against 47.5 um, 2.27 against
2.0 um), because its head resistance falls with the width. The composite reads 50.70 ohm at tt
against 50.68 ohm before, 61.21 ohm against 60.41 ohm at slow_hot and 43.08 ohm against 43.67 ohm
at fast_cold. These come from an ngspice run, not committed, of the two resistors alone on the
kit's models (res_typ at 27 C, res_wcs at 105 C, res_bcs at -20 C).

Return loss
-----------

The wider rppd, its longer head column and the wider collector straps add about 4 fF from each
output to vss in the extraction (outp 17.5 fF, outn 19.4 fF, against 13.4 fF and 15.2 fF before),
and the return loss falls by about 1 dB.

.. list-table::
   :header-rows: 1

   * - Row and run
     - Corner
     - Before
     - After
   * - rl_outdrv, `signoff sim signoff/alnis_outdrv.toml rl`
     - tt
     - 13.75 dB
     - 12.91 dB
   * - rl_outdrv, the same
     - slow_hot
     - 12.20 dB
     - 11.26 dB
   * - return_loss, `signoff sim signoff/alnis.toml rl`
     - tt
     - 15.79 dB
     - 14.75 dB
   * - return_loss, the same
     - slow_hot
     - 14.33 dB
     - 13.19 dB

Both columns come from the extracted output driver, before from its layout and schematic on commit
8dfdd3f (return_loss at tt on 3b21d23, whose output driver is the same) and after from commit
3f28791. `signoff run -j 2 signoff/alnis_outdrv.toml` on 3f28791
passed, with rl_outdrv from 11.26 dB (slow_hot) to 13.14 dB (fast_hot).

Exceeded ratings
----------------

The degeneration carries current only while the input is held away from zero. At the rated maximum
it exceeds the Metal1 of its 4 um rsil heads, the via stacks from its pads to the centre trunks and
those trunks. It is not part of the supply loop and is left as it is.

The Metal1 into the tail rsil heads is at its rating at slow_hot, with no margin left.
