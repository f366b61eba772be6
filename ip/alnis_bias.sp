.subckt alnis_bias iref vbn vcc vss

* scaling stage
xq1 iref iref e1 vss npn13G2 Nx=1
xr1 e1 col vss rppd w=2u l=5.77u b=0
xqx1 k iref ex1 vss npn13G2 Nx=1
xrx1 ex1 col vss rppd w=2u l=6.6u b=0
xqx2 k iref ex2 vss npn13G2 Nx=1
xrx2 ex2 col vss rppd w=2u l=6.6u b=0
xqx3 k iref ex3 vss npn13G2 Nx=1
xrx3 ex3 col vss rppd w=2u l=6.6u b=0
xqdx1 vcc vcc k vss npn13G2 Nx=1
xqdx2 vcc vcc k vss npn13G2 Nx=1
xqdx3 vcc vcc k vss npn13G2 Nx=1
xrka k vss vss rhigh w=0.5u l=11u b=0

* reference
xqref col vbn eref vss npn13G2 Nx=1
xrref eref vss vss rsil w=1u l=17.82u b=0
xqsu col col eref vss npn13G2 Nx=1

* loop
xqcb h bias col vss npn13G2 Nx=1
xrh vcc h vss rppd w=0.5u l=48u b=0
xqd1 bias bias mid vss npn13G2 Nx=1
xqd2 mid mid vss vss npn13G2 Nx=1
xrd vcc bias vss rhigh w=0.5u l=36.8u b=0
xch h vcc cap_cmim w=10u l=10u
xcin iref col cap_cmim w=36u l=36u

* helper and pull-down
xqh chelp h vbn vss npn13G2 Nx=1
xrhc vcc chelp vss rppd w=1u l=6.9u b=0
xrpd vbn vss vss rppd w=1u l=12.1u b=0

* fallback
xrfb vcc fb vss rppd w=1u l=11.5u b=0
xqinj fb fb col vss npn13G2 Nx=1
xrc fb cfb vss rppd w=1u l=4.2u b=0
xqfb cfb vbn efb vss npn13G2 Nx=1
xrfbe efb vss vss rsil w=1u l=17.82u b=0
xqcl k bias cfb vss npn13G2 Nx=1
xrs cfb vbn vss rppd w=1u l=9.6u b=0
.ends alnis_bias
