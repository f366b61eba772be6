alnis levels: operating point of the ports and the ladder, and the spread of rsil against the composite
.include ip/alnis.sp

vcc vcc 0 dc {vdd}
iref vcc iref dc 200u

* inputs at rest, 50 ohm per side to the common mode of VCC
vsp sp vcc dc 0
vsn sn vcc dc 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100

* one ladder termination (a third rsil, the rest rppd; sizes as in ip/alnis_ladder.sp) and the
* same 50 ohm in rsil alone, each fed 1 mA, so that the two read in ohm
ic1 0 tc dc 1m
xtc1 tc tm 0 rsil w=8.5u l=19.36u b=0
xtc2 tm 0 0 rppd w=10u l=1u b=0
ic2 0 ts dc 1m
xts ts 0 0 rsil w=4u l=25.35u b=0

* the ladder bleeder (size as in ip/alnis_ladder.sp) across a copy of vtl, so its current reads on
* its own 0 v source
ecvtl cvtl 0 xdut.xladder.vtl 0 1
vibl cvtl bl 0
xrbl bl 0 0 rppd w=17u l=11.35u b=0

.control
op
let out_drop_v = v(vcc) - (v(outp) + v(outn))/2
let iref_pin_v = v(iref)
let ladder_drop_v = v(vcc) - (v(xdut.a1p) + v(xdut.a1n))/2
let predrv_vce_v = (v(xdut.a1p) - v(xdut.xpredrv.ep) + v(xdut.a1n) - v(xdut.xpredrv.en))/2
let predrv_vbe_v = (v(xdut.fp) - v(xdut.xpredrv.ep) + v(xdut.fn) - v(xdut.xpredrv.en))/2
let supply_ma = -1000*i(vcc)
let injection_v = v(xdut.xbias.fb) - v(xdut.xbias.col)
let rterm_ohm = 1000*v(tc)
let rsil_ohm = 1000*v(ts)
let bleed_ma = 1000*i(vibl)
print out_drop_v iref_pin_v ladder_drop_v predrv_vce_v predrv_vbe_v supply_ma injection_v rterm_ohm rsil_ohm bleed_ma
.endc
.end
