Output driver thermal cancellation
==================================

Two series branches of rsil and cap_cmim lie across the degeneration of alnis_outdrv, one from ep
and one from en. Each is a 1 by 80 um rsil (558 ohm at tt) in series with two 66 by 74 um cap_cmim
in parallel (14.6 pF) whose bottom plates are the other emitter. Together they act as 279 ohm in
series with 29.2 pF between ep and en. Above their zero, near 20 MHz, the 15 ohm degeneration falls
to about 14.2 ohm, so the pair's gain rises by about what self-heating adds to it at DC. A step
therefore starts near its final level instead of creeping up to it.

The rsil is there for its spread. Heating adds most at fast_cold and least at slow_hot, and the
rsil is lowest at fast_cold (bcs, -20 C) and highest at slow_hot (wcs, 105 C), so the boost moves
the same way. It moves by about a factor of two where the heating moves by about five, so some
spread stays (table below).

The branches are drawn below the substrate ring. Each rsil runs from its side's emitter link
across the centre line to the top plates of the far capacitors, and the emitter links continue
down to the bottom plates, which are joined in Metal5 between the two capacitors of a side. The p
branch lies above the n branch and is otherwise its mirror image.

Block-level share
-----------------

The bench `benches/alnis_outdrv_steplong.sp` (bench steplong of `signoff/alnis_outdrv.toml`)
drives the driver alone from an ideal differential source of 300 mVppd at the ladder's level
through 25 ohm per side (Rs // RL of the ladder), with the 100 ohm load and the pads, and prints
tail_pct as the channel bench does (0.3 ns to 20 ns after the edge).

.. list-table::
   :header-rows: 1

   * - Corner
     - b51d7c7, schematic
     - 37c7d25, schematic
     - b061755, extracted
   * - tt
     - 2.72%
     - 0.05%
     - 0.23%
   * - slow_hot
     - 0.93%
     - -1.26%
     - -0.89%
   * - slow_cold
     - 2.60%
     - -0.16%
     - 0.07%
   * - fast_cold
     - 4.46%
     - 1.34%
     - 1.32%
   * - fast_hot
     - 2.66%
     - 0.20%
     - 0.35%

b51d7c7 has no branches (`signoff sim signoff/alnis_outdrv.toml steplong --schematic`, tt on that
commit, the other corners on a copy with the capacitors at 1.5 fF). 37c7d25 has one capacitor per
branch (run on a copy with the same values as parameters). b061755 has two capacitors per branch
and the drawn block (`signoff sim signoff/alnis_outdrv.toml steplong --corner
tt,slow_hot,slow_cold,fast_cold,fast_hot`). The second capacitor narrows the spread over the corners
from 2.60 to 2.21 points, mostly by lifting slow_hot. Runs of the same bench on copies with selft=0
on the tails alone give 0.22% at tt, so the pair carries nearly all of the driver's share.

The rsil length was chosen with one capacitor per branch, from sweeps at 40 and 45 um (a single
branch) and 80 and 84 um (two branches). A shorter time constant leaves a dip of up to 1% between 2
and 8 ns after the edge.

Step overshoot
--------------

With one capacitor per branch (37c7d25), `signoff sim signoff/alnis.toml step --corner fast_cold`
read an overshoot of 2.44% against the 2.5% limit, where the same bench on the driver of b51d7c7
read 1.67%. A copy of 37c7d25 whose capacitors were shrunk to 1 by 1 um in the schematic and in the
extracted netlist, every other parasitic kept, read 1.71%. The capacitance that the branches put on
the emitters (about 47 fF from each of ep and en to vss) therefore accounts for 0.04 points, and
the rest comes from the cancellation itself.

In the step bench the input holds each level for 2 ns, and the overshoot is taken against the mean
of the last fifth of that window. Without the branches the output 0.3 ns after the edge sits 1.0%
below that level and creeps up to it, which hides part of the ladder's overshoot. With one
capacitor per branch it sits 0.4% above the level and decays to it, so the lift of the branches
falls faster within the first 2 ns than the heating builds up. A second capacitor per branch
doubles the branches' time constant at the same lift.

.. list-table::
   :header-rows: 1

   * - Driver, channel step at fast_cold
     - pre-driver of this branch
     - pre-driver of main (35917ad)
   * - b51d7c7, extracted
     - 1.67%
     - not run
   * - 37c7d25, extracted
     - 2.44%
     - 3.27%
   * - 37c7d25 with its capacitors shrunk, extracted
     - 1.71%
     - not run
   * - 37c7d25, schematic
     - not run
     - 3.22%
   * - two capacitors per branch, schematic
     - not run
     - 2.55%
   * - three capacitors per branch, schematic
     - not run
     - 2.35%
   * - b061755 (two capacitors per branch), extracted
     - 1.99%
     - 2.62%

The main column ran on copies of this branch with `ip/alnis_predrv.sp` of main, whose own
cancellation branch lifts the channel in the same way. That combination misses the 2.5% limit with
two capacitors per branch in the driver. A third capacitor per branch reads 2.35% on the schematic
with main's pre-driver, and moves the driver's own tail at tt from 0.23% to 0.54% (0.54% at tt,
-0.55% at slow_hot and 1.50% at fast_cold on the schematic). It costs two more capacitors of 4884
um2. It is not drawn.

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

`signoff sim signoff/alnis.toml` with alnis_outdrv, alnis_bias and alnis_ladder extracted, the
pre-driver as schematic and not yet cancelled on this branch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 37c7d25
     - b061755
   * - steplong.tail_pct
     - tt
     - 1.41%
     - 1.59%
   * - steplong.tail_pct
     - slow_hot
     - -0.21%
     - 0.15%
   * - steplong.tail_pct
     - fast_cold
     - 3.05%
     - 3.04%
   * - step.overshoot_pct
     - tt
     - 0.30%
     - 0.02%
   * - step.undershoot_pct
     - tt
     - 0.56%
     - 0.59%
   * - step.overshoot_pct
     - fast_cold
     - 2.44%
     - 1.99%
   * - ac.bw_ghz
     - tt
     - 7.009
     - 7.010
   * - ac.bw_ghz
     - slow_hot
     - 6.678
     - 6.680
   * - ac.bw_ghz
     - fast_cold
     - 7.046
     - 7.045
   * - ac.doublet_db
     - tt
     - 0.227
     - 0.217
   * - ac.doublet_db
     - fast_cold
     - 0.446
     - 0.422
   * - rl.rl_db
     - tt
     - 14.68
     - 14.23
   * - rl.rl_db
     - slow_hot
     - 13.13
     - 12.69
   * - rl.rl_db
     - fast_cold
     - 14.42
     - 14.08
   * - hd3.hd3_dbc
     - tt
     - -47.11
     - -47.13
   * - hd3.hd3_dbc
     - fast_cold
     - -44.63
     - -44.62
   * - hd3.hd3_dbc
     - slow_hot
     - -48.61
     - -48.62
   * - noise.vn_uvrms
     - tt
     - 408.4
     - 408.6
   * - noise.vn_uvrms
     - slow_hot
     - 446.8
     - 447.4
   * - noise.vn_uvrms
     - fast_cold
     - 380.5
     - 380.3
   * - vce.vce_max_v
     - tt, fast_cold, slow_hot
     - 1.325, not run, not run
     - 1.325, 1.411, 1.195
   * - vce.headroom_v
     - tt, fast_cold, slow_hot
     - not run
     - 0.539, 0.638, 0.289

The b061755 column is `signoff sim signoff/alnis.toml step --corner fast_cold,tt,slow_hot` and
`signoff sim signoff/alnis.toml ac rl hd3 noise steplong vce --corner tt,fast_cold,slow_hot`. The
37c7d25 column is from the runs of that commit. Every row that these benches carry is met at the
three corners. The return loss falls by about 0.4 dB from the output pins, the dummies and the
wider back-terminations (doc, output driver current density). The driver's own residue of -0.89%
to 1.32% leaves the channel's tail to the pre-driver's cancellation, which is not on this branch.
