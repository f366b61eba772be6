Follower sinks above 1.5 V on the fallback reference
====================================================

On the fallback reference at fast_hot the stages run at about 60% of their current. The follower
sinks' collector rsil then drops less, and the iref_absent run read 1.58 V on the sinks. The
collector rsil was raised from about 125 to 165 ohm (0.65 V at 4 mA). The sinks keep about 0.6 V at
slow_cold with the full current.
