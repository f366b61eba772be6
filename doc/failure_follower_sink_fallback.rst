Follower sinks above 1.5 V on the fallback reference
====================================================

On the fallback reference at fast_hot the stages run at about 60 to 70% of their current. The
follower sinks' collector rsil then dropped less, and the first iref_absent run read 1.58 V on the
sinks. The collector rsil was raised from about 125 to 165 ohm (0.65 V at 4 mA).

That was not enough once the vce benches held the input at its rated 500 mVppd during slow supply
ramps with iref absent. A resistor's drop scales with the current, and the 200 ns ramp at fast_hot
read 1.507 V on the sinks (dev run). Each sink now takes its excess voltage in five
diode-connected npn13G2 at the followers' density, which drop one Vbe at any current. The sinks'
smallest Vce is then set like the pre-driver tails' (VCC less two Vbe and the emitter rsil), 0.42 V
or more at slow_cold in the same dev runs.
