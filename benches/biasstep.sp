alnis biasstep: output tail current after a 10% step of iref
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref pwl(0 200u 10n 200u 10.02n 220u)

vsp sp vcc dc 0
vsn sn vcc dc 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(xdut.xoutdrv.tep)
tran 5p 40n 0 10p

* the tail current is read as the voltage on its emitter rsil
let vtail = v(xdut.xoutdrv.tep)
meas tran before avg vtail from=8n to=10n
meas tran after avg vtail from=35n to=40n
meas tran peak max vtail from=10n to=40n
let overshoot_pct = 100*(peak-after)/(after-before)
let step_pct = 100*(after-before)/before
print overshoot_pct step_pct
.endc
.end
