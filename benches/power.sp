alnis power: supply power with a 10 Gb/s pattern running, after the channel has settled
.include ip/alnis.sp
.include benches/prbs7.inc

* supply and reference ramp up together
* the reference source loses its current smoothly within 0.2 v of vcc, as a real mirror does
vcc vcc 0 pwl(0 0 1n {vdd})
vrefset irefset 0 pwl(0 0 1n 200u)
biref vcc iref i = v(irefset)*(1+tanh((v(vcc)-v(iref)-0.1)/0.03))/2

esp sp vcc pat 0 0.2
esn sn vcc pat 0 -0.2
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

* the devices self-heat with a time constant of about 5 ns, so the current settles over tens of
* nanoseconds; the figure is the mean over the last two pattern periods, each printed apart
.control
save v(vcc) i(vcc)
tran 4p 50.8n 0 4p
let psupply = -v(vcc)*i(vcc)
meas tran pearly avg psupply from=3n to=6n
meas tran pfirst avg psupply from=25.4n to=38.1n
meas tran psecond avg psupply from=38.1n to=50.8n
let p_mw = 500*(pfirst+psecond)
let p_first_mw = 1000*pfirst
let p_second_mw = 1000*psecond
let p_early_mw = 1000*pearly
let settle_pct = 100*abs(psecond-pfirst)/psecond
print p_mw p_first_mw p_second_mw settle_pct p_early_mw
.endc
.end
