Pre-driver above 1.5 V at power-up without the bleeder
======================================================

The 180 ohm bleeder from vtl to vss was removed to bring the supply power under 140 mW, and R_CM was
raised to 45 ohm composite (rsil 24 x 50.2 um, rppd 24 x 2.5 um) so that the pre-driver's 2 x 7.5 mA
alone set the ladder level, with four diode-connected npn13G2 beside R_CM to take the current above
one Vbe at the hot corners (commit c2391f4). In operation the level held (levels bench, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - ladder_drop_v with the bleeder
     - ladder_drop_v, 45 ohm and diodes
     - predrv_vce_v, 45 ohm and diodes
   * - tt
     - 0.885 V
     - 0.890 V
     - 0.851 V
   * - slow_hot
     - 1.040 V
     - 1.043 V
     - 0.614 V
   * - slow_cold
     - 0.886 V
     - 0.932 V
     - 0.908 V
   * - fast_cold
     - 0.784 V
     - 0.721 V
     - 1.062 V
   * - fast_hot
     - 0.891 V
     - 0.845 V
     - 0.740 V

The vce bench then failed at power-up (`signoff sim` of a copy of signoff/alnis.toml with the
ladder as schematic, commit c2391f4): 1.599 V at slow_cold and 1.574 V at fast_cold, on the
pre-driver pair, against the 1.5 V limit. The peak comes as VCC passes 1.84 to 1.90 V at slow_cold,
when vbn already drives the pre-driver tails into saturation and the pair carries only about 1 mA a
side. R_CM then drops 0.15 to 0.20 V, where the bleeder's own current gave 0.34 V.

Attempts
--------

Each attempt is a run of the vce deck at slow_cold on a copy of the ladder (decks not committed),
pre-driver pair Vce at its peak.

.. list-table::
   :header-rows: 1

   * - Ladder level
     - vce_max_v at slow_cold
     - Result
   * - R_CM 45 ohm with four diodes
     - 1.591 V
     - fails the 1.5 V limit
   * - R_CM 60 ohm
     - 1.559 V
     - fails the 1.5 V limit
   * - R_CM 100 ohm with eight diodes across it
     - 1.489 V
     - meets the limit, but lowers the level in operation by one Vbe at the cold corners and takes
       the output tails' headroom below 0.24 V

A diode stack in series with 8 ohm of rsil in place of R_CM was run as well, by `signoff sim` of
the vce and levels benches on a copy of the ladder branch with the ladder as schematic. It dropped
1.35 V from VCC to a1 at slow_hot and left the output tails 0.08 V of headroom at slow_cold. No
resistance alone restores the drop before the pair conducts, and a pull-down that works only at
power-up would see VCC less the drop across an npn13G2 that is off in operation (1.6 to 2.0 V),
above the 1.5 V rating.

Fix
---

The bleeder stays for this revision. R_CM is again 26.9 ohm composite, rsil and rppd 36 um wide,
and the bleeder 180 ohm of rppd, now 17 um wide (Ladder current density). Both lengths are centred
on the RC extraction (Ladder RC extraction). The drop that the bleeder keeps across R_CM before the
pre-driver conducts brings the pair back under the limit, at the cost of its 10.3 mA (about 26 mW at
tt), so the supply power stays near 160 mW and above the 140 mW budget. Holding the pre-driver
tails until the input followers are up, or a cascode on the pair, would remove the bleeder. Both
belong to the pre-driver and the bias block.

With the bleeder restored, on commit 0d791b3 with the ladder extracted and the input buffer,
pre-driver and coil as schematic:

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
   * - `signoff sim signoff/alnis.toml vce --corner slow_cold`
     - slow_cold
     - vce_max_v 1.4221 V (pre-driver pair), headroom_v 0.3175 V
   * - `signoff sim signoff/alnis.toml vce --corner fast_cold`
     - fast_cold
     - vce_max_v 1.4113 V, headroom_v 0.6382 V
   * - `signoff sim signoff/alnis.toml vce --corner slow_hot`
     - slow_hot
     - vce_max_v 1.1877 V, headroom_v 0.2958 V (output tails)
   * - `signoff sim signoff/alnis.toml levels --corner tt`
     - tt
     - ladder_drop_v 0.876 V, predrv_vce_v 0.864 V, supply_ma 64.44, bleed_ma 10.28
   * - `signoff sim signoff/alnis.toml levels --corner slow_hot`
     - slow_hot
     - ladder_drop_v 1.030 V, predrv_vce_v 0.628 V, supply_ma 65.21, bleed_ma 8.11

The simulated R_CM is the drawn 26.4 ohm, short by the 0.5 ohm that the RC extraction adds, so
ladder_drop_v reads 8 to 10 mV under the 0.885 V (tt) and 1.040 V (slow_hot) of main.
