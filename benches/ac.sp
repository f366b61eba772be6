alnis ac: differential gain against the dc slope, bandwidth, attenuation at 20 GHz and the thermal doublet
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref dc 200u

* source 50 ohm per side, common mode at vcc
* the n side mirrors the p side, so one .dc sweep of vsp steps the difference
vsp sp vcc dc 0 ac 0.5
esn sn vcc vcc sp 1
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

* load 100 ohm differential, pad 50 ff per side
rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

* the reference gain comes from the .dc slope, with each device at its own temperature; the ac
* analysis applies the npn13G2's self-heating with the wrong sign below about 200 mhz
.control
save v(inp) v(inn) v(outp) v(outn)
dc vsp -5m 5m 5m
write ac_dc.raw v(inp) v(inn) v(outp) v(outn)
ac dec 50 10k 40g
write ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
