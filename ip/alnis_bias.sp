.subckt alnis_bias iref vbn vcc vss

* scaling stage, 200 ua to 750 ua into col
* iref runs down xq1 and its emitter rppd into col, and the three followers xqx copy its
* 0.15 v drop onto their own emitter rppd, so the stage gives about 3.7 x iref with the ratio set
* by the resistor lengths. each follower runs at about 180 ua against the 200 ua of xq1, so the
* vbe gap between them is about 2 mv. the lengths give 780 and 888 ohm with the drawn wiring of
* 13 to 15 ohm each, as read from an rc extraction
xq1 iref iref e1 vss npn13G2 Nx=1
xr1 e1 col vss rppd w=2u l=5.67u b=0
xqx1 k iref ex1 vss npn13G2 Nx=1
xrx1 ex1 col vss rppd w=2u l=6.5u b=0
xqx2 k iref ex2 vss npn13G2 Nx=1
xrx2 ex2 col vss rppd w=2u l=6.5u b=0
xqx3 k iref ex3 vss npn13G2 Nx=1
xrx3 ex3 col vss rppd w=2u l=6.5u b=0
* collector diodes, one vbe below vcc at any current
* they keep the followers below 1.45 v when iref is absent and the followers carry nothing
xqdx1 vcc vcc k vss npn13G2 Nx=1
xqdx2 vcc vcc k vss npn13G2 Nx=1
xqdx3 vcc vcc k vss npn13G2 Nx=1
* keep-alive, 30 to 80 ua, so the diodes still drop a vbe while the followers are off
xrka k vss vss rhigh w=0.5u l=11u b=0
* the capacitor filters the stage's drive, so a fast step of iref reaches col no faster than
* the common-base stage can follow. a step beyond its own 30 ua cuts it off, and the loop then
* overshoots by 30 to 70%
xcin iref col cap_cmim w=36u l=36u

* reference, nx=1 at 0.75 ma with 0.1 v on an emitter rsil that is one twentieth of an output tail's.
* the rsil is 2 um wide for six contact cuts a head, and its length gives 131 ohm at tt with the
* 2 ohm of its drawn wiring
xqref col vbn eref vss npn13G2 Nx=1
xrref eref vss vss rsil w=2u l=36.2u b=0
* start-up diode: holds col one vbe above eref until vbn has risen, so xqref never sees the
* supply ramp. in operation it has 0.65 v or less and passes well under 0.1 ua
xqsu col col eref vss npn13G2 Nx=1

* common-base stage, col to h
* it holds col near 0.7 v and passes the difference between the scaling stage and xqref to h.
* its own 18 to 43 ua enter col too, which the scaling ratio allows for
xqcb h bias col vss npn13G2 Nx=1
xrh vcc h vss rppd w=0.5u l=48u b=0
* two diodes set the base, so col tracks a vbe over temperature and xqref keeps 0.27 to 0.36 v of
* forward vbc
xqd1 bias bias mid vss npn13G2 Nx=1
xqd2 mid mid vss vss npn13G2 Nx=1
xrd vcc bias vss rhigh w=0.5u l=36.8u b=0
* loop compensation on h. it goes to vcc, so h follows a supply ramp and the loop closes as soon
* as the supply allows
xch h vcc cap_cmim w=10u l=10u

* base-current helper and pull-down
* the collector rppd takes 0.65 to 0.95 v, so the helper stays below 1.45 v at 2.625 v. the rppd
* to vss loads it by a further 0.5 to 0.8 ma: the helper's own current of about 0.5 ma falls far
* lower on the fallback, where the feed reaches vbn through xrs, and would leave too little drop
xqh chelp h vbn vss npn13G2 Nx=1
xrhc vcc chelp vss rppd w=2u l=5u b=0
xrck chelp vss vss rppd w=2u l=19.2u b=0
* pull-down, about 0.3 ma: the helper's standing load, and vbn low with everything off
xrpd vbn vss vss rppd w=1u l=12.1u b=0

* fallback reference, fed from the supply
* with iref absent, xqinj feeds col and the loop sets vbn so that xqref takes that current. xqfb
* sits at vbn with the reference's emitter rsil, so it takes as much as xqref and the feed splits
* in two: the stages run at a quarter to a half of their current. xrfbe is drawn as xrref
xrfb vcc fb vss rppd w=1u l=11.5u b=0
xqinj fb fb col vss npn13G2 Nx=1
xqfb cfb vbn efb vss npn13G2 Nx=1
xrfbe efb vss vss rsil w=2u l=36.2u b=0
* with iref flowing, xqfb asks 0.75 ma, more than the feed gives at any corner. xqcl supplies the
* rest from k and holds cfb near col, so xqfb stays active with 0.38 v or more, and fb sits 0.4 to
* 0.55 v above col, where xqinj passes under 1 ua
xqcl k bias cfb vss npn13G2 Nx=1
* the collector rppd takes 0.2 to 0.35 v of xqfb's vce in the fallback state
xrc fb cfb vss rppd w=1u l=4.2u b=0
* while xqfb is still off at power-up, this rppd passes the feed to vbn: cfb stays a resistor drop
* below fb, and vbn rises with the supply
xrs cfb vbn vss rppd w=1u l=9.6u b=0
.ends alnis_bias
