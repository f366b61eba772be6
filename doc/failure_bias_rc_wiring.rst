Bias block wiring under RC extraction
=====================================

An RC extraction of alnis_bias as drawn on commit 12f97f1 (`signoff run -j 2
build/rc/alnis_bias_rc.toml`, the copy that `tools/rc_configs.py` writes) failed the block's own
row. idrv read 34.82 to 41.62 mA against the window of 27 to 33 mA, worst at fast_cold, where the
capacitance-only run read 30.25 mA at tt.

Cause
-----

Every resistor hung below the channel, and each head reached its track through a Metal1 jog, a
stack of 2 x 2 cuts a level up to Metal4 or Metal5, a strip 0.7 um wide across the channel and a
second 2 x 2 stack onto the Metal3 track. Magic counts 9 ohm for each Via1 to Via4 cut, so a stack
from Metal1 to Metal5 alone came to 9 ohm. Each vss head then reached the vss pin at the left edge
along the 2 um Metal3 track. The path was metal all the way, not the substrate: the hundreds of ohms
between the vss heads in the extracted netlist are Magic's reduction of the mesh, and the kilohms
belong to the resistors' body terminals in the substrate.

`tools/bias_rc.py` on that run gave, for the reference's 1 x 17.82 um emitter rsil (131.3 ohm),
15.8 ohm from eref to the rsil and 31.0 ohm from the rsil to the vss pin. Less the 10 ohm of
Magic's heads, 36.9 ohm (28%) was stacks and strips, which the fallback device's rsil matched. The
scaling stage's rppd carried 34 ohm each (3.8 to 4.4%), the pull-down 50 ohm (1.6%).

Fix
---

The two emitter rsil now lie above their own devices, 2 um wide, each between a Metal2 strip from
the emitter and a TopMetal1 vss bus with the vss pin on it, and the scaling stage's emitter strips
run straight onto their rppd. The lengths are centred on the extracted values. The RC copy then
read 29.61 to 31.22 mA, within 1.62% of the capacitance-only run at every corner. The paths and the
currents are recorded in the bias block's RC note.
