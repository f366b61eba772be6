Fallback device saturated while iref flows
==========================================

The first fallback of the rebuilt alnis_bias kept the old principle as it was: the fallback device
xqfb sits at vbn with the reference's emitter rsil and, with iref flowing, asks for more than its
feed gives. It then sat saturated with 0.08 to 0.14 V of Vce, and the vce bench stopped with
'Timestep too small' on xqfb at 26.8 ns at slow_cold and 27.3 ns at fast_cold (``signoff sim``,
schematic, working tree on commit fb7e029). A larger feed resistor, which asks xqfb for less
overdrive, still stopped at slow_cold at 24.6 ns.

The fallback device now asks for its 0.75 mA without saturating. The follower xqcl, whose base
sits on the bias node of the common-base stage, supplies what the feed does not give from k and
holds xqfb's collector near col, so xqfb keeps 0.38 to 0.64 V of Vce. The collector diode between
the feed node and xqfb was replaced by a 1.1 kohm rppd, so the feed node sits only 0.4 to 0.55 V
above col and the injection diode xqinj passes under 1 uA. In the fallback state the rppd takes
0.15 to 0.3 V of xqfb's Vce. The vce bench then completed at every corner.
