Output driver current density
=============================

The whole supply current of alnis_outdrv runs through one loop per side. It leaves the vcc bus
through the back-termination rsil, which lies above the bus, comes down the edge strap as bp to
the rppd in the middle band, and reaches the collector walls of outp and outn. From there it passes
the pair to its emitters (ep, en), the split tails to their emitters (tep, ten) and the tail rsil to
the vss band. While the input is held away from zero, a further current crosses from one emitter
net to the other through the degeneration on the centre line. Every segment of these paths in
layout/alnis_outdrv.py is compared here with the current rating that the kit gives for its layer,
via or resistor.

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
`--corner slow_hot`, on commit fdbd02d. The input is once at rest and once held at the rated maximum
of 500 mVppd at the pins, as a long run of equal bits holds it. Both hot corners are at 105 C, and
slow_hot (2.375 V) draws more than fast_hot (2.625 V), since its tails carry 15.8 mA per side against
14.9 mA.

.. list-table::
   :header-rows: 1

   * - Current (mA)
     - fast_hot, rest
     - fast_hot, held
     - slow_hot, rest
     - slow_hot, held
   * - back-termination of one side
     - 14.86
     - 17.29
     - 15.68
     - 17.70
   * - collectors of one side
     - 14.86
     - 19.68
     - 15.68
     - 20.17
   * - largest pair collector
     - 1.49
     - 1.97
     - 1.57
     - 2.02
   * - tails of one side
     - 14.89
     - 14.91
     - 15.76
     - 15.79
   * - largest tail collector
     - 0.74
     - 0.75
     - 0.79
     - 0.79
   * - degeneration
     - 0
     - 4.81
     - 0
     - 4.56
   * - 100 ohm load
     - 0
     - 2.39
     - 0
     - 2.48

The degeneration current is the difference between the tails and the collectors of the side whose
pair carries less. That side's pair emitters carry a little more than its collectors, so the figure
is an upper bound. Taken on the other side it reads 4.76 mA at fast_hot and 4.39 mA at slow_hot,
and the pair's base currents (0.05 mA for both sides together) account for the difference.

A half row carries half of its side's collectors. The five trunks of a half row are taken to share
its emitter current evenly, and a centre trunk next to a degeneration pad is charged with the whole
degeneration current. The degeneration pads lie in the upper half, so the tails of the lower half
row exchange their share of the degeneration current, about half of it, through the emitter link at
the edge.

Paths
-----

Each segment is judged at the largest current of the table above. Widths and via counts are those
of layout/alnis_outdrv.py on commit fdbd02d, with the counts read from the drawn GDS (on commit
3f28791 for the segments that fdbd02d left as they were). The capacity is the rating times the width
or the count, and two layers in parallel add.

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
     - 17.70
     - 30%
   * - stack at the inner rsil head
     - vcc
     - 46 TopVia1
     - 64.4
     - 17.70
     - 27%
   * - stack at the inner rsil head
     - vcc
     - 205 of each of Via1 to Via4
     - 82
     - 17.70
     - 22%
   * - Metal1 into each rsil head
     - vcc, bp
     - Metal1, 19.96 um
     - 19.96
     - 17.70
     - 89%
   * - rsil heads (20 x 49.35 um)
     - vcc, bp
     - bar contact, 19.86 um
     - 37.2
     - 17.70
     - 48%
   * - stack at the outer rsil head
     - bp
     - 46 TopVia1, 205 of each of Via1 to Via4
     - 64.4
     - 17.70
     - 27%
   * - edge strap and band feed
     - bp
     - TopMetal1, 4.0 um
     - 60
     - 17.70
     - 30%
   * - stack at the inner rppd head
     - bp
     - 46 TopVia1, 205 of each of Via1 to Via4
     - 64.4
     - 17.70
     - 27%
   * - Metal1 into each rppd head
     - bp, outp, outn
     - Metal1, 19.96 um
     - 19.96
     - 17.70
     - 89%
   * - rppd body (20 x 2.27 um)
     - bp, outp, outn
     - 20 um wide
     - 24.0
     - 17.70
     - 74%
   * - rppd heads
     - bp, outp, outn
     - bar contact, 19.86 um
     - 37.2
     - 17.70
     - 48%
   * - column down the outer rppd head and wall stack
     - outp, outn
     - 28 TopVia1
     - 39.2
     - 17.70
     - 45%
   * - column down the outer rppd head and wall stack
     - outp, outn
     - 147 of each of Via1 to Via4
     - 58.8
     - 17.70
     - 30%
   * - column down the outer rppd head
     - outp, outn
     - TopMetal1, 1.7 um
     - 25.5
     - 17.70
     - 69%
   * - collector walls
     - outp, outn
     - TopMetal1, 3.0 um
     - 45
     - 20.17
     - 45%
   * - crossing in the middle band
     - outp, outn
     - TopMetal1, 1.7 um
     - 25.5
     - 10.09
     - 40%
   * - bridge of outn under outp
     - outn
     - Metal4 and Metal5, 3.0 um each
     - 12
     - 10.09
     - 84%
   * - ends of that bridge
     - outn
     - 9 TopVia1 each
     - 12.6
     - 10.09
     - 80%
   * - collector pad of one device
     - outp, outn
     - 2 TopVia1
     - 2.8
     - 2.02
     - 72%
   * - collector pad of one device
     - outp, outn
     - 6 of each of Via1 to Via4
     - 2.4
     - 2.02
     - 84%
   * - collector strap of one device
     - outp, outn
     - Metal1, 2.3 um
     - 2.3
     - 2.02
     - 88%
   * - collector contact of the kit's npn13G2 cell
     - outp, outn
     - bar contact, 1.65 um
     - 3.1
     - 2.02
     - 65%
   * - emitter jog of one pair device
     - ep, en
     - Metal2, 1.85 um
     - 3.7
     - 2.02
     - 55%
   * - trunk from the emitter bus to the tail collectors, all but the centre pair
     - ep, en
     - Metal4, 1.5 um
     - 3.0
     - 2.02
     - 67%
   * - that trunk over a bus
     - ep, en
     - 12 Via3
     - 4.8
     - 2.02
     - 42%
   * - collector stub of one tail device
     - ep, en
     - Metal1, 1.6 um
     - 1.6
     - 0.79
     - 49%
   * - Metal1 into the degeneration heads, input held
     - ep, dm, en
     - Metal1, 6.96 um
     - 6.96
     - 4.81
     - 69%
   * - degeneration rsil heads (7 x 3.765 um), input held
     - ep, dm
     - bar contact, 6.86 um
     - 12.9
     - 4.81
     - 37%
   * - degeneration rppd body (20 x 0.5 um), input held
     - dm, en
     - 20 um wide
     - 24.0
     - 4.81
     - 20%
   * - degeneration rppd heads, input held
     - dm, en
     - bar contact, 19.86 um
     - 37.2
     - 4.81
     - 13%
   * - degeneration pads, stacked to Metal3 across the resistor, input held
     - ep, en
     - 56 of each of Via1 and Via2
     - 22.4
     - 4.81
     - 21%
   * - degeneration pads to the centre trunk, input held
     - ep, en
     - 24 Via3
     - 9.6
     - 4.81
     - 50%
   * - centre trunks, input held
     - ep, en
     - Metal4, 3.0 um
     - 6.0
     - 4.81
     - 80%
   * - centre trunk over a bus, input held
     - ep, en
     - 24 Via3
     - 9.6
     - 4.81
     - 50%
   * - tail collector and pair emitter buses, input held
     - ep, en
     - Metal2 and Metal3, 2.0 um each
     - 8.0
     - 4.81
     - 60%
   * - emitter link at the edge, input held
     - ep, en
     - Metal4, 2.0 um
     - 4.0
     - 2.40
     - 60%
   * - that link over a bus, input held
     - ep, en
     - 16 Via3
     - 6.4
     - 2.40
     - 38%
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
     - 3.95
     - 49%
   * - tail track at the edge
     - tep, ten
     - Metal4 and Metal5, 5.0 um each
     - 20
     - 15.79
     - 79%
   * - tail feed to the rsil
     - tep, ten
     - Metal2 and Metal3, 8.0 um each
     - 32
     - 15.79
     - 49%
   * - Metal1 into the tail rsil heads
     - tep, ten, vss
     - Metal1, 19.96 um
     - 19.96
     - 15.79
     - 79%
   * - tail rsil heads (20 x 17.82 um)
     - tep, ten, vss
     - bar contact, 19.86 um
     - 37.2
     - 15.79
     - 42%
   * - vss band
     - vss
     - Metal1 to Metal3, 6.0 um each
     - 30
     - 15.79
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

On commit d4cd196 a held input at the rated maximum drove 4.78 mA (fast_hot) through the
degeneration, which exceeded three of its segments. The Metal1 into its 4 um rsil heads, and into
the rppd heads through pads of the same width, was rated 3.96 mA. The stacks from its pads to the
centre trunks held 6 of each of Via1 to Via3 (2.4 mA), and the centre trunks were 1.5 um of Metal4
(3.0 mA). The Metal1 into the tail rsil heads, 15.96 um wide, carried 15.81 mA at slow_hot (99%).
The currents on d4cd196 come from the same dc bench as the table of currents.

Commit fdbd02d changes the following, in the schematic and the layout script alike:

- The degeneration rsil is 7 um wide and 3.765 um long (was 4 by 1.6 um). Its pads, and the Metal1
  from the rsil to the rppd, follow the rsil's width. The rppd stays 20 by 0.5 um.
- Each degeneration pad is stacked from Metal1 to Metal3 across the whole resistor, and only its
  Via3 is confined to the centre trunk above it. The two pads and their stacks mirror each other.
- The centre trunks are 3.0 um wide (was 1.5 um), on both sides and in the upper and lower halves
  alike. The other trunks stay 1.5 um.
- The tail rsil is 20 um wide and 17.82 um long (was 16 by 14 um).

Each new length keeps the resistor's value at tt. It is a little more than the old length scaled
by the width, because the head resistance falls with the width. The table gives both values in ohm, from an ngspice run, not committed, of the resistors alone on the
kit's models (res_typ at 27 C, res_wcs at 105 C, res_bcs at 105 C and at -20 C). The wider rsil
holds less of its value in its heads, whose resistance does not follow the process corner, so the
composite spreads about 1% more over the corners.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Corner
     - d4cd196
     - fdbd02d
   * - degeneration composite
     - tt
     - 15.04
     - 15.04
   * - the same
     - slow_hot
     - 17.25
     - 17.42
   * - the same
     - fast_hot
     - 14.96
     - 14.80
   * - the same
     - fast_cold
     - 13.44
     - 13.32
   * - tail rsil
     - tt
     - 6.68
     - 6.68
   * - the same
     - slow_hot
     - 9.37
     - 9.39
   * - the same
     - fast_cold
     - 4.98
     - 4.97

Every segment now carries its held-input current with at least 11% margin at the hot corners. The
closest is the Metal1 into the back-termination heads at 89%, and the degeneration's own segments
are at 80% or less. The held-input current rises from 4.78 to 4.81 mA with the lower composite at fast_hot.

The channel and the output driver were run before (d4cd196) and after (fdbd02d), one bench at a
time. In the channel runs alnis_outdrv, alnis_bias and alnis_ladder are extracted from their layouts
and the other blocks are simulated from their schematics. rl_outdrv comes from the extracted output
driver alone. Both `signoff run -j 2 signoff/alnis_outdrv.toml` runs ended in SIGNOFF PASS, with drc
clean and lvs matched.

.. list-table::
   :header-rows: 1

   * - Row and run
     - d4cd196
     - fdbd02d
   * - return_loss, `signoff sim signoff/alnis.toml rl --corner tt`
     - 14.75 dB
     - 14.75 dB
   * - return_loss, the same with `--corner slow_hot`
     - 13.19 dB
     - 13.18 dB
   * - bw, `signoff sim signoff/alnis.toml ac --corner tt`
     - 7.667 GHz
     - 7.674 GHz
   * - bw, the same with `--corner fast_cold`
     - 8.292 GHz
     - 8.296 GHz
   * - hd3, `signoff sim signoff/alnis.toml hd3 --corner fast_hot`
     - -43.48 dBc
     - -43.55 dBc
   * - rl_outdrv, `signoff run -j 2 signoff/alnis_outdrv.toml`, worst corner (slow_hot)
     - 11.28 dB
     - 11.29 dB
   * - rl_outdrv, the same, best corner (fast_hot)
     - 13.15 dB
     - 13.12 dB
   * - alnis_outdrv.area_um2, the same run
     - 22689
     - 23762
   * - alnis_outdrv.wiring_fF, the same run
     - 1124
     - 1172

The larger resistors, pads and trunks add about 48 fF of wiring, most of it at the tail rsil and on
vss, and about 10 fF on each of ep and en. The return loss does not move. The bandwidth at fast_cold and the gain there (4.36 dB against 4.31 dB) rise a
little with the lower composite.
