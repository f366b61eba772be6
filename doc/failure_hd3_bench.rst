HD3 tone amplitude
==================

The first hd3 bench failed at once because ngspice treats a one-point vector as a scalar, so
gain1g[0] is an error. After that fix the tone, sized from the small-signal gain at 1 GHz, gave
591 mVppd instead of 600 mVppd because the output compresses. The bench now runs a short transient,
corrects the amplitude from its peak-to-peak swing, and then runs the measured transient.
