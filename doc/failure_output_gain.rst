Output swing below plan
=======================

The first output driver, with 21.5 ohm of degeneration for a gain of 2, gave 450 mVppd at typical
and an eye of 397 mV at fast_cold, below the 400 mV of the main row. The hand estimate used 1/gm
alone, while the pair's emitter and base resistance add about 12 ohm to the degeneration. The
degeneration was cut to 15 ohm, which gives about 560 mVppd and an eye of 551 mV at typical, and
HD3 improved from -45.7 to -47.7 dBc at typical because the pre-driver now swings less for the same
output.
