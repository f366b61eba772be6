Ladder RC extraction
====================

Sign-off extracts alnis_ladder for capacitance only, so the resistance of its wiring, via stacks and
resistor heads never reaches the sign-off runs. Every resistor length of the ladder is therefore
centred on an RC extraction of the drawn block, and every via stack and strap in series with a
resistor must add less than 2% of it (0.3 ohm on the 6 ohm damping resistor).

Run
---

The extraction is a copy of signoff/alnis_ladder.toml in /tmp with ``name = "alnis_ladder_rc"`` at
the top and ``parasitics = "rc"`` in [library], run as ``signoff run`` from the project root. It is
not committed and stays outside CI. `tools/ladder_rc.py` reads the netlist that the run leaves in
build/signoff/alnis_ladder_rc/netlists, takes each resistor's value from the kit's model at typical
(27 C) and adds the two-point resistance of the wiring of every net along the path. The differential
share of the vtl spine (half the resistance between the p and n taps) is counted with Rs and RL,
the spine from R_CM's rppd to the four tap heads with R_CM, and the spine from there to the bleeder
with the bleeder. The damping path runs from the a5 port to the top plate of C5.

Magic writes the resistors with ``postsim=1``, which takes the head term out of the kit's model,
and gives the heads to the wiring instead. It counts each head's bar contact as cuts on a 0.34 um
pitch at 15 ohm each (about 5.1 ohm um against the rsil model's 4.5 ohm um), so a path reads a
little higher than its schematic value even with no stack in it. The column "stacks and straps"
is the wiring less Magic's heads.

Result
------

`signoff run /tmp/.../alnis_ladder_rc.toml` on commit 0d791b3 ended in SIGNOFF PASS, and
`tools/ladder_rc.py` gives the following for each side (both sides read the same). The target is
the value that the ladder was designed with, the schematic value that of the drawn device in
ip/alnis_ladder.sp, and the extracted value that of the device and its wiring.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn (um)
     - Target (ohm)
     - Schematic (ohm)
     - Extracted (ohm)
     - Extracted against target
     - Stacks and straps (ohm)
     - Stacks and straps against target
   * - Rs and RL, each
     - rsil 8.5 x 19.36, rppd 10 x 1
     - 49.94
     - 49.93
     - 50.22
     - +0.57%
     - 0.008
     - 0.02%
   * - R_CM
     - rsil 36 x 42.8, rppd 36 x 2.2
     - 26.89
     - 26.40
     - 26.89
     - 0.00%
     - 0.426
     - 1.58%
   * - bleeder
     - rppd 17 x 11.35
     - 179.94
     - 177.58
     - 179.96
     - +0.01%
     - 2.309
     - 1.28%
   * - damping rsil
     - rsil 4 x 1.72
     - 5.99
     - 5.25
     - 5.99
     - 0.00%
     - 0.270
     - 4.5%

Before the lengths were centred, on the layout of commit 58734a5 with R_CM at 36 x 43.5 and
36 x 2.25 um, the bleeder at 15 x 10.12 um and the damping rsil at 4 x 2.15 um, the same run read
27.39 ohm for R_CM (+1.85%), 182.41 ohm for the bleeder (+1.37%), 6.74 ohm for the damping
branch (+12.5%) and 50.26 ohm for Rs and RL (+0.65%, rsil then 8 x 18.15 um). R_CM, the bleeder and
the damping rsil were shortened so that their extracted values equal the targets. Rs and RL stand
0.57% high, nearly all of it Magic's heads, and keep their lengths.

Most of the bleeder's wiring is the two 8 x 8 stacks on its way through the decoupling capacitor's
TopMetal1. Of the damping branch's 3.0 ohm of wiring, 2.73 ohm is its two heads and 0.27 ohm the
16 x 16 stack onto C5 with its straps, under the 0.3 ohm bound. With the kit's head term
(2.25 ohm for both heads) in place of Magic's, the centred branch would read 5.52 ohm, so the
branch is known to lie between 5.52 and 5.99 ohm until the head resistance is measured. The
sign-off runs simulate the drawn 5.25 ohm, which is below both.

Capacitor paths
---------------

The shunt capacitors carry no DC, but their series resistance damps the ladder. On commit b83d524
the same extraction put 1.30 ohm between the a7 port and the top plate of C7 (a 6 x 6 stack with
3 x 3 TopVia1), and each capacitor's bottom plate reached the other side's only round the tie ring,
1.85 ohm from the p to the n bottom plate of C7. The channel with the ladder RC-extracted (a copy of
signoff/alnis.toml with ``parasitics = "rc"`` on alnis_ladder, `signoff sim ... ac step`) read 7
to 8% less bandwidth than with capacitance only. C7 now lands through a 6 x 20 stack with 3 x 9 TopVia1,
as tall as the termination's rail, and a Metal5 strip on each side joins the side's bottom-plate
plane to the decoupling capacitor's, which both sides share.

.. list-table::
   :header-rows: 1

   * - Path
     - b83d524 (ohm)
     - 0d791b3 (ohm)
   * - a7 port to the top plate of C7
     - 1.30
     - 0.42
   * - a1 port to the top plate of C1
     - 1.30
     - 1.30
   * - bottom plates of C7, p to n
     - 1.85
     - 0.21
   * - bottom plates of C1, p to n
     - 1.89
     - 0.33

a3 is taken on the top plate of C3, and the C5 branch is the damping path above. C1 keeps its
6 x 6 stack, because C1 is 1.30 um a side and 1.3 ohm with its 2.7 fF is far out of band.

The channel, `signoff sim` of that copy with `ac step` at five corners, ladder RC-extracted, output
driver and bias block extracted for capacitance, input buffer, pre-driver and coil as schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - bw, b83d524
     - bw, 0d791b3
     - atten20, 0d791b3
     - overshoot, 0d791b3
     - undershoot, 0d791b3
   * - tt
     - 6.585 GHz
     - 6.941 GHz
     - 20.68 dB
     - 0.076%
     - 0.499%
   * - slow_hot
     - 6.226 GHz
     - 6.660 GHz
     - 24.02 dB
     - 0.035%
     - 0.406%
   * - slow_cold
     - 6.331 GHz
     - 6.715 GHz
     - 23.21 dB
     - 0.077%
     - 0.515%
   * - fast_cold
     - 6.579 GHz
     - 6.895 GHz
     - 17.80 dB
     - 1.519%
     - 0.572%
   * - fast_hot
     - 6.892 GHz
     - 7.223 GHz
     - 18.34 dB
     - 0.355%
     - 0.461%

The rest of the gap to the capacitance-only figures (1.3 to 1.8%) comes mostly from the
resistor heads, which the sign-off runs simulate with the kit's head term and the RC extraction
with Magic's.
