Eye below 400 mV at the rated minimum input
===========================================

With the source set so that the pins saw about 305 mVppd, the PRBS7 eye of the first cut was
372.6 mV at slow_hot and 378.7 mV at slow_cold, at 96 to 98% of the swing, so the channel was
short of gain rather than closed by ISI. The main bench never showed it because its 800 mVppd
source gives 345 to 471 mVppd at the pins over the corners (the rsil input termination passes
0.43 to 0.59 of the source).

The pre-driver's degeneration went from 48 to 40 ohm, about 1 dB more gain. The new prbs_min bench
sizes its source from the pins' own divider at its corner (an ac point before the transient) to
300 mVppd at the pins, and the vce benches do the same for 500 mVppd. In dev runs on the
schematic, prbs_min then read 432.5 mV at slow_hot, 435.6 mV at slow_cold and 472.2 mV at typical,
and hd3 stayed at -44.5 dBc or better. The row eye_min holds it at every corner.
