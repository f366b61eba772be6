Thermal tail
============

Each npn13G2 heats with its own dissipation, and its Vbe falls by about 1.5 mV/K. In a degenerated
pair the side that carries more current dissipates more, so its current grows further. The channel's
DC gain is therefore above its mid-band gain, and a held step creeps towards its final level after
the edge. The devices' own thermal time constant is near 5 ns (Nx = 1), but the feedback through
their current stretches the creep to a time constant near 10 ns.

Both pairs cancel their share electrically. A series rsil and cap_cmim across the degeneration
lowers the degeneration above its zero, so the gain in the signal band rises by the share that
heating adds at DC, and a step starts near its final level.

.. list-table::
   :header-rows: 1

   * - stage
     - branch across the degeneration
     - lift of the gain
     - time constant
   * - alnis_predrv
     - 1.4 kohm rsil, 10.2 pF (two cap_cmim)
     - about 2.2%
     - 14 ns
   * - alnis_outdrv
     - two branches of 558 ohm rsil and 14.6 pF, one from each emitter (output driver thermal
       note)
     - about 3.5%
     - 9 ns

The lift is in rsil because heating adds most at fast_cold and least at slow_hot, and rsil is
lowest at fast_cold and highest at slow_hot, so the lift follows in part. The branches' time
constants are at or above the creep's own. A branch that decays faster than the heating builds up
leaves the output above its later level, which the step bench reads as overshoot (channel
overshoot note): with 5 ns branches in both stages the step overshoot at fast_cold read 3.27%.

Which stage carried the tail
----------------------------

Runs of the steplong bench (tail_pct, the output's movement from 0.3 ns to 20 ns after one held
edge, as a share of the step) with selft=0 on one block's devices, on copies of commit b51d7c7
(before either branch, drawn blocks extracted, `signoff sim signoff/alnis.toml steplong`):

.. list-table::
   :header-rows: 1

   * - corner
     - every block heating
     - pre-driver not heating
     - input buffer not heating
   * - tt
     - 4.04%
     - 2.14%
     - 4.73%
   * - slow_hot
     - 1.90%
     - 1.06%
     -
   * - slow_cold
     - 4.10%
     - 2.06%
     -
   * - fast_cold
     - 6.18%
     - 3.39%
     -
   * - fast_hot
     - 3.54%
     - 2.07%
     -

The pre-driver carried about 1.9 points at tt and 2.8 at fast_cold, the output driver most of the
rest (2.7 points at tt in its own block bench, output driver thermal note), and the followers work
against the tail by about 0.7 points. The same commit, run for 41 ns, left 34.0 mV of the 0.71 V
step at 1.3 ns, 18.8 mV at 8 ns, 9.0 mV at 16 ns and 1.7 mV at 31 ns at tt, a time constant of
about 10.5 ns.

After the branches the channel reads the following (`signoff run signoff/alnis.toml` on commit
96d1423, drawn blocks extracted; tail_signed_pct and overshoot_20n_pct from its steplong runs).

.. list-table::
   :header-rows: 1

   * - corner
     - tail_pct before
     - tail after (signed)
     - overshoot against the level 20 ns on
     - step overshoot
   * - tt
     - 4.04%
     - +0.39%
     - 0.00%
     - 0.09%
   * - slow_hot
     - 1.90%
     - -0.18%
     - 0.32%
     - 0.00%
   * - slow_cold
     - 4.10%
     - +0.40%
     - 0.00%
     - 0.01%
   * - fast_cold
     - 6.18%
     - +0.94%
     - 1.08%
     - 2.20%
   * - fast_hot
     - 3.54%
     - -0.00%
     - 0.69%
     - 0.73%

The row thermal_tail holds tail_pct, as a magnitude, at 1.5% at every corner. The steplong bench
also prints the step's undershoot and overshoot against the level 20 ns after the edge
(undershoot_20n_pct, overshoot_20n_pct), which gate nothing. The doublet, DC less mid-band gain, fell from
0.47 dB (commit b51d7c7) to 0.06 dB at tt (row doublet).
