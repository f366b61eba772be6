.subckt alnis_ladder a1p a3p a5p a7p a1n a3n a5n a7n vcc vss

* shunt capacitors of the ladder, from tools/ladder_values.py --scale 1.2
.param c1 = 39.2f
.param c3 = 185.8f
.param c5 = 307.5f
.param c7 = 801.7f

* stage capacitances that c1 and c7 take over; retune once the pre-driver and output driver are placed
.param c1_absorbed = 18f
.param c7_absorbed = 105f

* wiring of each node in the extracted layout, every coupling counted to ground; the c5 branch is
* d5 and a5 together. cw1 and cw7 are the extracted node minus the schematic one in the cap bench
* of signoff/alnis_ladder.toml at tt
.param cw1 = 5.96f
.param cw3 = 2.94f
.param cw5 = 13.10f
.param cw7 = 12.74f

* a termination's own capacitance seen from its ladder end, the rsil and rppd models' share at 1 ghz
* (term_ff of the cap bench); c1 and c7 give it up
.param cterm = 12.48f

* the damping rsil's own capacitance, which the c5 branch read above its target in the cap bench
.param cr5 = 1.28f

* square mim side in um for a capacitance in fF (1.5 fF/um2 plus 0.04 fF/um of edge)
.param side1 = {(-0.16+sqrt(0.0256+6*(c1-c1_absorbed-cw1-cterm)/1e-15))/3}
.param side3 = {(-0.16+sqrt(0.0256+6*(c3-cw3)/1e-15))/3}
.param side5 = {(-0.16+sqrt(0.0256+6*(c5-cw5-cr5)/1e-15))/3}
.param side7 = {(-0.16+sqrt(0.0256+6*(c7-c7_absorbed-cw7-cterm)/1e-15))/3}

* the damping rsil is drawn 1.72 um long, because its heads and the stack onto c5 add 0.75 ohm in
* the rc extraction (doc/ladder_rc.rst) and the branch must read 6 ohm with them

* positive side
xc1p a1p vss cap_cmim w={side1*1u} l={side1*1u}
xc3p a3p vss cap_cmim w={side3*1u} l={side3*1u}
xc5p d5p vss cap_cmim w={side5*1u} l={side5*1u}
xr5p a5p d5p vss rsil w=4u l=1.72u b=0
xc7p a7p vss cap_cmim w={side7*1u} l={side7*1u}

* negative side
xc1n a1n vss cap_cmim w={side1*1u} l={side1*1u}
xc3n a3n vss cap_cmim w={side3*1u} l={side3*1u}
xc5n d5n vss cap_cmim w={side5*1u} l={side5*1u}
xr5n a5n d5n vss rsil w=4u l=1.72u b=0
xc7n a7n vss cap_cmim w={side7*1u} l={side7*1u}

* terminations, 50 ohm each
* a third of each is rsil so the composite moves about -15% to +20% over the corners.
* the rsil is 8.5 um wide, since a held input puts 6.85 ma through an rs tap at slow_hot and the
* strict contact rule gives each head 0.88 ma/um (25 contacts); the 10 um rppd already carries it
xrs1p a1p s1p vss rsil w=8.5u l=19.36u b=0
xrs2p s1p vtl vss rppd w=10u l=1u b=0
xrl1p a7p l1p vss rsil w=8.5u l=19.36u b=0
xrl2p l1p vtl vss rppd w=10u l=1u b=0
xrs1n a1n s1n vss rsil w=8.5u l=19.36u b=0
xrs2n s1n vtl vss rppd w=10u l=1u b=0
xrl1n a7n l1n vss rsil w=8.5u l=19.36u b=0
xrl2n l1n vtl vss rppd w=10u l=1u b=0

* common-mode drop, 26.9 ohm for both 7.5 ma pre-driver currents and the bleeder's 10.1 ma.
* the drop stays near 0.68 v in operation. while the pre-driver is still off at power-up the
* bleeder alone keeps about 0.3 v across it, so the pair's collectors never sit at vcc
* (doc, pre-driver power-up note)
* 36 um wide, since it carries 26.7 ma at fast_hot and the metal1 into each head is rated 1 ma/um.
* r_cm and the bleeder are 1.8% and 1.4% short of their values, which the vcc stack, the heads and
* the spine make up in the rc extraction
xrcm1 vcc m1 vss rsil w=36u l=42.8u b=0
xrcm2 m1 vtl vss rppd w=36u l=2.2u b=0
* bleeder vtl to vss, 180 ohm of rppd alone, 17 um wide for 12.6 ma at fast_cold, where the strict
* contact rule gives each head 0.88 ma/um. a third of rsil at that width would be 144 um long. at the
* cold corners, which set the power-up drop, rppd alone reads 4 to 6% above the composite
xrbl vtl vss vss rppd w=17u l=11.35u b=0
xcdec vtl vss cap_cmim w=51.6u l=51.6u

.ends alnis_ladder
