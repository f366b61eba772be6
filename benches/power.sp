alnis power: supply power with a 10 Gb/s pattern running
.include ip/alnis.sp
.include benches/prbs7.inc

* supply and reference ramp up together
vcc vcc 0 pwl(0 0 1n {vdd})
iref vcc iref pwl(0 0 1n 200u)

esp sp vcc pat 0 0.2
esn sn vcc pat 0 -0.2
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(vcc) i(vcc)
tran 2p 15.7n 0 4p
let psupply = -v(vcc)*i(vcc)
meas tran pavg avg psupply from=3n to=15.7n
let p_mw = pavg*1000
print p_mw
.endc
.end
