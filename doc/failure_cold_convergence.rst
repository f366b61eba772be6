Transient stalls at the cold corners
====================================

The vce runs at fast_cold and slow_cold stopped with 'Timestep too small' on the bias helper and on
the fallback device. Both pass through zero current while the supply ramps, and the runs stalled
there. With gear integration and a 1e9 ohm shunt on every node, the pattern-and-ramp bench at
slow_cold still stopped; with gear and a 1e8 ohm shunt it completed, as did trapezoidal
integration with a 1e9 ohm shunt (dev runs on a copy of the design).

The configuration's spice options then became reltol=1e-4, gear integration and a 1e8 ohm shunt.
The shunt hid a Vce peak on the bias helper (helper handover note), and it left every configuration
in commit fb7e029. The options are now reltol=1e-4 and gear integration, which the first cut
already had, and every bench completed at every corner with them in the run named in the README's
table.
