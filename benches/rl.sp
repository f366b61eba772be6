alnis rl: differential output return loss against 100 ohm
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref dc 200u

* input idle
vsp sp vcc dc 0
vsn sn vcc dc 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

* no 100 ohm load, which would hide the driver's own impedance; pads stay
cpadp outp 0 50f
cpadn outn 0 50f
itest outn outp dc 0 ac 1

.control
save v(outp) v(outn)
ac dec 50 10meg 10g
write rl.raw v(outp) v(outn)
.endc
.end
