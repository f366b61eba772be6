Output driver thermal cancellation
==================================

Two series branches of rsil and cap_cmim lie across the degeneration of alnis_outdrv, one from ep
and one from en, each a 1 by 80 um rsil (about 630 ohm) in series with a 66 by 74 um cap_cmim
(7.3 pF) whose bottom plate is the other emitter. Together they act as 315 ohm in series with
14.7 pF between ep and en. Above their zero, near 30 MHz, the 15 ohm degeneration falls to about
14.3 ohm, so the pair's gain rises by about 2.7%, which is what self-heating adds to its gain at
DC. A step therefore starts at its final level instead of creeping up to it.

The rsil is there for its spread. Heating adds most at fast_cold and least at slow_hot, and the
rsil is lowest at fast_cold (bcs, -20 C) and highest at slow_hot (wcs, 105 C), so the boost moves
the same way. It moves by about a factor of two where the heating moves by about five, so some
spread stays (table below).

The branches are drawn below the substrate ring. Each rsil runs from its side's emitter link
across the centre line to the top plate of the far capacitor, and the emitter links continue down
to the bottom plates. The p branch lies above the n branch and is otherwise its mirror image.

Block-level share
-----------------

The bench `benches/alnis_outdrv_steplong.sp` (bench steplong of `signoff/alnis_outdrv.toml`)
drives the driver alone from an ideal differential source of 300 mVppd at the ladder's level
through 25 ohm per side (Rs // RL of the ladder), with the 100 ohm load and the pads, and prints
tail_pct as the channel bench does (0.3 ns to 20 ns after the edge).

.. list-table::
   :header-rows: 1

   * - Corner
     - before
     - after, schematic
   * - tt
     - 2.72%
     - 0.05%
   * - slow_hot
     - 0.93%
     - -1.26%
   * - slow_cold
     - 2.60%
     - -0.16%
   * - fast_cold
     - 4.46%
     - 1.34%
   * - fast_hot
     - 2.66%
     - 0.20%

Before is the schematic of commit b51d7c7 (`signoff sim signoff/alnis_outdrv.toml steplong
--schematic`, tt on that commit, the other corners on a copy with the capacitors at 1.5 fF). After
is the schematic of commit 37c7d25 (run on a copy with the same values as parameters). Runs of the
same bench on copies with selft=0 on the tails alone give 0.22% at tt, so the pair carries nearly
all of the driver's share.

The rsil length was chosen from sweeps at 40 and 45 um (a single branch) and 80 and 84 um (two
branches). 84 um gives 0.17% at tt and 1.47% at fast_cold, 80 um gives 0.05% and 1.34%. A
shorter time constant leaves a dip of up to 1% between 2 and 8 ns after the edge, and 14.7 pF is
the smallest pair of capacitors that keeps it near 0.6% at tt, each capacitor under the kit's
5625 um2 limit per device.

More pair devices
-----------------

A pair of 14 devices per side lowers the heating share by about a quarter (2.13% at tt, 0.70% at
slow_hot, 3.50% at fast_cold, block bench on the schematic) and the spread after cancellation from
2.6 to 1.9 points. The same pair reads 11.01 dB of return loss at slow_hot on the schematic
(rl bench of `signoff/alnis_outdrv.toml`) against 12.56 dB with 10 devices, and the extracted
layout of the 10-device pair already reads about 1.3 dB below its schematic. The pair therefore
stays at 10 devices per side.

Channel
-------

`signoff sim signoff/alnis.toml steplong` at the five corners, alnis_outdrv, alnis_bias and
alnis_ladder extracted, the pre-driver as schematic and not yet cancelled.

.. list-table::
   :header-rows: 1

   * - Corner
     - b51d7c7
     - 37c7d25
   * - tt
     - 4.04%
     - 1.41%
   * - slow_hot
     - 1.90%
     - -0.21%
   * - slow_cold
     - 4.10%
     - 1.37%
   * - fast_cold
     - 6.18%
     - 3.05%
   * - fast_hot
     - 3.54%
     - 1.12%

The driver's share falls by 2.1 to 3.1 points. What is left is mostly the pre-driver's. With the
driver's own residue of -1.26% to 1.34%, the channel meets 1.5% at every corner only if the
pre-driver's residue stays within about 0.2% at fast_cold and slow_hot, so the spread of the two
cancellations together is the open part.

Other rows
----------

`signoff sim signoff/alnis.toml ac rl hd3 noise` on commit 37c7d25 (extracted driver):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - fast_hot
   * - ac.bw_ghz
     - 7.009
     - 6.678
     - 7.046
     - 7.244
   * - ac.doublet_db
     - 0.227
     - 0.006
     - 0.446
     - 0.195
   * - rl.rl_db
     - 14.68
     - 13.13
     - 14.42
     - 14.71
   * - hd3.hd3_dbc
     - -47.11
     - -48.61
     - -44.63
     - -43.84
   * - noise.vn_uvrms
     - 408.4
     - 446.8
     - 380.5
     - 445.3

The mid-band gain rises towards the DC gain (4.91 against 4.66 dB at tt), so the bandwidth against
the DC gain rises from 6.68 to 7.01 GHz at tt. The integrated noise rises by about 2%, from the
rsil branches' own noise above their zero.

The step rows lose margin at fast_cold, where the cancellation is strongest. `signoff sim
signoff/alnis.toml step --corner fast_cold` on commit 37c7d25 (extracted driver) reads an
overshoot of 2.44% against the 2.5% limit, where the results table's run read 1.67%. At tt the
overshoot is 0.30% and the undershoot 0.56%. power (160.5 mW at tt) and vce (1.325 V at tt,
1.427 V at slow_cold) do not move.
