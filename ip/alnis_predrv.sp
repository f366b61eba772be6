.subckt alnis_predrv ip in op on vbn vcc vss

* pair, 8 x nx=1 per side at 0.94 ma each
* collectors load c1 with about 20 ff, which the ladder absorbs
xqp1 op ip ep vss npn13G2 Nx=1
xqp2 op ip ep vss npn13G2 Nx=1
xqp3 op ip ep vss npn13G2 Nx=1
xqp4 op ip ep vss npn13G2 Nx=1
xqp5 op ip ep vss npn13G2 Nx=1
xqp6 op ip ep vss npn13G2 Nx=1
xqp7 op ip ep vss npn13G2 Nx=1
xqp8 op ip ep vss npn13G2 Nx=1
xqn1 on in en vss npn13G2 Nx=1
xqn2 on in en vss npn13G2 Nx=1
xqn3 on in en vss npn13G2 Nx=1
xqn4 on in en vss npn13G2 Nx=1
xqn5 on in en vss npn13G2 Nx=1
xqn6 on in en vss npn13G2 Nx=1
xqn7 on in en vss npn13G2 Nx=1
xqn8 on in en vss npn13G2 Nx=1

* degeneration, 37 ohm between the emitters
* rppd rather than rsil because the gain must hold at slow_hot; rsil alone
* would take 25% off the swing there and close the eye
xrdeg ep en vss rppd w=10u l=1.155u b=0

* thermal tail cancellation
* the branch lifts the gain above about 10 mhz by about 2.2%, which with the output driver's
* branches cancels the rise of the dc gain that self-heating brings with a time constant near
* 10 ns (the devices' 5 ns, stretched by the feedback through their current). the branch's own
* 14 ns is longer still, because a lift that decays faster than the heating builds up reads as
* overshoot at fast_cold. rsil, so that the lift falls at the hot corners as the heating does.
* two mims, since one is limited to 75 um a side
xrthp ep th vss rsil w=0.5u l=100u b=0
xcth1 th en cap_cmim w=58.4u l=58.4u
xcth2 th en cap_cmim w=58.4u l=58.4u

* split tails, 10 x nx=1 per side, 0.1 v on a shared emitter rsil
xqtp1 ep vbn tep vss npn13G2 Nx=1
xqtp2 ep vbn tep vss npn13G2 Nx=1
xqtp3 ep vbn tep vss npn13G2 Nx=1
xqtp4 ep vbn tep vss npn13G2 Nx=1
xqtp5 ep vbn tep vss npn13G2 Nx=1
xqtp6 ep vbn tep vss npn13G2 Nx=1
xqtp7 ep vbn tep vss npn13G2 Nx=1
xqtp8 ep vbn tep vss npn13G2 Nx=1
xqtp9 ep vbn tep vss npn13G2 Nx=1
xqtp10 ep vbn tep vss npn13G2 Nx=1
xqtn1 en vbn ten vss npn13G2 Nx=1
xqtn2 en vbn ten vss npn13G2 Nx=1
xqtn3 en vbn ten vss npn13G2 Nx=1
xqtn4 en vbn ten vss npn13G2 Nx=1
xqtn5 en vbn ten vss npn13G2 Nx=1
xqtn6 en vbn ten vss npn13G2 Nx=1
xqtn7 en vbn ten vss npn13G2 Nx=1
xqtn8 en vbn ten vss npn13G2 Nx=1
xqtn9 en vbn ten vss npn13G2 Nx=1
xqtn10 en vbn ten vss npn13G2 Nx=1
xrtep tep vss vss rsil w=4u l=6.3u b=0
xrten ten vss vss rsil w=4u l=6.3u b=0

* wire-load estimates
cwep ep vss 6f
cwen en vss 6f
cwop op vss 8f
cwon on vss 8f
.ends alnis_predrv
