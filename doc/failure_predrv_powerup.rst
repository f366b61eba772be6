Pre-driver above 1.5 V during the supply ramp
=============================================

Once the fallback reference held the bias devices, the vce bench still read 1.57 V at typical on
the pre-driver pair during the 20 ns supply ramp. The ladder level vtl hangs from VCC through
R_CM, and R_CM carried only the pre-driver's own current. The pair cannot conduct until VCC
exceeds the follower's and its own Vbe plus the tails' saturation voltage (about 2 V at the cold
corners), while its tails, biased from vbn since VCC was about 1.2 V, already pull its emitters to
ground. Its collectors then sat near VCC with its emitters near ground.

A composite bleeder from vtl to ground keeps a drop on R_CM before the pair conducts. The first
version (376 ohm, 5 mA, with R_CM at 31 ohm) brought the peak to 1.38 V at typical and 1.48 V at
slow_cold. For a margin of 50 mV below 1.5 V the bleeder now carries 7.4 mA (250 ohm) and R_CM is
28.6 ohm, which keeps the same ladder level in operation and about 0.2 V of drop while the pair is
off. It costs about 18 mW at 2.5 V.

A bias start that holds the pre-driver's tails off until the pair can conduct was considered and
not taken. With the tails off the pair's emitters float one leakage Vbe below its bases, so its
Vce is still about 1.45 V at the cold corners, and the output tails, which share vbn, would see
nearly the full supply. The bleeder stays because of the following dev run on a copy of the
schematic with the bleeder removed and R_CM raised to 42.7 ohm for the same ladder level (vce
benches, 500 mVppd at the pins).

.. list-table::
   :header-rows: 1

   * - bench and corner
     - largest Vce without the bleeder
     - device
   * - vce, slow_cold
     - 1.601 V
     - pre-driver pair
   * - vce_ramp1u, slow_cold
     - 1.543 V
     - pre-driver pair
   * - vce, tt
     - 1.482 V
     - pre-driver pair

The figures with the bleeder, from the run that stands, are in the README's table.
