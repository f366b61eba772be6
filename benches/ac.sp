alnis ac: differential gain from 10 kHz, bandwidth, attenuation at 20 GHz and the thermal doublet
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref dc 200u

* source 50 ohm per side, common mode at vcc
vsp sp vcc dc 0 ac 0.5
vsn sn vcc dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

* load 100 ohm differential, pad 50 ff per side
rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(inp) v(inn) v(outp) v(outn)
ac dec 50 10k 40g
write ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
