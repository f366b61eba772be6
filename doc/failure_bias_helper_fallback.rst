Helper Vce on the fallback
==========================

Once the rppd from the fallback device's collector fed vbn, the base-current helper xqh of
alnis_bias carried only about 0.15 mA on the fallback, against 0.5 to 0.7 mA with iref flowing.
Its 1.8 kohm collector rppd then dropped too little, and iref_absent read 1.51 V on xqh at tt,
1.62 V at fast_cold and 1.37 to 1.41 V at the slow corners (``signoff sim``, schematic, working
tree on commit 8b0259b). With iref flowing the same rppd left xqh with 0.5 V of forward Vbc at
slow_hot. No single resistor serves both currents.

The collector rppd is now 0.65 kohm, and a 2.5 kohm rppd from the helper's collector to vss loads
it by a further 0.5 to 0.8 mA, so the drop varies far less between the two states. iref_absent
then read 1.26 V at tt and 1.36 V at fast_cold, on the pre-driver and the output tails.
