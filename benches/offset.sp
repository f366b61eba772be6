alnis offset: differential output at zero input
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref dc 200u

vsp sp vcc dc 0
vsn sn vcc dc 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(outp) v(outn)
tran 2p 3n
let vdiff = v(outp)-v(outn)
meas tran vos avg vdiff from=2n to=3n
let vos_mv = vos*1000
print vos_mv
.endc
.end
