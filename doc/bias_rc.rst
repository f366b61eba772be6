Bias block RC extraction
========================

The driver current of ALNIS is set by the reference's emitter rsil in alnis_bias against the output
tails' emitter rsil, so every ohm in series with the reference's emitter moves the stages' current
by almost 1%. Sign-off extracts the bias block for capacitance only. The resistor lengths of the
reference, the fallback device and the scaling stage are therefore centred on an RC extraction of
the drawn block, and the wiring of each current-setting resistor is drawn to stay near 2% of it.

Wiring
------

The reference's and the fallback device's emitter rsil (2 x 36.2 um) lie above their own devices,
drawn alike. The emitter leaves each npn13G2 upward on Metal2, 1.85 um wide beside the cell and
2.4 um above it, and lands on a Metal1 pad under the rsil's lower head through 30 Via1. The upper
head sits on a Metal1 pad that a stack of 12 x 12 cuts on each level and 5 x 5 TopVia1 takes to a
TopMetal1 vss bus. The vss pin is on the top edge, on that bus midway between the two stacks, with
8 TopVia2. The channel's vss track, which carries the substrate ties and the other resistors to
vss, reaches the same bus by a TopMetal1 strap up the left edge.

The emitter strips of the scaling stage (xq1 and the three followers) run straight down on Metal2,
1.8 um wide, across the channel onto a Metal1 pad at the top head of their own emitter rppd, which
lies under each device. The lower heads reach the col track through Metal5 strips three cuts wide,
with 3 x 8 cuts on each level at the head and 3 x 3 at the track. The pull-down, the helper's
bleeder and the keep-alive rhigh keep their Metal4 and Metal5 strips to their tracks, with 2 x 4
cuts at the heads.

Run
---

`.venv/bin/python tools/rc_configs.py signoff/alnis_bias.toml` writes build/rc/alnis_bias_rc.toml,
a copy with ``parasitics = "rc"`` and ``name = "alnis_bias_rc"``, which `signoff run -j 2
build/rc/alnis_bias_rc.toml` runs from the project root. It is not committed and stays outside
CI. `tools/bias_rc.py` reads the netlist that the run leaves in
build/signoff/alnis_bias_rc/netlists and gives, for each resistor, the two-point resistance of the
extracted wiring from the device's node to the near head and from the far head to the far node.
Magic extracts no resistance in the wires to an npn13G2 and puts each device terminal at the net's
label, so the strapped emitters are labelled on Metal2 at their own device. The resistor values are
those of the kit's model at tt. As in the ladder's record, Magic writes the resistors with
``postsim=1`` and counts each head as contact cuts on a 0.34 um pitch at 15 ohm each, so the
column "heads" is Magic's share of the wiring and "stacks" the rest.

Result
------

On commit 7f67c95, both runs ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn (um)
     - Schematic (ohm)
     - Extracted (ohm)
     - Heads (ohm)
     - Stacks and straps (ohm)
     - Stacks against schematic
   * - reference, eref to vss pin (xrref)
     - rsil 2 x 36.2
     - 129.95
     - 131.37
     - 5.00
     - 0.92
     - 0.71%
   * - fallback, efb to vss pin (xrfbe)
     - rsil 2 x 36.2
     - 129.95
     - 131.37
     - 5.00
     - 0.92
     - 0.71%
   * - scaling input, e1 to col (xr1)
     - rppd 2 x 5.67
     - 767.72
     - 780.42
     - 5.00
     - 12.20
     - 1.59%
   * - followers, each emitter to col (xrx1 to xrx3)
     - rppd 2 x 6.5
     - 874.98
     - 887.13 to 890.21
     - 5.00
     - 11.65 to 14.73
     - 1.33 to 1.68%
   * - pull-down, vbn to vss pin (xrpd)
     - rppd 1 x 12.1
     - 3178.95
     - 3219.41
     - 10.00
     - 39.46
     - 1.24%
   * - helper bleeder, chelp to vss pin (xrck)
     - rppd 2 x 19.2
     - 2516.17
     - 2543.46
     - 5.00
     - 26.78
     - 1.06%

The reference's path reads 2.91 ohm from eref to the rsil and 3.01 ohm from the rsil to the vss
pin, of which 2.5 ohm at each end is Magic's head. The fallback device's path reads the same within
0.01 ohm. The lengths were centred so that each extracted path equals the value that the block was
designed with at tt: 131.29 ohm for the reference's and the fallback device's emitter (the 1 x 17.82
um rsil of commit 12f97f1 with the kit's heads), 780.64 ohm for xr1 and 887.90 ohm for each
follower. The rsil is 2 um wide because Magic's heads on a 1 um rsil come to 10 ohm, 1 ohm above the
kit's head term, and on 2 um to 5.0 ohm against 4.5 ohm.

Driver current
--------------

idrv of the mirror bench on commit 7f67c95, `signoff run -j 2 signoff/alnis_bias.toml`
(capacitance only) and the RC copy above, bias block extracted from its layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance only
     - RC
     - RC against capacitance only
   * - tt
     - 30.02 mA
     - 30.28 mA
     - +0.88%
   * - slow_hot
     - 29.58 mA
     - 29.64 mA
     - +0.23%
   * - slow_cold
     - 29.25 mA
     - 29.61 mA
     - +1.20%
   * - fast_cold
     - 30.45 mA
     - 30.94 mA
     - +1.62%
   * - fast_hot
     - 31.12 mA
     - 31.22 mA
     - +0.30%

What is left between the two extractions is mostly the 0.5 ohm by which Magic's heads exceed the
kit's head term and the 0.9 ohm of stacks, which weigh most at fast_cold, where the rsil is
smallest. The layout of commit 12f97f1 read 30.25 mA at tt with capacitance only and 34.82 to
41.62 mA with RC (see the failure note on the bias block's RC wiring).

Not done
--------

- The scaling stage's paths stay between 1.3 and 1.7% with stacks alone, and between 2.0 and
  2.3% with Magic's heads counted. The ratio of the stage depends only on the difference between
  xr1's share and the followers', about 0.2%.
- Moving the emitter rsil above the row raised the block's area from 19213 to 27935 um2.
