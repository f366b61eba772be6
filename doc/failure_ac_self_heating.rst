Bandwidth read against an AC gain that ngspice gets wrong
=========================================================

Up to commit b51d7c7 the ac bench took its reference gain from the AC sweep at 10 kHz, and the
bandwidth and the 20 GHz attenuation were read against it. The bandwidth reference note had already
moved that reference from 10 MHz to 10 kHz and called it the DC gain. It was not. ngspice's AC
analysis linearises the npn13G2's self-heating network with the wrong sign below the thermal pole
(near 30 MHz for Nx = 1), so the AC gain at low frequency lies below the true DC gain instead of
above it.

One device shows it. The selfheat bench (`benches/selfheat.sp`) holds one npn13G2 with 50 ohm in its
collector and 30 ohm in its emitter at 1.57 mA and reads its gain five ways. The run is
`signoff sim signoff/alnis.toml selfheat --corner tt` on commit b51d7c7.

.. list-table::
   :header-rows: 1

   * - method
     - gain
   * - .dc slope, 10 mV around the bias point
     - 0.773
   * - transient, 10 mV base step, 200 ns after the edge
     - 0.781
   * - transient, 10 mV base step, 2 ns after the edge
     - 0.618
   * - AC at 1 kHz
     - 0.476
   * - AC at 300 MHz
     - 0.589

The .dc slope and the long transient agree, so heating raises the DC gain (each device's Vbe falls
as it dissipates more). The 2 ns step and AC at 300 MHz agree too, since no heat moves in that
time. AC at 1 kHz then should read the DC gain, and reads 38% below it.

In the channel the same error made the reference 0.2 to 0.7 dB too low, so the -3 dB point sat too
far out. With the reference from a .dc slope the channel reads as follows (`signoff sim
signoff/alnis.toml ac` at each corner on commit b51d7c7, whose circuits equal those of the signed-off
run on 093f043, drawn blocks extracted).

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - mid-band gain (dB)
     - bandwidth, old reference (GHz)
     - bandwidth, .dc reference (GHz)
   * - tt
     - 5.14
     - 4.66
     - 7.69
     - 6.68
   * - slow_hot
     - 4.64
     - 4.43
     - 6.86
     - 6.38
   * - slow_cold
     - 4.57
     - 4.10
     - 7.46
     - 6.49
   * - fast_cold
     - 5.74
     - 5.00
     - 8.31
     - 6.65
   * - fast_hot
     - 5.30
     - 4.88
     - 7.87
     - 6.93

The error touched the rows bw and atten20, the doublet row (which printed the rise above the wrong
reference) and the channel model's low-frequency part, which is fitted from AC sweeps of the blocks.
The step, eye, noise, return-loss and HD3 figures come from transients or from frequencies above
200 MHz and were not touched.

The ac bench now runs a .dc sweep of the differential source (5 mV either way at each side) before
the AC sweep, takes the DC gain from its slope and searches the -3 dB point from 200 MHz up. It
prints gain_db (DC), midband_db (mean of the AC gain from 100 to 300 MHz) and doublet_db, DC less
mid-band. The ladder was then centred again on this bandwidth (ladder re-centring note).
