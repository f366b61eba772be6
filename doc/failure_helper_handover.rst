Helper Vce peak when iref is removed
====================================

The simulation options carry rshunt = 1e8, which puts 10 nS from every node to ground. To see
what it hides, the iref_absent bench was run at fast_hot with the options less rshunt
(``signoff sim`` on a copy of the sign-off configuration, commit 3b21d23, bias block extracted).
The largest Vce moved from 1.452 V (output tails) to 1.468 V, and its device from the output tails
to the base-current helper xqhelp. The fallback current moved only from 37.0% to 36.3% of the
current with iref.

The peak lies 4.9 ns into the removal of iref. The iref pin falls through the level at which
xqhelp turns off before fb has risen far enough for the fallback helper xqhfb to take over. For
about a nanosecond neither helper draws current through the 2.0 kohm collector resistor, so chelp
rises towards VCC while vbn dips. On the schematic the same run read 1.432 V, against the static
1.387 V on the fallback.

A capacitor of 20 um by 20 um (about 0.6 pF) from chelp to ground now holds chelp through the
handover. On the schematic, without rshunt, it brings the peak to 1.388 V, the static level; 12 um
by 12 um left 1.412 V. It is drawn below the compensation capacitor, its top plate taken up to the
chelp track on TopMetal1. With the drawn capacitor, iref_absent at fast_hot read 1.423 V with
rshunt, the output tails being the largest.

To ground, the capacitor held chelp low while the supply ramped, so the helper saturated, and the
whole sign-off run on commit 75a75c5 lost vce_edge5 at slow_hot to a timestep too small on xqhelp
at 17.1 ns. The capacitor now sits across the collector resistor, from chelp to vcc, so chelp
follows the ramp, and its bottom plate goes up to the vcc track on Metal5. vce_edge5 at slow_hot
then completes (1.198 V), and iref_absent at fast_hot reads 1.381 V with rshunt and 1.389 V
without it, vce_noiref_ramp200n 1.398 V without it (``signoff sim``, drawn blocks extracted, the
reference emitter at 109.5 um).

Runs without rshunt
-------------------

With the capacitor still to ground, the fallback feed at 1250 um (fallback feed note) and the
larger bleeder, the benches of the reference rows were run without rshunt (``signoff sim`` on a copy of
the sign-off configuration whose options leave rshunt out, commit d0025d4, bias block, ladder and
output driver extracted).

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - vce_max_v
     - fallback_pct
   * - iref_absent
     - tt
     - 1.243
     - 36.4
   * - iref_absent
     - slow_hot
     - 1.180
     - 29.3
   * - iref_absent
     - slow_cold
     - 1.352
     - 31.9
   * - iref_absent
     - fast_cold
     - 1.352
     - 47.3
   * - iref_absent
     - fast_hot
     - 1.389
     - 40.5
   * - vce_noiref
     - fast_hot
     - 1.371
     -
   * - vce_noiref_ramp200n
     - fast_cold
     - 1.309
     -
   * - vce_noiref_ramp200n
     - fast_hot
     - 1.399
     -

Every figure lies 100 mV or more below 1.5 V, the largest being 1.399 V (vce_noiref_ramp200n at
fast_hot, on the output tails), so the rows that the sign-off runs with rshunt do not rest on it. The sign-off options keep rshunt, and only the benches above were run without it.
