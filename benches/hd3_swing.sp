alnis hd3_swing: third harmonic of a 1 GHz tone at a set differential output swing
.include ip/alnis.sp
.param amp=0.1
.param vout=0.6
.csparam vout_target={vout}

vcc vcc 0 {vdd}
iref vcc iref dc 200u

vsp sp vcc dc 0 ac 0.5 sin(0 {amp} 1g)
vsn sn vcc dc 0 ac 0.5 180 sin(0 {-amp} 1g)
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(outp) v(outn)

* as benches/hd3.sp, with the output swing vout (vppd differential) in place of 0.6 v
ac lin 1 1g 1g
let gain1g = mag(v(outp)-v(outn))
let amp_side = vout_target/4/gain1g
set amp_first = $&amp_side
alterparam amp = $&amp_side
reset

tran 0.5p 6n 0 0.5p
let vdiff = v(outp)-v(outn)
meas tran vmax max vdiff from=4n to=6n
meas tran vmin min vdiff from=4n to=6n
let amp_side = $amp_first*vout_target/(vmax-vmin)
print amp_side
alterparam amp = $&amp_side
reset

tran 0.5p 12n 0 0.5p
write hd3_swing.raw v(outp) v(outn)
.endc
.end
