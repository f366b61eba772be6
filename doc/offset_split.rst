Offset split by block
=====================

The differential output offset of ALNIS at zero input is reported by the locked row offset
over 20 fixed-seed mismatch samples at typical (bench offset). To show where it comes
from, the same bench is run on the same seeds with the mismatch of one block at a time. In
each run every npn13G2, rsil, rppd, rhigh and cap_cmim instance of the other blocks carries
mm_ok=0, which the kit's mismatch libraries read as a device without mismatch (cap_cmim takes
the same switch). The runs use the schematics, because an extracted netlist cannot carry
mm_ok.

.. list-table::
   :header-rows: 1

   * - mismatch on
     - kit devices
     - sigma (mV)
     - share of the variance sum (%)
   * - alnis_outdrv
     - 80
     - 8.19
     - 42
   * - alnis_inbuf
     - 34
     - 6.85
     - 30
   * - alnis_predrv
     - 42
     - 6.59
     - 27
   * - alnis_ladder
     - 22
     - 1.01
     - 1
   * - alnis_bias
     - 33
     - 0.00
     - 0
   * - root-sum-square of the five
     -
     - 12.59
     - 100
   * - every block (full run)
     - 211
     - 14.96
     -

The largest contributor is alnis_outdrv, followed by alnis_inbuf. Runs of alnis_outdrv with the
mismatch of one group of its devices at a time, in the table below, show that its pair gives the
most. The pair's Vbe mismatch is an offset at the stage's input, so it reaches the output
multiplied by the gain of that stage and of any stage after it. Each split tail feeds one side
only, so a tail's current mismatch appears directly as a differential current, and the figures
show this to be the smaller part here.

.. list-table::
   :header-rows: 1

   * - mismatch on, in alnis_outdrv
     - kit devices
     - sigma (mV)
   * - pair
     - 20
     - 7.58
   * - tails
     - 40
     - 2.44
   * - resistors
     - 12
     - 0.69
   * - dummies
     - 4
     - 0.00
   * - capacitors
     - 4
     - 0.00

ngspice draws no random number for a device whose mismatch is off, so in each run the
devices that keep their mismatch take the first draws of every seed rather than the draws
they get in the full run (alnis_bias, expanded first, keeps its own). The sigmas are
therefore independent estimates from 20 samples each, each with a sampling error of
about 16%, so the root-sum-square and the full run's sigma agree only within those
errors.

Figures from ``make offset-split`` (20 samples at tt, a signoff run of each configuration under
build/offset_split/) on 2026-12-25, on commit 6e47754.
