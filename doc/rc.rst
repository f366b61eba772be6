RC extraction
=============

Sign-off extracts capacitance only, so the resistance of the drawn blocks' wiring and via stacks
never reaches the channel's rows. `make rc` writes copies of the configurations with
``parasitics = "rc"`` on every drawn cell (`tools/rc_configs.py`, into ``build/rc/``), runs each
block's own configuration with it, and runs the channel's ac, step and levels benches at the five
corners with all three drawn blocks RC-extracted. It is not part of CI.

The figures below are from `make rc` on commit 96d1423 (2026-12-25) and, for capacitance only,
from `signoff run signoff/alnis.toml` and `make levels` on the same commit.

Blocks
------

Each block's configuration with RC extraction ended in SIGNOFF PASS: DRC, LVS and the block's own
row (rl_outdrv, idrv of the bias block, the ladder's attenuation and capacitance rows).

.. list-table::
   :header-rows: 1

   * - block
     - series paths, RC-extracted against the schematic
     - record
   * - alnis_ladder
     - Rs and RL +0.57%, R_CM, bleeder and damping rsil centred on their extracted values; stacks
       and straps 0.02 to 1.58% of each resistor, 0.27 ohm on the damping rsil
     - ladder RC note
   * - alnis_bias
     - reference and fallback emitter rsil +1.1% with 0.71% of vias and straps, scaling-stage rppd
       1.3 to 1.7% of vias and straps; idrv with RC within 1.62% of capacitance only at every corner
     - bias RC note
   * - alnis_outdrv
     - back-terminations 3.3 ohm of wiring on 50.7 ohm (6.4%), pair device to degeneration 3.5 to
       4.8 ohm on 15 ohm, tail device to its rsil 3.2 to 5.4 ohm (0.21 ohm in parallel) and 0.55
       ohm to the vss pin on 6.68 ohm
     - output driver emitter wiring note

Channel
-------

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain, C only (dB)
     - DC gain, RC (dB)
     - bw, C only (GHz)
     - bw, RC (GHz)
     - supply, C only (mA)
     - supply, RC (mA)
   * - tt
     - 5.16
     - 2.68
     - 7.60
     - 7.65
     - 66.0
     - 57.7
   * - slow_hot
     - 4.54
     - 2.45
     - 7.18
     - 7.23
     - 63.4
     - 56.8
   * - slow_cold
     - 4.56
     - 2.25
     - 7.40
     - 7.43
     - 63.2
     - 55.1
   * - fast_cold
     - 5.84
     - 2.96
     - 7.72
     - 7.80
     - 69.0
     - 58.9
   * - fast_hot
     - 5.45
     - 2.86
     - 7.84
     - 7.92
     - 69.6
     - 61.2

The ladder and the bias block now hold their figures with RC extraction. The output driver does
not: with it alone RC-extracted (a copy of the RC configuration with the other two blocks at
capacitance only, `signoff sim ... ac levels --corner tt`) the channel reads 2.61 dB and 57.5 mA at
tt, so it accounts for the whole difference above. Its output drop falls from 0.761 to 0.574 V.

Two causes meet there. Every tail carries only 0.1 V on its 6.68 ohm emitter rsil, so an ohm of
wiring in its path moves its current by more than 10%. And Magic writes each npn13G2 as a
subcircuit without terminal positions, so every device on a net sits at one point of the reduced
mesh, and the 3.5 to 4.8 ohm that the farthest pair device sees to the degeneration is put in
series with all of them (output driver emitter wiring note). The second makes the RC figure
pessimistic, but by how much is not settled. The repair that removes both is a degeneration and
tail segment per device, whose resistance dwarfs the wiring, as the bias block's redraw showed
for its emitter rsil. It is not drawn yet, and the item stands on the pending list.
