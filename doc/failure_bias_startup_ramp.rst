Reference collector at the supply during the ramp
=================================================

While the supply ramps, the loop of alnis_bias cannot close before VCC reaches vbn plus two Vbe,
and until then nothing drew current from col. The iref source charged col along with the iref pin
to within 0.1 V of VCC, and the vce bench at tt read 2.39 V on the reference device xqref 20 ns
into the run (``signoff sim`` of the generated vce bench on a copy of the configuration, schematic,
working tree on commit fb7e029). h, pulled up through its 25 kohm resistor against its capacitor
to vss, lagged the supply by about 1 V at the end of the ramp.

Two changes fixed it. The diode-connected xqsu from col to the reference's emitter now holds col
one Vbe above eref until vbn has risen, so xqref sees about 0.85 V while the loop is open. In
operation it has 0.5 V or less across it and passes well under 1 uA. The capacitor on h now goes
to vcc instead of vss, so h follows the ramp and the loop closes as soon as the supply allows.
The vce bench at tt then read 1.29 V, on the pre-driver pair.
