alnis_bias mirror: output driver supply current against iref, and with iref absent
.include ip/alnis_outdrv.sp

* supply up in 20 ns with iref absent, iref on from 60 to 65 ns
vcc vcc 0 pwl(0 0 20n {vdd})
iref vcc iref pwl(0 0 60n 0 65n 200u)

xdut iref vbn vcc 0 alnis_bias

* output driver as the load on vbn, inputs at the ladder level through 50 ohm per side
vdrv vcc vccdrv dc 0
vin inbias vcc dc -0.84
rip inbias ip 50
rin inbias in 50
xdrv ip in outp outn vbn vccdrv 0 alnis_outdrv
rload outp outn 100

.control
save i(vdrv) v(vbn)
tran 10p 120n 0 50p
let idrv = i(vdrv)
meas tran iabsent avg idrv from=50n to=60n
meas tran ion avg idrv from=110n to=120n
let idrv0_ma = 1000*iabsent
let idrv_ma = 1000*ion
print idrv_ma idrv0_ma
.endc
.end
