.subckt alnis_outdrv ip in outp outn vbn vcc vss

* pair, 10 x nx=1 per side at 1.5 ma each
* the inputs add about 100 ff to c7, which the ladder absorbs
xqp1 outp ip ep vss npn13G2 Nx=1
xqp2 outp ip ep vss npn13G2 Nx=1
xqp3 outp ip ep vss npn13G2 Nx=1
xqp4 outp ip ep vss npn13G2 Nx=1
xqp5 outp ip ep vss npn13G2 Nx=1
xqp6 outp ip ep vss npn13G2 Nx=1
xqp7 outp ip ep vss npn13G2 Nx=1
xqp8 outp ip ep vss npn13G2 Nx=1
xqp9 outp ip ep vss npn13G2 Nx=1
xqp10 outp ip ep vss npn13G2 Nx=1
xqn1 outn in en vss npn13G2 Nx=1
xqn2 outn in en vss npn13G2 Nx=1
xqn3 outn in en vss npn13G2 Nx=1
xqn4 outn in en vss npn13G2 Nx=1
xqn5 outn in en vss npn13G2 Nx=1
xqn6 outn in en vss npn13G2 Nx=1
xqn7 outn in en vss npn13G2 Nx=1
xqn8 outn in en vss npn13G2 Nx=1
xqn9 outn in en vss npn13G2 Nx=1
xqn10 outn in en vss npn13G2 Nx=1
* dummies at both ends of each pair row, every terminal on vss
xqd1 vss vss vss vss npn13G2 Nx=1
xqd2 vss vss vss vss npn13G2 Nx=1
xqd3 vss vss vss vss npn13G2 Nx=1
xqd4 vss vss vss vss npn13G2 Nx=1

* degeneration, 15 ohm between the emitters for a gain near 1.8
* composite like the back-terminations, so the gain holds over the corners
* two halves of 30 ohm, one above the pair and one below it, each near the devices it serves
* rsil 3.5 um wide for half of the 4.8 mA that a held input drives through it at fast_hot
xrdeg1 ep dm vss rsil w=3.5u l=3.765u b=0
xrdeg2 dm en vss rppd w=10u l=0.5u b=0
xrdeg3 ep dl vss rsil w=3.5u l=3.765u b=0
xrdeg4 dl en vss rppd w=10u l=0.5u b=0

* thermal cancellation across the degeneration, two mirrored branches of 560 ohm and 14.6 pf
* the 15 ohm falls to 14.2 ohm above the branches' zero, so the high-frequency gain rises by about
* what heating adds at dc
* 14.6 pf per branch, so the lift decays no faster than the heating builds up within a short step
* rsil for its tc and corner spread, which follow the heating from fast_cold to slow_hot
xrzp ep zp vss rsil w=1u l=80u b=0
xczp1 zp en cap_cmim w=66u l=74u
xczp2 zp en cap_cmim w=66u l=74u
xrzn en zn vss rsil w=1u l=80u b=0
xczn1 zn ep cap_cmim w=66u l=74u
xczn2 zn ep cap_cmim w=66u l=74u

* split tails, 20 x nx=1 per side, 0.1 v on a shared emitter rsil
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
xqtp11 ep vbn tep vss npn13G2 Nx=1
xqtp12 ep vbn tep vss npn13G2 Nx=1
xqtp13 ep vbn tep vss npn13G2 Nx=1
xqtp14 ep vbn tep vss npn13G2 Nx=1
xqtp15 ep vbn tep vss npn13G2 Nx=1
xqtp16 ep vbn tep vss npn13G2 Nx=1
xqtp17 ep vbn tep vss npn13G2 Nx=1
xqtp18 ep vbn tep vss npn13G2 Nx=1
xqtp19 ep vbn tep vss npn13G2 Nx=1
xqtp20 ep vbn tep vss npn13G2 Nx=1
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
xqtn11 en vbn ten vss npn13G2 Nx=1
xqtn12 en vbn ten vss npn13G2 Nx=1
xqtn13 en vbn ten vss npn13G2 Nx=1
xqtn14 en vbn ten vss npn13G2 Nx=1
xqtn15 en vbn ten vss npn13G2 Nx=1
xqtn16 en vbn ten vss npn13G2 Nx=1
xqtn17 en vbn ten vss npn13G2 Nx=1
xqtn18 en vbn ten vss npn13G2 Nx=1
xqtn19 en vbn ten vss npn13G2 Nx=1
xqtn20 en vbn ten vss npn13G2 Nx=1
* 20 um wide to keep the metal1 of each head within its rating at 15.8 mA
xrtep tep vss vss rsil w=20u l=17.82u b=0
xrten ten vss vss rsil w=20u l=17.82u b=0

* back-terminations, 50 ohm composite to vcc
* a third in rsil, the rest in rppd, so return loss holds at slow_hot
* 24 um wide, so that each head's contact bar, rated as the contacts that fit in it, carries 17.7 mA
xrbp1 vcc bp vss rsil w=24u l=59.45u b=0
xrbp2 bp outp vss rppd w=24u l=2.78u b=0
xrbn1 vcc bn vss rsil w=24u l=59.45u b=0
xrbn2 bn outn vss rppd w=24u l=2.78u b=0
.ends alnis_outdrv
