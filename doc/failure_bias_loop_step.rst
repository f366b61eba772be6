Bias loop overshoot after a step of iref
========================================

In the rebuilt alnis_bias the scaling stage drives about 3.7 x iref straight into col, and the
common-base stage xqcb passes the difference between that current and the reference's to h. Its
standing current is only 20 to 40 uA, so it can follow a fall of its emitter current by that much
and no more. The biasstep bench raises iref by 10% in 20 ps, which puts about 75 uA into col at
once: xqcb cut off, col rose from 0.69 to 1.17 V within 1 ns, and h was left to slew on its own
resistor. The output tail current overshot by 52.7% at tt and by 29.8 to 72.1% over the corners
with 0.6 pF on h, and still by 21.3 to 34.7% with 2 pF (``signoff sim`` of the biasstep bench,
schematic, working tree on commit fb7e029). With no capacitor on h the loop oscillated (397% at
tt). The 2 pF on h also slowed the start of the fallback: at slow_cold the stages had not started
40 ns after the supply was up.

A 36 um by 36 um cap_cmim from iref to col now filters the scaling stage's drive. With it the step
reaches col no faster than the loop can follow, and the overshoot fell below 1.1% at every corner,
with h loaded by only 10 um by 10 um (0.15 pF).
