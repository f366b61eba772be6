Reference and fallback devices at two Vbe
=========================================

With a collector resistor, the reference device's Vce is two Vbe less the resistor's drop. At the
nominal 200 uA the drop is 0.4 V, but while iref ramps up, or on the fallback at 60 uA, it is much
smaller. The vce run read 1.63 V on the reference at typical and 1.73 V at slow_cold, and the
iref_absent run read 1.63 V on the fallback device at slow_cold.

Each of the two devices now takes its collector current through a diode-connected npn13G2, which
drops one Vbe at any current, so its Vce stays near one Vbe.
