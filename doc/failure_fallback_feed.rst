Fallback feed of 1000 um
========================

To lower vce_noiref_ramp200n, which read 1.450 V at fast_hot on the output tails, the fallback
feed rfb was shortened from 1250 um to 1000 um of rsil, so that the stages run at a larger share of
their current while iref is absent. The row then read 1.390 V at fast_hot, and the fallback took
55% of the current at fast_cold.

The next whole run of the sign-off (commit 7c33d9a) showed that every bench that starts from an
operating point (ac, step, hd3, noise, rl, prbs, prbs_min, biasstep, steplong, step_edge5, knee)
converged at fast_cold only by ngspice's transient fallback, after dynamic gmin, true gmin and
source stepping had failed. An operating point of the ac bench at fast_cold, run alone on the
same extracted netlists, failed in the same way with the 1000 um feed and converged by gmin
stepping with 1250 um or 1125 um. With iref flowing, the fallback's node fb sits only 0.19 V below
the iref pin at fast_cold with 1250 um, and 0.09 V with 1125 um, so its helper is close to turning
on. A stronger feed moves the circuit towards the point where the fallback helper and iref share
vbn, which is the state that the solver could not find.

The feed is back at 1250 um. The larger bleeder (pre-driver power-up note) lowers the output
tails' Vce with iref absent as well, and vce_noiref_ramp200n reads 1.392 V at fast_hot with the
1250 um feed (``signoff sim`` on commit d0025d4, drawn blocks extracted), and the ac bench at
fast_cold converges by gmin stepping again.
