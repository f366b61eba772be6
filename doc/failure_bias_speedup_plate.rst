Bottom plate of the bias speed-up capacitor
===========================================

The speed-up capacitor xcbfb (cap_cmim, 8 by 8 um) across the 300 kohm base resistor makes the
base of the fallback device follow vbn at power-up. In the mirror bench at typical, a copy of the
netlist without it peaks at 42 mA of driver current (54 mA extracted), and the schematic with it
peaks at 19.4 mA. Its bottom plate is on bfb, because the schematic puts the top plate on vbn.

In the first drawn version the bottom plate and its Metal5 step lay over bare substrate. The
extraction gave bfb 2.31 fF to vss, against 0.67 fF before the capacitor was drawn. That
capacitance divides the step of vbn before it reaches bfb, and the base resistor restores bfb with
a time constant near 30 ns, so the fallback current stayed high after the supply ramp. The row idrv
(iref present) did not move, but the driver current with iref absent, which the mirror bench prints
as idrv0_ma (mean from 50 to 60 ns, 30 ns after the ramp), read up to 7% above the schematic.
Removing the extracted bfb to vss capacitance from the netlist brought it back to within 0.6% at
typical.

A Metal4 plane on vbn now lies under the bottom plate and the bfb step, clear of the bfb via. It
moves most of that capacitance to vbn, in parallel with the capacitor. The extraction gives bfb
1.57 fF to vss and 9.59 fF to vbn.

.. list-table:: idrv0_ma in mA, mirror bench
   :header-rows: 1

   * - corner
     - schematic
     - plate over substrate
     - plate over the shield
   * - tt
     - 19.17
     - 19.95 (+4.1%)
     - 19.49 (+1.6%)
   * - slow_hot
     - 14.60
     - 14.97 (+2.6%)
     - 14.59 (-0.1%)
   * - slow_cold
     - 17.07
     - 18.31 (+7.2%)
     - 17.58 (+3.0%)
   * - fast_cold
     - 25.14
     - 26.08 (+3.7%)
     - 25.72 (+2.3%)
   * - fast_hot
     - 19.56
     - 19.66 (+0.6%)
     - 19.55 (0.0%)

The figures with the layout are from `signoff run signoff/alnis_bias.toml`, and those of the
schematic from `signoff sim signoff/alnis_bias.toml mirror --schematic` at each corner. On the schematic of
that time the row idrv read 28.88 to 30.80 mA in every version. The later schematic with the
reference's base resistor and the injection diode reads 29.16 to 31.96 mA, the same with and
without the layout.
