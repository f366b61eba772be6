.subckt alnis_bias iref vbn vcc vss

* reference, nx=1 at 200 ua
* the emitter rsil puts 0.1 v plus the vbe gap to the sinks' 0.75 ma density on it
* the 10 kohm base resistor drops 4 mv at the nominal base current. it keeps xqref out of deep
* saturation in the moments before the fallback's injection reaches its collector, in which
* ngspice stops with a timestep too small
xqref col bref eref vss npn13G2 Nx=1
xrbref vbn bref vss rppd w=0.5u l=19u b=0
* 109.5 um rather than 110 centres the drivers' current in its 27 to 33 ma window over the
* crossings of process, supply and temperature
xrref eref vss vss rsil w=1u l=109.5u b=0

* collector diode
* it keeps the reference's vce at one vbe instead of two, at any current, so also while
* iref ramps up
xqdref iref iref col vss npn13G2 Nx=1

* base-current helper
* the shared collector rppd takes about 0.5 v so the helpers stay below 1.45 v at 2.625 v,
* also on the fallback, where vbn sits lower
xqhelp chelp iref vbn vss npn13G2 Nx=1
xrhelp vcc chelp vss rppd w=1u l=7.5u b=0
* the capacitor holds chelp while the reference is handed from iref to the fallback, when both
* helpers are briefly off and chelp would rise towards vcc (1.47 v of vce at fast_hot). it sits
* across rhelp rather than to ground, so that chelp follows a supply ramp: to ground it held the
* helper in saturation during the ramp, where ngspice stopped with a timestep too small
xchelp chelp vcc cap_cmim w=20u l=20u

* fallback reference, fed from the supply
* it holds the stages at about a quarter to a half of their current while iref is late or missing,
* which keeps every vce below 1.5 v. rfb is rsil so that its current stays nearly flat from
* fast_cold to fast_hot, below what qfb would take from vbn. once iref flows, qfb can sink no
* more than rfb gives, fb falls, its helper turns off and iref alone sets vbn.
* the 300 kohm base resistor keeps qfb out of saturation in that state: the base current it
* would draw there drops enough vbe to hold qfb at rfb's current with 0.3 v or more of vce.
* the capacitor lets its base follow vbn at once, so the fallback turns off at power-up
* without an overcurrent
xqfb cfb bfb efb vss npn13G2 Nx=1
xrbfb vbn bfb vss rhigh w=0.5u l=110u b=0
xcbfb vbn bfb cap_cmim w=8u l=8u
xrefb efb vss vss rsil w=1u l=110u b=0
* the diode takes one vbe, so qfb sits at about one vbe instead of two
xqdfb fb fb cfb vss npn13G2 Nx=1
xrfb vcc fb vss rsil w=1u l=1250u b=0
xqhfb chelp fb vbn vss npn13G2 Nx=1

* injection diode from the fallback into the reference collector
* with iref absent it feeds part of the fallback current to xqref, so the reference runs in its
* active region instead of saturating with no collector current. it goes to col rather than to
* the iref pin because through xqdref as well it left col two vbe below fb, about 50 mv above
* eref, and at fast_cold ngspice then stopped on xqref with a timestep too small. with iref
* flowing, fb sits 0.13 v (slow_hot) to 0.65 v (fast_cold) above col, against 0.83 v while the
* diode injects 90 ua at fast_cold, so it passes well under 0.1 ua into the mirror
xqinj fb fb col vss npn13G2 Nx=1

* pull-down, about 0.3 ma
* the helpers' standing load, which keeps their loop fast
xrpd vbn vss vss rppd w=1u l=12.1u b=0

* loop compensation on the high-impedance reference collector
xccomp iref vss cap_cmim w=12u l=12u
.ends alnis_bias
