Ladder level current density
============================

The ladder level vtl of alnis_ladder hangs from VCC through R_CM and is held down by the bleeder to
VSS. R_CM carries both pre-driver currents and the bleeder current. From the top of the vtl spine
the pre-driver currents leave through the Rs terminations at the C1 row and the RL terminations at
the C7 row, and the bleeder current runs on down the spine to the decoupling capacitor's via stack,
across that capacitor's TopMetal1 to the bleeder's stack, through the bleeder and along the bottom
bar of the tie ring to the vss port. Each termination runs from the spine through its rppd and its
rsil to a via stack and a TopMetal1 strap onto the top plate of C1 or C7, where the a1 or a7 port
is. Each segment of these paths in layout/alnis_ladder.py is compared here with the kit's current
ratings, which are those given in Output driver current density, section Ratings (1 mA/um for
Metal1, 2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1, 0.4 mA for each Via1 to Via4,
1.4 mA for each TopVia1, 1.2 mA/um of width for an rppd body, and 1.875 mA/um for a bar contact,
which is that document's reading). The Metal1 of a resistor head is 0.04 um narrower than the
resistor, so the head sets the width of every resistor on the path. A held input is a normal
state of the line, so every path is sized for its held current with at least 10% margin at the
hot corners.

Resistors
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Value at tt (ohm)
   * - R_CM, rsil part
     - w = 36, l = 43.5
     - 8.70
   * - R_CM, rppd part
     - w = 36, l = 2.25
     - 18.19
   * - bleeder, rppd
     - w = 15, l = 10.12
     - 179.9
   * - Rs and RL, rsil part
     - w = 8, l = 18.15
     - 16.97
   * - Rs and RL, rppd part
     - w = 10, l = 1
     - 32.97

The values are the kit's models at 27 C with their heads, from an ngspice operating point of each
resistor fed 1 mA (a deck that is not committed). A termination reads 49.94 ohm, and its former
4 x 8.45 um rsil read 16.96 ohm. R_CM keeps a third of rsil like the other
composites of the ladder and is 0.885 times the former 30.4 ohm (rsil 12 x 15.6 um, rppd 24 x
1.63 um). The bleeder is rppd alone. A third of rsil at 15 um would need an rsil 127 um long,
more than twice the side of the decoupling capacitor beside which the bleeder is placed. Against the composite of the same value at tt (rsil 5 x 41.65 um, rppd 8 x
3.43 um), rppd alone reads 3.9% higher at slow_cold and 5.7% higher at fast_cold, where the drop
that it sets at power-up matters, and 7.8% lower at slow_hot.

Currents
--------

The currents come from the dc bench of the block's configuration,
`signoff sim signoff/alnis_ladder.toml dc --corner tt,slow_hot,fast_hot -j 1` on commit 66683c3,
with the extracted ladder and the schematics of the other blocks. The bench copies the voltages
across each resistor onto a replica of it and reads the replica's current. The input is once at
rest and once held with 0.5 V differential at the source, which puts 0.25 V (tt) to 0.29 V
(slow_hot) at the pins, at or a little above the peak of the rated 500 mVppd. Both hot corners are
at 105 C. The supply is 2.625 V at fast_hot, which draws the most.

.. list-table::
   :header-rows: 1

   * - Current (mA)
     - tt, rest
     - slow_hot, rest
     - fast_hot, rest
     - fast_hot, held
   * - R_CM
     - 25.32
     - 24.21
     - 26.66
     - 26.66
   * - bleeder
     - 10.11
     - 7.97
     - 11.74
     - 11.74
   * - one Rs tap
     - 4.03
     - 4.32
     - 4.02
     - 6.74
   * - one RL tap
     - 3.57
     - 3.80
     - 3.44
     - 5.76

Held input moves current between the sides but leaves the sum, so R_CM and the bleeder read the
same at rest and held. Every figure equals that of the former 4 um terminations on commit 5e5ce36
within 0.01 mA, because the termination kept its value. The largest held tap currents are at
slow_hot, 6.85 mA on an Rs tap and 6.02 mA on an RL tap. The drop across R_CM is 0.681 V at tt, 0.781 V at slow_hot and 0.693 V at
fast_hot.

Path
----

Each segment is judged at the largest current that passes it. Widths and via counts are those of
layout/alnis_ladder.py on commit 66683c3, with the counts read from the drawn GDS. The termination
rows hold for each of the four taps, at the held current of an Rs tap (6.85 mA) unless an RL tap
is named.

.. list-table::
   :header-rows: 1

   * - Segment
     - Net
     - Drawn
     - Capacity (mA)
     - Current (mA)
     - Use
   * - vcc bar above R_CM
     - vcc
     - Metal1, 36 um
     - 36
     - 26.66
     - 74%
   * - Metal1 into each head of R_CM
     - vcc, m1, vtl
     - Metal1, 35.96 um
     - 35.96
     - 26.66
     - 74%
   * - heads of R_CM
     - vcc, m1, vtl
     - bar contact, 35.86 um
     - 67.2
     - 26.66
     - 40%
   * - rppd body of R_CM
     - m1, vtl
     - 36 um wide
     - 43.2
     - 26.66
     - 62%
   * - spine from R_CM to the Rs taps
     - vtl
     - Metal1, 13 um, and Metal2, 14.12 um
     - 41.2
     - 26.66
     - 65%
   * - spine from the Rs taps to the RL taps
     - vtl
     - Metal1, 13 um, and Metal2, 14.12 um
     - 41.2
     - 18.62
     - 45%
   * - spine from the RL taps to the decoupling stack
     - vtl
     - Metal1 and Metal2, 13 um each
     - 39
     - 11.74
     - 30%
   * - decoupling stack and bleeder stack, each
     - vtl
     - 64 of each of Via1 to Via4
     - 25.6
     - 11.74
     - 46%
   * - decoupling stack and bleeder stack, each
     - vtl
     - 16 TopVia1
     - 22.4
     - 11.74
     - 52%
   * - straps to and from the decoupling capacitor's top plate
     - vtl
     - TopMetal1, 15 um
     - 225
     - 11.74
     - 5%
   * - Metal1 from the bleeder stack and into each bleeder head
     - vtl, vss
     - Metal1, 14.96 um
     - 14.96
     - 11.74
     - 78%
   * - bleeder heads
     - vtl, vss
     - bar contact, 14.86 um
     - 27.9
     - 11.74
     - 42%
   * - bleeder body
     - vtl, vss
     - 15 um wide
     - 18
     - 11.74
     - 65%
   * - bottom bar of the tie ring to the vss port
     - vss
     - Metal1, 16 um
     - 16
     - 11.74
     - 73%
   * - strap from the C1 top plate to the tap stack
     - a1p, a1n
     - TopMetal1, 1.96 um
     - 29.4
     - 6.85
     - 23%
   * - strap from the C7 top plate to the tap stack
     - a7p, a7n
     - TopMetal1, 2.94 um
     - 44.1
     - 6.02
     - 14%
   * - tap stack of each termination
     - a1, a7
     - 36 of each of Via1 to Via4
     - 14.4
     - 6.85
     - 48%
   * - tap stack of each termination
     - a1, a7
     - 9 TopVia1
     - 12.6
     - 6.85
     - 54%
   * - Metal1 into each rsil head, Rs
     - a1, s1
     - Metal1, 7.96 um
     - 7.96
     - 6.85
     - 86%
   * - Metal1 into each rsil head, RL
     - a7, l1
     - Metal1, 7.96 um
     - 7.96
     - 6.02
     - 76%
   * - rsil heads
     - a1, s1, a7, l1
     - bar contact, 7.86 um
     - 14.7
     - 6.85
     - 47%
   * - Metal1 into each rppd head and on to the spine
     - s1, l1, vtl
     - Metal1, 9.96 um
     - 9.96
     - 6.85
     - 69%
   * - rppd heads
     - s1, l1, vtl
     - bar contact, 9.86 um
     - 18.5
     - 6.85
     - 37%
   * - rppd body
     - s1, l1, vtl
     - 10 um wide
     - 12
     - 6.85
     - 57%

The current between the Rs and RL taps is the bleeder's and both RL taps' at fast_hot (11.74 mA
and 6.88 mA with the input held). The Metal2 overlay of the spine is one stack of 3,990 Via1, so its
vias carry far less than their rating. The Rs taps are the most loaded segments of the block, at
86% of the Metal1 into their rsil heads at slow_hot and 85% (6.74 mA) at fast_hot. Below the RL taps a plain Metal2 strip joins the overlay to
the decoupling stack, so the bleeder current does not rely on the 13 um of Metal1 alone.

The vcc port is a label on the Metal1 bar above R_CM. The level above must land its supply along
the whole 36 um of that bar, or on a stack as wide, to keep the bar within its rating.

Former sizes
------------

Before commit 5e5ce36, R_CM's rsil was 12 um wide and its rppd 24 um, and the bleeder was an rsil
5 um wide and an rppd 8 um wide on an 8 um Metal1 path, with an 8 um bottom bar on the tie ring.
At fast_hot R_CM carried 23.0 mA and the bleeder 8.1 mA in an operating point of the schematic on
commit d4cd196 (a deck that is not committed), so the Metal1 into the rsil heads of R_CM ran at
192% of its rating and that into the bleeder's rsil heads at 163%.

Runs of the R_CM and bleeder change
-----------------------------------

`signoff run -j 2 signoff/alnis_ladder.toml` on commit 5e5ce36 ended in SIGNOFF PASS with drc and
lvs clean, the fault ladder_cap_wrong_tap caught by lvs, and atten20 from 18.635 dB (fast_cold) to
25.494 dB, the same as before. The block grew from 17,489 um2 to 19,047 um2. The wiring of the
ladder nodes moved by less than 0.1 fF between the extractions of the two commits
(`signoff extract signoff/alnis_ladder.toml alnis_ladder`), so the wiring values in the schematic
were kept at that commit.

The channel, each run `signoff sim signoff/alnis.toml BENCH --corner CORNER` with the extracted
ladder, output driver and bias block, before on commit d4cd196 and after on commit 5e5ce36:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Corner
     - Before
     - After
   * - vce_edge5
     - vce_edge5
     - slow_cold
     - 1.4559 V
     - 1.4403 V
   * - vce_edge5
     - vce_edge5
     - fast_cold
     - 1.4385 V
     - 1.4317 V
   * - vce
     - vce
     - slow_cold
     - 1.4416 V
     - 1.4241 V
   * - headroom
     - vce
     - slow_hot
     - 0.2933 V
     - 0.2926 V
   * - power
     - power
     - tt
     - 152.89 mW
     - 159.97 mW
   * - main
     - prbs
     - slow_cold
     - 596.76 mV
     - 596.86 mV
   * - bw
     - ac
     - tt
     - 7.667 GHz
     - 7.666 GHz
   * - atten20
     - ac
     - tt
     - 22.709 dB
     - 22.710 dB

The input buffer, pre-driver and coil are schematics in these runs. In every vce_edge5 and vce run
the largest Vce is on the pre-driver pair, and the headroom at slow_hot is set by the output
driver's tails. The power rises by 7.1 mW, the bleeder's extra 2.8 mA at 2.5 V.

Terminations
------------

Until commit 66683c3 each termination had a 4 x 8.45 um rsil, whose head Metal1 (3.96 um) is
rated 3.96 mA, and landed on its top plate through a 4 x 4 stack with 2 x 2 TopVia1 (6.4 mA and
5.6 mA). An Rs tap carried 4.32 mA at slow_hot with the input at rest (109% of the head's Metal1)
and 6.85 mA with it held (173%), and an RL tap 6.02 mA held (152%). The held Rs current also
exceeded both stacks (107% of the vias below TopMetal1, 122% of the TopVia1).

The rsil of every termination is now 8 um wide and 18.15 um long, which keeps its 16.97 ohm and so
a third of the composite in rsil, and its stack is 6 x 6 with 3 x 3 TopVia1. The 10 um rppd was
already within its ratings and is unchanged. The Rs and RL terminations have the same size on both
sides. Each termination is 9.7 um longer than before, which widens the block from 99.4 um to 120.3 um
and its area from 19,047 um2 to 22,917 um2. The first layout of this change failed drc on the strap to the smaller C1
(see Ladder C1 top plate strap under the TopMetal1 minimum).

Node capacitance
----------------

The wider rsil brings more of its own capacitance to a1 and a7. The kit's rsil and rppd models
carry that capacitance themselves, in the schematic and in the extracted netlist alike, so it is
given to C1 and C7 as the parameter cterm of ip/alnis_ladder.sp, apart from the wiring cw1 and cw7.
Both come from the cap bench of the block's configuration, which drives each pair of ladder nodes
differentially at 1 GHz with every other node held, and reads each node's capacitance with every
coupling counted to ground. cterm is the bench's replica of one termination (term_ff), and the
wiring is the node in the extracted run less the node in the schematic run. Each total below adds
the stage capacitance that the node absorbs (18 fF at a1, 105 fF at a7).

.. list-table::
   :header-rows: 1

   * - Node
     - Target (fF)
     - Before (fF)
     - After (fF)
   * - a1
     - 41.2
     - 45.47
     - 41.19
   * - a3
     - 195.6
     - 195.76
     - 195.77
   * - a5 with d5
     - 323.7
     - 325.15
     - 325.26
   * - a7
     - 843.9
     - 848.51
     - 843.90
   * - one termination's own
     -
     - 3.26
     - 11.14

The figures come from `signoff sim signoff/alnis_ladder.toml cap --corner tt` and the same command
with `--schematic`, on the extracted layout, after on commit 66683c3 and before on a copy of commit
7c33d9a with the bench added and its replica at the former 4 x 8.45 um rsil. Before, the
terminations' own capacitance was not taken from C1 and C7, and the wiring at a1 had grown to
4.11 fF against the 3.09 fF of the schematic (9.75 fF against 8.40 fF at a7). With the wiring now 5.97 fF at a1 and 11.51 fF at
a7, C1 went from 3.61 um to 1.96 um a side and C7 from 22.02 um to 21.80 um. The C5 branch then
stood 1.56 fF (0.5%) above its target, mostly the own capacitance of the damping rsil. C5 now
gives that up as the parameter cr5 (14.41 um a side instead of 14.45 um), and the same cap bench
on the extracted layout of the commit that makes this change (38a9e37) reads 323.56 fF on the C5 branch, 195.78 fF
at a3, and 41.19 fF and 843.90 fF at a1 and a7 with the absorbed stage capacitance.

Runs of the termination change
------------------------------

`signoff run -j 2 signoff/alnis_ladder.toml` on commit 66683c3 ended in SIGNOFF PASS with drc and
lvs clean, the fault ladder_cap_wrong_tap caught by lvs with its patch on the new lines of the
layout script, and atten20 from 18.587 dB (fast_cold) to 25.344 dB against 18.635 dB to 25.494 dB
on commit 5e5ce36. The dc and cap benches carry no row, so the run leaves them out.

The channel, each run `signoff sim signoff/alnis.toml BENCH --corner CORNER` with the extracted
ladder, output driver and bias block and the schematics of the input buffer, pre-driver and coil,
before on commit 7c33d9a and after on commit 66683c3:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Corner
     - Limit
     - Before
     - After
   * - bw
     - ac
     - tt
     - 6 to 9 GHz
     - 7.673 GHz
     - 7.703 GHz
   * - bw
     - ac
     - slow_hot
     - 6 to 9 GHz
     - 6.841 GHz
     - 6.869 GHz
   * - bw
     - ac
     - fast_cold
     - 6 to 9 GHz
     - 8.293 GHz
     - 8.316 GHz
   * - atten20
     - ac
     - tt
     - at least 12 dB
     - 22.678 dB
     - 22.570 dB
   * - atten20
     - ac
     - slow_hot
     - at least 12 dB
     - 26.873 dB
     - 26.725 dB
   * - atten20
     - ac
     - fast_cold
     - at least 12 dB
     - 18.808 dB
     - 18.753 dB
   * - undershoot
     - step
     - tt
     - at most 2.5%
     - 0.641%
     - 0.643%
   * - overshoot
     - step
     - tt
     - at most 2.5%
     - 0.077%
     - 0.077%
   * - undershoot
     - step
     - fast_cold
     - at most 2.5%
     - 0.720%
     - 0.722%
   * - overshoot
     - step
     - fast_cold
     - at most 2.5%
     - 1.693%
     - 1.690%
   * - eye_min
     - prbs_min
     - slow_hot
     - at least 400 mV
     - 449.58 mV
     - 450.91 mV
   * - headroom
     - vce
     - slow_hot
     - at least 0.24 V
     - 0.2924 V
     - 0.2914 V

The bandwidth rises by 0.3 to 0.4% and atten20 falls by up to 0.15 dB, because a1 and a7 lost the
4.3 fF and 4.6 fF by which they stood above their targets before.
