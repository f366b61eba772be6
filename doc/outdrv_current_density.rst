Output driver current density
=============================

The whole supply current of alnis_outdrv runs through one loop per side: from the vcc bus through the
back-termination (rsil, then rppd) to the collector walls of outp and outn, through the pair to its
emitters (ep, en), through the split tails to their emitters (tep, ten) and through the tail rsil
into the vss band. Every segment of that loop in layout/alnis_outdrv.py is compared here with the
current rating that the kit gives for its layer, via or resistor.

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

Currents
--------

The currents are DC operating points of the schematic of the whole channel with a 100 ohm load, from
`signoff sim signoff/alnis_outdrv.toml dc --corner fast_hot --schematic` and the same with
`--corner slow_hot`, on commit ea149bc. The input is once at rest and once held at the rated maximum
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
     - 17.78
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
     - 4.19
   * - 100 ohm load
     - 0
     - 2.26
     - 0
     - 2.35

The degeneration current is the difference between the collectors and the tails of a side. A half
row carries half of its side's collectors. The five trunks of a half row are taken to share its
emitter current evenly.

Paths
-----

Each segment is judged at the largest current of the table above. Widths and via counts are those
of layout/alnis_outdrv.py on commit ea149bc, with the counts read from the drawn GDS. The capacity is
the rating times the width or the count, and two layers in parallel add.

.. list-table::
   :header-rows: 1

   * - Segment
     - Net
     - Drawn
     - Capacity (mA)
     - Current (mA)
     - Use
   * - top bus, edge straps and feeds
     - vcc
     - TopMetal1, 4.0 um
     - 60
     - 17.78
     - 30%
   * - supply stack at the rsil head
     - vcc
     - 16 TopVia1
     - 22.4
     - 17.78
     - 79%
   * - supply stack at the rsil head
     - vcc
     - 80 of each of Via1 to Via4
     - 32
     - 17.78
     - 56%
   * - Metal1 from that stack into the rsil head
     - vcc
     - Metal1, 7.96 um
     - 7.96
     - 17.78
     - 223%, exceeded
   * - back-termination rsil heads (8 x 19 um)
     - vcc, bp
     - bar contact, 7.86 um
     - 14.7
     - 17.78
     - 121%, exceeded
   * - link from rsil to rppd
     - bp
     - Metal1, 7.96 um
     - 7.96
     - 17.78
     - 223%, exceeded
   * - back-termination rppd body (10 x 1 um)
     - bp, outp, outn
     - 10 um wide
     - 12.0
     - 17.78
     - 148%, exceeded
   * - back-termination rppd heads
     - bp, outp, outn
     - bar contact, 9.86 um
     - 18.5
     - 17.78
     - 96%
   * - column down the rppd head and wall stack
     - outp, outn
     - 16 TopVia1
     - 22.4
     - 17.78
     - 79%
   * - column down the rppd head and wall stack
     - outp, outn
     - 84 of each of Via1 to Via4
     - 33.6
     - 17.78
     - 53%
   * - column down the rppd head
     - outp, outn
     - TopMetal1, 1.7 um
     - 25.5
     - 17.78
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
     - 10.07
     - 39%
   * - bridge of outn under outp
     - outn
     - Metal4 and Metal5, 3.0 um each
     - 12
     - 10.07
     - 84%
   * - ends of that bridge
     - outn
     - 9 TopVia1 each
     - 12.6
     - 10.07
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
   * - stacks from the degeneration pads to the trunks, input held
     - ep, en
     - 6 of each of Via1 to Via3
     - 2.4
     - 4.50
     - 188%, exceeded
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

Return loss
-----------

The via column down each rppd head, the wider collector straps, the wider supply stacks and the
longer bridge add about 2.3 fF from each output to vss in the extraction (outp 15.7 fF, outn
17.5 fF). The return loss falls a little and keeps its margin.

.. list-table::
   :header-rows: 1

   * - Row and run
     - Corner
     - Before
     - After
   * - rl_outdrv, `signoff sim signoff/alnis_outdrv.toml rl`
     - tt
     - 13.75 dB
     - 13.61 dB
   * - rl_outdrv, the same
     - slow_hot
     - 12.20 dB
     - 12.09 dB
   * - return_loss, `signoff sim signoff/alnis.toml rl`
     - tt
     - 15.79 dB
     - 15.61 dB

Both columns come from the extracted output driver. Before is its layout on commit 8dfdd3f (for
return_loss, the whole worktree on commit 3b21d23), after is commit ea149bc. `signoff run -j 2
signoff/alnis_outdrv.toml` on ea149bc passed, with rl_outdrv from 12.09 dB (slow_hot) to 13.93 dB.

Exceeded ratings
----------------

The back-terminations are over their ratings even with the input at rest (15.84 mA at slow_hot).
The rppd body allows 12 mA at its 10 um width, and every feed into a resistor head must cross
Metal1 no wider than the head itself, so neither more vias nor wider wiring can cure it. Both
resistors of each back-termination need a width of at least 18 um at the same number of squares.
That is an rsil of about 18 x 43 um, which does not fit in the middle band, so it needs a new place
for the back-terminations and a new return-loss run.

The degeneration carries current only while the input is held away from zero. At the rated maximum
it exceeds the Metal1 of its 4 um rsil heads and the via stacks from its pads to the centre trunks.

The Metal1 into the tail rsil heads is exactly at its rating at slow_hot with the input held, with
no margin left.
