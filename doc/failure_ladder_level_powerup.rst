Pre-driver above 1.5 V at power-up without the bleeder
======================================================

The 180 ohm bleeder from vtl to vss was removed to bring the supply power under 140 mW, and R_CM
was raised to 45 ohm composite (rsil 24 x 50.2 um, rppd 24 x 2.5 um) so that the pre-driver's
2 x 7.5 mA alone set the ladder level. Four diode-connected npn13G2 beside R_CM take the current
above one Vbe at the hot corners. The level in operation is kept (levels bench, schematic, commit
c2391f4).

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

The supply current at tt fell from 64.3 mA to 54.2 mA (135.4 mW at 2.5 V).

The vce bench then failed at power-up (`signoff sim` of a copy of signoff/alnis.toml with the
ladder as schematic, commit c2391f4): 1.599 V at slow_cold and 1.574 V at fast_cold, on the
pre-driver pair. The peak comes as VCC passes 1.84 to 1.90 V at slow_cold, when vbn already
drives the pre-driver tails into saturation and the pair carries only about 1 mA a side. The
drop on R_CM is then 0.15 to 0.20 V, where the bleeder gave 0.34 V.

Dev runs of the vce deck at slow_cold on copies of the ladder (decks not committed) show that no
resistance alone restores that drop: 45 ohm gave 1.591 V, 60 ohm 1.559 V, and 100 ohm with eight
diodes across it 1.489 V, which also lowers the level in operation by one Vbe at the cold corners
and takes the output tails' headroom below 0.24 V. A pull-down that works only at power-up would
sit with VCC less the drop across an npn13G2 that is off in operation (1.6 to 2.0 V), above the
1.5 V rating.

Not fixed in the ladder. The drop before the pre-driver pair conducts has to come from the
pre-driver or the bias (holding the pre-driver tails until the input followers are up, or a
cascode on the pair), which are not part of this block.
