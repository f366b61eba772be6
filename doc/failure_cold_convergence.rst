Transient stalls at the cold corners
====================================

The vce runs at fast_cold and slow_cold stopped with 'Timestep too small' on the bias helper and on
the fallback device. Both pass through zero current, where the self-heating of the npn13G2 model
stalls the trapezoidal integration. The configuration's spice options now select gear integration
and a 1e12 ohm shunt on every node, and both runs complete.
