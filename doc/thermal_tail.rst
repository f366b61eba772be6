Thermal tail and the gain reference
===================================

The channel's differential gain rises by about 0.4 dB between a few MHz and a few hundred MHz, and
a step that is held settles within 0.3 ns to about 96% of its final value and creeps the rest of
the way over the next 20 ns. Both are one effect, the self-heating of the npn13G2 devices. In a
degenerated pair the side that carries more current dissipates more, its Vbe falls by about
1.5 mV/K with the kit's thermal resistance of about 11 kK/W per Nx = 1 device, and its current
grows further. The thermal time constant of about 5 ns puts the pole and zero of the resulting
doublet between about 1 and 100 MHz.

Runs at typical on copies of the schematic with selft=0 on the devices of one block at a time show
the cause (steplong bench, tail_pct from 0.3 ns to 20 ns after the edge). These were dev runs on the
design before the follower sinks got their collector diodes; the rows doublet and thermal_tail give
the figures of the design as it stands.

.. list-table::
   :header-rows: 1

   * - self-heating
     - tail_pct
     - doublet_db
   * - on in every block
     - 4.05%
     - 0.436 dB
   * - off in every block
     - 0.004%
     - 0.0 dB
   * - off in alnis_outdrv only
     - 1.21%
     -
   * - off in alnis_predrv only
     - 2.27%
     -
   * - off in alnis_inbuf only
     - 4.74%
     -

The output driver gives about 2.8 points of the tail and the pre-driver about 1.8. The followers
work against it by about 0.7. With self-heating off, the DC gain is also 0.5 dB higher, which
shows that the thermal feedback lowers the gain at DC and not in the signal band.

The ac bench now sweeps from 10 kHz, so bw and atten20 are taken against the DC gain as the
specification words them, and it prints doublet_db (largest gain below 1 GHz less the DC gain). A
new bench, steplong, holds one edge for 20 ns and prints tail_pct. Both are printed rows that gate
nothing.

The tail does not close the PRBS7 eye, whose longest run is seven bits (0.7 ns), and the step rows
are met with it. For data with long runs it is a pattern-dependent error of up to about 4% of the
swing, so the circuit should reduce it in a later revision. More devices in the output pair and
in the pre-driver (less thermal resistance per milliampere) or more degeneration against the same
swing would both do so, at the cost of input capacitance or gain. The present design leaves it as
it is, and the channel model will have to carry it.
