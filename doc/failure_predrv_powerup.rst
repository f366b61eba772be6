Pre-driver above 1.5 V during the supply ramp
=============================================

Once the fallback reference held the bias devices, the vce bench still read 1.57 V at typical on
the pre-driver pair during the 20 ns supply ramp. The ladder level vtl hangs
from VCC through R_CM, and R_CM carried only the pre-driver's own current. While that current was
still rising, R_CM dropped nothing, so the pair's collectors sat at VCC while their bases and
emitters were still low.

The change taken into alnis_ladder was the third tried on a copy of the design; the records of
the first two were lost with an earlier working folder. It adds a 376 ohm composite bleeder from
vtl to ground and shrinks R_CM from 41 to 31 ohm. R_CM now drops about 0.2 V from the bleeder alone
before the pre-driver conducts, and the same 0.6 V as before in operation, where it carries both
pre-driver currents and the bleeder's 5 mA. The bleeder costs about 13 mW at 2.625 V.

On the copy, the vce bench then read 1.38 V at typical, 1.47 V at fast_cold and 1.48 V at
slow_cold (schematic, dev runs before the change went into the design; the figures of the run
that stands are in the README's table).
