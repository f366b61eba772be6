Reference collector two Vbe below the fallback
==============================================

With iref absent, the injection diode fed the fallback's current into the iref pin, and from there
through the reference diode xqdref to the collector of xqref. That put col two Vbe below the
fallback node fb, while fb itself sits two Vbe and the reference's emitter drop above ground, so
xqref ran with little more than its emitter drop across it. At fast_cold it read 0.05 V of Vce
(col 0.10 V, eref 0.05 V, at the end of the 20 ns supply ramp), and the vce_noiref_edge5 bench
stopped there with a timestep too small on xqref at 20.4 ns. The bench had completed before the
bleeder of the ladder grew to 180 ohm, and the three helper capacitor variants of the helper
handover note each moved the stall to another run rather than removing it.

The injection diode now feeds col directly, one Vbe below fb. With iref absent xqref runs with
0.86 V of Vce at fast_cold, and vce_noiref_edge5 completed there with 1.322 V
(``signoff sim signoff/alnis.toml vce_noiref_edge5 --corner fast_cold``, bias block extracted,
on the change that made it). In the sign-off run on commit 093f043 every vce run completed at
every corner, and the fallback holds the stages at 28.7 to 46.6% of their current (row
iref_fallback), 1 to 2.4 points less than before. With iref flowing the diode is left with 0.13 V
at slow_hot to 0.65 V at fast_cold across it (``injection_v`` of the levels bench, ``make levels``
on commit 4c26b69). While it injects about 90 uA at fast_cold it has 0.83 V across it, so at
0.65 V its current is some 3e-4 of that, and the mirror's current is not moved by it. The iref pin, when nothing drives it, now floats near ground instead of sitting
one Vbe above col.

With the open pin held only by its capacitor and by the devices' leakage, the runs were repeated
without rshunt in the options (``signoff sim`` on a copy of the sign-off configuration whose
options leave it out, commit 4c26b69, drawn blocks extracted). vce_noiref_edge5 completed at
fast_cold with 1.321 V, and iref_absent at fast_hot read 1.400 V with the fallback at 38.8%.

The node voltages above come from that bench's deck at fast_cold, before and after the change,
run once more by ngspice with the bias block's nodes written to a raw file (0.06 V on the open pin
at 35 ns).
