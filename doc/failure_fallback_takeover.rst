Fallback reference setting the current with iref present
========================================================

The first fallback reference used a 25 um rppd from VCC. At fast_hot the supply current with iref
flowing was 42.4 mA instead of about 53 mA. The rppd fell by about 22% from typical, and the
headroom VCC - 2Vbe grows at the hot, high-supply corner, so the fallback offered more than the
200 uA that its mirror device takes. Its helper then set vbn, and iref was ignored.

The fallback resistor is now rsil, whose positive TC offsets the growing headroom, and it is sized
to offer at most about 80% of the mirror current at fast_cold, its strongest corner. The row
iref_fallback (fallback current as a share of the normal one, at most 90%) fails if the fallback
ever takes over again.
