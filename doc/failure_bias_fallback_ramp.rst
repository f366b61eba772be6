Fallback device off at the top of the feed during power-up
==========================================================

With the collector rppd in place of the diode, xqfb of alnis_bias carried no current while vbn was
still low at power-up, so its collector sat at the feed node, one Vbe above col. The vce bench read
1.76 V on xqfb at slow_cold, 1.65 V at tt and 1.53 to 1.71 V at the other corners, and iref_absent
read up to 1.57 V (``signoff sim``, schematic, working tree on commit fb7e029). A diode from the
feed node to vbn, which lifts vbn with the feed before the loop closes, brought slow_cold only to
1.63 V, and with h also following the supply through its capacitor to 1.58 V: xqfb still turns on
only once vbn reaches about 0.75 V, while the diode lets the feed node sit one Vbe above vbn.

A 2.5 kohm rppd from xqfb's collector to vbn replaced the diode. While xqfb is off, the feed flows
through the collector rppd and this one into vbn, so xqfb's collector stays a resistor drop below
the feed node and vbn rises with the supply. With iref flowing it passes about 0.1 mA from vbn
into xqfb, which the helper supplies. The vce bench then read 1.40 V at slow_cold, on the
pre-driver pair, and xqfb stayed below 1.3 V.
