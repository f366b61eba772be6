alnis steplong: thermal tail of the output after one edge held for 20 ns
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref dc 200u

* one 400 mvppd step at the pins nominal, 20 ps 10-90% edge at 1 ns, held to the end
vsp sp vcc pwl(0 -0.2 0.9875n -0.2 1.0125n 0.2)
vsn sn vcc pwl(0 0.2 0.9875n 0.2 1.0125n -0.2)
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(outp) v(outn)
tran 2p 21.2n 0 2p
let vdiff = v(outp)-v(outn)
meas tran before avg vdiff from=0.5n to=0.95n
meas tran early find vdiff at=1.3n
meas tran late avg vdiff from=20.9n to=21.1n
* movement either way counts, so the tail is taken as a magnitude
let tail_signed_pct = 100*(late-early)/(late-before)
let tail_pct = abs(tail_signed_pct)
print tail_signed_pct tail_pct

* shoot against the level 20 ns on, which holds the thermal tail
meas tran peak max vdiff from=1n to=21.1n
meas tran dip min vdiff from=0.95n to=1.5n
let overshoot_20n_pct = 100*(peak-late)/(late-before)
let undershoot_20n_pct = 100*(before-dip)/(late-before)
print overshoot_20n_pct undershoot_20n_pct
.endc
.end
