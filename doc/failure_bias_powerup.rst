Bias helper above 1.5 V at power-up and without iref
====================================================

The first vce run at typical read 2.19 V on the bias helper, and the first iref_absent run read
2.49 V on the same device. With the supply and iref ramped together in 1 ns, the compensation
capacitor on the iref node held vbn low for about a nanosecond while the helper's collector was
already at VCC. With iref absent, nothing flowed at all, so the helper, the follower sinks and the
output tails saw nearly the full supply.

A fallback reference fed from VCC through rsil was added to alnis_bias. It drives vbn through its
own helper whenever iref is missing, and the two helpers share one collector resistor. The vce
bench now ramps the supply in 20 ns, which is still far faster than any real supply and slow
enough for the bias loop to follow. The iref_absent bench runs the supply alone, then iref, then
iref removed, and its rows iref_absent_vce and iref_fallback hold the result at every corner.
