alnis tests: differential rc of 50 ohm and 1 pf per side

vp inp 0 dc 0 ac 0.5 pulse(-0.2 0.2 0.5n 1p 1p 2n 6n)
vn inn 0 dc 0 ac 0.5 180 pulse(0.2 -0.2 0.5n 1p 1p 2n 6n)
rp inp outp 50
rn inn outn 50
cp outp 0 1p
cn outn 0 1p

.control
set num_threads=1
set filetype=ascii
dc vp -5m 5m 5m
write rc_ac_dc.raw v(inp) v(inn) v(outp) v(outn)
ac dec 20 10meg 40g
write rc_ac.raw v(inp) v(inn) v(outp) v(outn)
set filetype=binary
tran 5p 4.5n 0 5p
write rc_step.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
