Folded resistors in the bias layout
===================================

The first layout of alnis_bias folded the two 110 um emitter rsil into three segments each, the
300 kohm rhigh base resistor of the fallback device into four and the 1250 um feed rsil into 26.
LVS matched, because the merged lengths were exact, but the extracted block no longer behaved like
its schematic. In the mirror bench the driver current with iref present rose by 2.0 to 2.8% over
the corners (30.52 mA against 29.81 mA at typical). With iref absent it rose by 4 to 14%, and the
fallback share at fast_cold went from 81% to 86% in this bench, close to the 90% limit of the row
iref_fallback.

Runs of the mirror bench at typical with one resistor folded at a time separated two causes.

.. list-table::
   :header-rows: 1

   * - folded resistor
     - driver current, iref present
     - driver current, iref absent
   * - none (schematic)
     - 29.81 mA
     - 18.82 mA
   * - emitter rsil, 3 segments
     - 30.52 mA
     - 19.06 mA
   * - base rhigh, 4 segments
     - 29.81 mA
     - 20.97 mA
   * - feed rsil, 26 segments
     - 29.81 mA
     - 18.12 mA

Each extra segment adds two heads of 4.5 ohm at 1 um width, so the folded emitter rsil were about
18 ohm (2.3%) high, which lifts vbn by about 4 mV at 200 uA. The folded rhigh was only 0.27% high,
but every inner node of it gets the 1e8 ohm shunt of the simulation options. At about 0.85 V each
shunt draws 8.5 nA from a chain that carries only about 150 nA of base current, so the fallback
device needed a higher vbn. Without the shunt the folded and the straight rhigh give the same
current within 0.1%. Note that the shunt on the base node of the straight rhigh already raises the
fallback current by about 10% (17.07 mA without it in the mirror bench at typical).

The 110 um resistors are now drawn as single straight bodies, and only the feed is folded, into
ten segments of 125 um. The extracted driver current with iref present equals the schematic's
within 0.01 mA at every corner (28.88 to 30.80 mA on the schematic of that time), and with iref absent it is 1 to 2% below
the schematic, which is the safe side for the fallback.
