.subckt alnis_inbuf inp inn op on vbn vcc vss

* input termination, rsil alone
* only the input amplitude depends on it, so the low-tc composite is not needed here
xrtp vcc inp vss rsil w=2u l=13.4u b=0
xrtn vcc inn vss rsil w=2u l=13.4u b=0

* followers, 5 x nx=1 per side at 0.8 ma each
* five devices keep rb and shot noise within the follower's share of the noise budget
xqfp1 vcc inp op vss npn13G2 Nx=1
xqfp2 vcc inp op vss npn13G2 Nx=1
xqfp3 vcc inp op vss npn13G2 Nx=1
xqfp4 vcc inp op vss npn13G2 Nx=1
xqfp5 vcc inp op vss npn13G2 Nx=1
xqfn1 vcc inn on vss npn13G2 Nx=1
xqfn2 vcc inn on vss npn13G2 Nx=1
xqfn3 vcc inn on vss npn13G2 Nx=1
xqfn4 vcc inn on vss npn13G2 Nx=1
xqfn5 vcc inn on vss npn13G2 Nx=1

* sink collector diodes, 5 x nx=1 per side at the followers' density
* they take one vbe off the sink's vce at any current, so the sinks stay below 1.5 v at
* fast_hot on the fallback reference too, where a resistor would drop too little
xqdp1 op op scp vss npn13G2 Nx=1
xqdp2 op op scp vss npn13G2 Nx=1
xqdp3 op op scp vss npn13G2 Nx=1
xqdp4 op op scp vss npn13G2 Nx=1
xqdp5 op op scp vss npn13G2 Nx=1
xqdn1 on on scn vss npn13G2 Nx=1
xqdn2 on on scn vss npn13G2 Nx=1
xqdn3 on on scn vss npn13G2 Nx=1
xqdn4 on on scn vss npn13G2 Nx=1
xqdn5 on on scn vss npn13G2 Nx=1

* sinks, 5 x nx=1 per side, 0.1 v on a shared emitter rsil
xqsp1 scp vbn sep vss npn13G2 Nx=1
xqsp2 scp vbn sep vss npn13G2 Nx=1
xqsp3 scp vbn sep vss npn13G2 Nx=1
xqsp4 scp vbn sep vss npn13G2 Nx=1
xqsp5 scp vbn sep vss npn13G2 Nx=1
xqsn1 scn vbn sen vss npn13G2 Nx=1
xqsn2 scn vbn sen vss npn13G2 Nx=1
xqsn3 scn vbn sen vss npn13G2 Nx=1
xqsn4 scn vbn sen vss npn13G2 Nx=1
xqsn5 scn vbn sen vss npn13G2 Nx=1
xrep sep vss vss rsil w=4u l=13u b=0
xren sen vss vss rsil w=4u l=13u b=0

* wire-load estimates
cwip inp vss 8f
cwin inn vss 8f
cwop op vss 10f
cwon on vss 10f
.ends alnis_inbuf
