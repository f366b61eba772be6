alnis prbs: 10 Gb/s PRBS7 eye from an 800 mVppd source
.include ip/alnis.sp
.include benches/prbs7.inc

vcc vcc 0 {vdd}
iref vcc iref dc 200u

* pattern scaled to 800 mvppd differential at the source, 50 ohm per side
esp sp vcc pat 0 0.2
esn sn vcc pat 0 -0.2
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(outp) v(outn)
tran 1p 25.4n 0 2p
write prbs.raw v(outp) v(outn)
.endc
.end
