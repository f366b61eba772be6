Saturated bias devices and stalled transients
=============================================

In the first cut the fallback device xqfb of alnis_bias mirrored vbn with the reference's own
emitter resistor, so with iref flowing it asked for more than its supply resistor could give and
sat in deep saturation (0.04 V of Vce at slow_hot). A prbs run at slow_hot with the source at 0.1273
stopped at 9.59 ns with 'Timestep too small' on the bias helper, with the supply and iref constant.
With the fallback taken out on a copy the same run completed.

A 300 kohm rhigh in the fallback device's base now limits its base current. When iref flows, the
extra base current of a saturating device drops across it, and xqfb settles at its supply
resistor's current with about 0.3 V or more of Vce (dev runs of the iref_absent timing at the five
corners: 0.32 to 0.70 V with 272 kohm and 0.41 to 0.77 V with 354 kohm, with 300 kohm between). In the fallback state the drop is about
0.3 uA times 300 kohm, which raises the fallback's current, so its feed rsil went from 1000 to
1250 um. The resistor alone slowed the fallback's turn-off at power-up: the supply current
overshot to 89 mA for 4 ns at typical. An 8 um cap_cmim across it lets the base follow vbn at once.

The vce benches with the pattern running while iref is absent then stopped on the reference device
xqref instead (slow_cold, fast_cold and tt with 5 ps edges). With iref absent the fallback holds
vbn, nothing feeds xqref's collector, and xqref sits saturated with its base-collector junction
forward by 0.89 V and about 45 uA of base current. A 10 kohm rppd in its base drops that current
and keeps it out of deep saturation, and the three runs completed. At the nominal 0.4 uA of base
current it costs about 4 mV, or about 2% of every stage's current.

Two other changes were tried on copies and dropped. A resistor from the helper's collector into
vbn as the only fallback, with no fallback mirror, needs less current than the pull-down and the
sinks' base currents together, or it overrides iref; with the kit's spread of beta that left a
window so narrow that the supply current with iref present rose from 58 to 87 mA at typical. A
2 pF cap_cmim on vbn let two of three stalled runs complete, but the overshoot of the biasstep
bench rose to 19.3% against its 20% limit, so it was not taken. The injection diode that is now in
the design came after these: with iref absent it feeds part of the fallback current into the iref
pin, so xqref conducts in its active region, and with the 10 kohm base resistor every vce variant
with iref absent completed at every corner (the runs without either one still stalled at two
corners).

The ramped benches also fed iref from an ideal current source, which pushed the iref pin above VCC
while the supply was still below two Vbe and drove the helper into saturation. Those benches now
use a source whose current falls off within 0.2 V of VCC, as the reference mirror of the
integrating chip does. The first such source used max() of the headroom, whose kink at zero
stopped the 5 ps vce run at slow_cold on the helper while the pin sat 20 mV below VCC during the
ramp; a smooth tanh roll-off between 0 and 0.2 V of headroom let it complete.
