alnis_ladder dc: currents of r_cm, the bleeder and the terminations, input at rest and held at the rated maximum
.include ip/alnis.sp
.include ip/alnis_bias.sp
.include ip/alnis_inbuf.sp
.include ip/alnis_predrv.sp
.include ip/alnis_coil.sp
.include ip/alnis_outdrv.sp

vcc vcc 0 dc {vdd}
iref vcc iref dc 200u

* inputs at rest, 50 ohm per side to the common mode of vcc
vsp sp vcc dc 0
vsn sn vcc dc 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100

* node voltages copied out of the block
ecvcc cvcc 0 vcc 0 1
ecvtl cvtl 0 xdut.xladder.vtl 0 1
eca1p ca1p 0 xdut.a1p 0 1
eca1n ca1n 0 xdut.a1n 0 1
eca7p ca7p 0 xdut.a7p 0 1
eca7n ca7n 0 xdut.a7n 0 1

* replicas of the ladder's resistors, each between the same two voltages as its original, so that
* its current reads on its own 0 v source; sizes must follow ip/alnis_ladder.sp
vicm cvcc rcm 0
xrcm1 rcm rcmm 0 rsil w=36u l=42.8u b=0
xrcm2 rcmm cvtl 0 rppd w=36u l=2.2u b=0
vibl cvtl rbl 0
xrbl rbl 0 0 rppd w=17u l=11.35u b=0
virsp cvtl rsp 0
xrs2p rsp rspm 0 rppd w=10u l=1u b=0
xrs1p rspm ca1p 0 rsil w=8.5u l=19.36u b=0
virsn cvtl rsn 0
xrs2n rsn rsnm 0 rppd w=10u l=1u b=0
xrs1n rsnm ca1n 0 rsil w=8.5u l=19.36u b=0
virlp cvtl rlp 0
xrl2p rlp rlpm 0 rppd w=10u l=1u b=0
xrl1p rlpm ca7p 0 rsil w=8.5u l=19.36u b=0
virln cvtl rln 0
xrl2n rln rlnm 0 rppd w=10u l=1u b=0
xrl1n rlnm ca7n 0 rsil w=8.5u l=19.36u b=0

.control
* 500 mvppd at the pins is the rated maximum; the pins take half of the source's step at dc
set state = rest
foreach half 0 0.25
  alter vsp dc = $half
  alter vsn dc = -$half
  op
  let {$state}_pins_v = v(inp) - v(inn)
  let {$state}_drop_v = v(vcc) - v(xdut.xladder.vtl)
  let {$state}_rcm_ma = 1000*i(vicm)
  let {$state}_bleed_ma = 1000*i(vibl)
  let {$state}_rs_p_ma = 1000*i(virsp)
  let {$state}_rs_n_ma = 1000*i(virsn)
  let {$state}_rl_p_ma = 1000*i(virlp)
  let {$state}_rl_n_ma = 1000*i(virln)
  print {$state}_pins_v {$state}_drop_v {$state}_rcm_ma {$state}_bleed_ma
  print {$state}_rs_p_ma {$state}_rs_n_ma {$state}_rl_p_ma {$state}_rl_n_ma
  set state = held
end
.endc
.end
