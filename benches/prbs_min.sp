alnis prbs_min: 10 Gb/s PRBS7 eye at the rated minimum input, 300 mVppd at the pins
.include ip/alnis.sp
.include benches/prbs7.inc
.param srcgain=0.075

vcc vcc 0 {vdd}
iref vcc iref dc 200u

* source sized from the pins' own divider at the corner, 50 ohm per side
esp spe vcc pat 0 {srcgain}
esn sne vcc pat 0 {-srcgain}
vacp sp spe dc 0 ac 0.5
vacn sn sne dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
ac lin 1 100meg 100meg
let divider = mag(v(inp)-v(inn))
let gain_side = 0.075/divider
print divider
alterparam srcgain = $&gain_side
reset

save v(outp) v(outn)
tran 1p 25.4n 0 2p
write prbs_min.raw v(outp) v(outn)
.endc
.end
