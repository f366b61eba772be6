alnis step_edge5: undershoot, overshoot and rise time with 5 ps input edges
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref dc 200u

* 800 mvppd source through 50 ohm per side, 400 mvppd at the pins nominal
* a 6.25 ps ramp is a 5 ps 10-90% edge
vsp sp vcc pulse(-0.2 0.2 0.5n 6.25p 6.25p 2n 6n)
vsn sn vcc pulse(0.2 -0.2 0.5n 6.25p 6.25p 2n 6n)
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(inp) v(inn) v(outp) v(outn)
tran 0.5p 4.5n 0 0.5p
write step_edge5.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
