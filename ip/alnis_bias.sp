.subckt alnis_bias iref vbn vcc vss

* reference, nx=1 at 200 ua
* the emitter rsil puts 0.1 v plus the vbe gap to the sinks' 0.75 ma density on it
xqref col vbn eref vss npn13G2 Nx=1
xrref eref vss vss rsil w=1u l=110u b=0

* collector diode
* it keeps the reference's vce at one vbe instead of two, at any current, so also while
* iref ramps up
xqdref iref iref col vss npn13G2 Nx=1

* base-current helper
* the shared collector rppd takes about 0.4 v so the helper stays below 1.5 v at 2.625 v
xqhelp chelp iref vbn vss npn13G2 Nx=1
xrhelp vcc chelp vss rppd w=1u l=6u b=0

* fallback reference, fed from the supply
* it holds the stages at roughly half their current or more while iref is late or missing,
* which keeps every vce below 1.5 v. rfb is rsil so that its current stays nearly flat from
* fast_cold to fast_hot, at most 85% of what qfb takes. once iref flows, qfb saturates, its
* helper turns off and iref alone sets vbn.
xqfb cfb vbn efb vss npn13G2 Nx=1
xrefb efb vss vss rsil w=1u l=110u b=0
* the diode takes one vbe, so qfb sits at about one vbe instead of two
xqdfb fb fb cfb vss npn13G2 Nx=1
xrfb vcc fb vss rsil w=1u l=1000u b=0
xqhfb chelp fb vbn vss npn13G2 Nx=1
cwfb fb vss 3f

* pull-down, about 0.3 ma
* the helpers' standing load, which keeps their loop fast
xrpd vbn vss vss rppd w=1u l=12.1u b=0

* loop compensation on the high-impedance reference collector
xccomp iref vss cap_cmim w=12u l=12u

* wire-load estimates
cwiref iref vss 5f
cwvbn vbn vss 20f
.ends alnis_bias
