Ladder current density
======================

The ladder level vtl of alnis_ladder hangs from VCC through R_CM and is held down by the bleeder to
VSS. R_CM carries both pre-driver currents and the bleeder current. VCC enters on a TopMetal1 pin at
the top edge of the block and lands through a via stack as wide as R_CM on the Metal1 bar above it.
From the foot of R_CM the vtl spine (Metal1 with a Metal2 overlay) runs down between the two sides.
The pre-driver currents leave it through the Rs terminations at the C1 row and the RL terminations
at the C7 row, each an rppd and an rsil out to the a1 or a7 port on the Metal1 at the rsil's outer
head. The bleeder current runs on down the spine to the decoupling capacitor's via stack, across
that capacitor's TopMetal1 to the bleeder's stack, through the bleeder and straight down into the
stack under the vss pin at the bottom edge. The capacitors carry no DC, so the tap stacks and
straps onto the top plates of C1 and C7 and the damping branch are left out.

Ratings
-------

The ratings are those given in the output driver's current density document, section Ratings
(SG13G2 Process Specification, section 2.15 and sections 2.7 and 2.8), stated for 11 years at
105 C. They are read strictly here.

- A resistor's bar contact is rated as the square contacts that would fit along it at the minimum
  pitch (0.16 um cuts, 0.18 um space), 0.3 mA each. A head of width w gets floor((w + 0.04) / 0.34)
  of them, about 0.88 mA/um.
- The rating at 105 C holds at every corner, the cold ones included, and each segment is judged at
  the largest current that any of the five corners puts through it.
- Metal1 is 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, each Via1 to Via4 0.4 mA, each
  TopVia1 1.4 mA, and an rppd body 1.2 mA/um of width.

Currents
--------

The currents come from the dc bench of the block's configuration,
`signoff sim signoff/alnis_ladder.toml dc --corner tt,slow_hot,slow_cold,fast_cold,fast_hot` on
commit 0d791b3, with the ladder extracted (capacitance only) and the schematics of the other blocks.
The bench copies the voltage across each resistor onto a replica of it and reads the replica's
current. The input is once at rest and once held with 0.5 V differential at the source (0.22 V at
fast_cold to 0.29 V at slow_hot at the pins, at or above the peak of the rated 500 mVppd).

.. list-table::
   :header-rows: 1

   * - Current (mA)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - R_CM, held
     - 25.57
     - 24.43
     - 24.13
     - 27.13
     - 26.93
   * - bleeder
     - 10.28
     - 8.11
     - 8.81
     - 12.64
     - 11.93
   * - one Rs tap, rest
     - 4.04
     - 4.33
     - 4.01
     - 3.83
     - 4.02
   * - one Rs tap, held
     - 6.52
     - 6.85
     - 6.26
     - 6.23
     - 6.74
   * - one RL tap, held
     - 5.81
     - 6.06
     - 5.70
     - 5.57
     - 5.81

A held input moves current between the sides and leaves the sum, so R_CM and the bleeder read the
same at rest and held within 0.01 mA. R_CM and the bleeder carry the most at fast_cold, where the
supply is 2.625 V and the rppd of the bleeder is at its lowest, and the taps carry the most at
slow_hot. The replicas have no wiring, so they read about 1.5% above the drawn R_CM and bleeder.
The drop across R_CM is 0.675 V at tt, 0.773 V at slow_hot and 0.612 V at fast_cold.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer and size
     - Rated current
     - Worst-case current
     - Use
   * - vcc
     - TopMetal1, 36 x 9.5 um at the top edge, on a stack of 592 of each of Via1 to Via4 and 72 TopVia1
     - 100.8 mA (TopVia1), 540 mA in the pin
     - 27.13 mA (fast_cold)
     - 27%
   * - vss
     - TopMetal1, 17 x 4.05 um at the bottom edge, on a stack of 204 of each of Via1 to Via4 and 32 TopVia1
     - 44.8 mA (TopVia1), 255 mA in the pin
     - 12.64 mA (fast_cold)
     - 28%
   * - a1p, a1n
     - Metal1 at the outer head of the Rs rsil, 8.5 um wide
     - 7.5 mA (the head's 25 contacts)
     - 6.85 mA (slow_hot, held)
     - 91%
   * - a7p, a7n
     - Metal1 at the outer head of the RL rsil, 8.5 um wide
     - 7.5 mA (the head's 25 contacts)
     - 6.06 mA (slow_hot, held)
     - 81%

a3 (TopMetal1 on the top plate of C3) and a5 (Metal1 at the damping rsil's outer head) carry no DC.
The ladder ports stay inside the block, where the coil and the stages land on them.

Path
----

Widths and via counts are those of layout/alnis_ladder.py on commit 0d791b3, with the counts read
from the drawn GDS.

.. list-table::
   :header-rows: 1

   * - Segment
     - Drawn
     - Capacity (mA)
     - Current (mA)
     - Use
   * - vcc stack
     - 592 of each of Via1 to Via4
     - 236.8
     - 27.13
     - 11%
   * - vcc stack
     - 72 TopVia1
     - 100.8
     - 27.13
     - 27%
   * - Metal1 into each head of R_CM
     - 35.96 um
     - 35.96
     - 27.13
     - 75%
   * - heads of R_CM
     - bar contact, 106 contacts
     - 31.8
     - 27.13
     - 85%
   * - rppd body of R_CM
     - 36 um wide
     - 43.2
     - 27.13
     - 63%
   * - spine from R_CM to the Rs taps
     - Metal1, 13 um, and Metal2, 14.12 um
     - 41.2
     - 27.13
     - 66%
   * - spine from the Rs taps to the RL taps
     - Metal1, 13 um, and Metal2, 14.12 um
     - 41.2
     - 19.48
     - 47%
   * - spine from the RL taps to the decoupling stack
     - Metal1 and Metal2, 13 um each
     - 39
     - 12.64
     - 32%
   * - decoupling stack and bleeder stack, each
     - 64 of each of Via1 to Via4
     - 25.6
     - 12.64
     - 49%
   * - decoupling stack and bleeder stack, each
     - 16 TopVia1
     - 22.4
     - 12.64
     - 56%
   * - straps to and from the decoupling capacitor's top plate
     - TopMetal1, 17 um
     - 255
     - 12.64
     - 5%
   * - Metal1 from the bleeder stack and into each bleeder head
     - 16.96 um
     - 16.96
     - 12.64
     - 75%
   * - bleeder heads
     - bar contact, 50 contacts
     - 15.0
     - 12.64
     - 84%
   * - bleeder body
     - 17 um wide
     - 20.4
     - 12.64
     - 62%
   * - vss stack
     - 204 of each of Via1 to Via4
     - 81.6
     - 12.64
     - 15%
   * - vss stack
     - 32 TopVia1
     - 44.8
     - 12.64
     - 28%
   * - Metal1 into each rsil head, Rs
     - 8.46 um
     - 8.46
     - 6.85
     - 81%
   * - rsil heads, Rs
     - bar contact, 25 contacts
     - 7.5
     - 6.85
     - 91%
   * - rsil heads, RL
     - bar contact, 25 contacts
     - 7.5
     - 6.06
     - 81%
   * - Metal1 into each rppd head and on to the spine
     - 9.96 um
     - 9.96
     - 6.85
     - 69%
   * - rppd heads
     - bar contact, 29 contacts
     - 8.7
     - 6.85
     - 79%
   * - rppd body
     - 10 um wide
     - 12
     - 6.85
     - 57%

The current between the Rs and RL taps is the bleeder's and both RL taps' at fast_cold. Every
segment is within its rating. The vcc stack lands across the whole 36 um of the bar, so the Metal1
down to R_CM carries no more than its own width's rating.

Two widths changed for the strict contact reading. The rsil of every termination went from 8 um
(23 contacts a head, 6.9 mA) to 8.5 um, because a held Rs tap put its heads at 99% at slow_hot; it is
now 19.36 um long and keeps its 16.97 ohm. The bleeder went from 15 um (44 contacts, 13.2 mA) to
17 um, because it ran at 96% at fast_cold. The wider rsil adds 1.34 fF of its own to a1 and a7
(term_ff of the cap bench, 12.48 fF against 11.14 fF), which C1 and C7 give up. C1 is now 1.30 um
a side, above the kit's 1.14 um minimum MIM width, and a 9 um rsil (about 1.3 fF more) would take
it under that minimum.
