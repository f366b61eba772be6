Pre-driver above 1.5 V during the supply ramp
=============================================

Once the fallback reference held the bias devices, the vce bench still read 1.57 V at typical on
the pre-driver pair during the 20 ns supply ramp. The ladder level vtl hangs from VCC through
R_CM, and R_CM carried only the pre-driver's own current. The pair cannot conduct until VCC
exceeds the follower's and its own Vbe plus the tails' saturation voltage (about 2 V at the cold
corners), while its tails, biased from vbn since VCC was about 1.2 V, already pull its emitters to
ground. Its collectors then sat near VCC with its emitters near ground.

A bleeder from vtl to ground keeps a drop on R_CM before the pair conducts. The first version
(376 ohm, 5 mA, with R_CM at 31 ohm) brought the peak to 1.38 V at typical and 1.48 V at
slow_cold. The second, a 250 ohm composite carrying 7.3 mA with R_CM at 30.4 ohm, left vce_edge5
at 1.456 V at slow_cold, short of a margin of 50 mV below 1.5 V. The bleeder is now 180 ohm of
rppd alone and carries 10.1 mA at typical, and R_CM is 26.9 ohm, a third of it rsil, so the drop
in operation stays near 0.68 V while the drop before the pair conducts grows from about 0.27 V to
about 0.33 V at typical. Both are as wide as the kit's current ratings need (Ladder level current
density, section Path). The bleeder costs about 25 mW at 2.5 V. Resistances are the kit's models at
27 C with their heads.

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

The present bleeder was checked with `signoff sim signoff/alnis.toml vce_edge5 --corner CORNER`,
with the extracted ladder, output driver and bias block, on the former sizes (commit d4cd196) and
on the present ones (commit 5e5ce36).

.. list-table::
   :header-rows: 1

   * - Corner
     - vce_edge5, 250 ohm bleeder
     - vce_edge5, 180 ohm bleeder
     - device
   * - slow_cold
     - 1.4559 V
     - 1.4403 V
     - pre-driver pair
   * - fast_cold
     - 1.4385 V
     - 1.4317 V
     - pre-driver pair
