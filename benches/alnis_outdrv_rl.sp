alnis_outdrv rl: output driver alone, differential output return loss against 100 ohm
.include ip/alnis_bias.sp

vcc vcc 0 dc {vdd}
iref vcc iref dc 200u
xbias iref vbn vcc 0 alnis_bias

* input idle at the ladder's level, through its 50 ohm load termination per side
vlevel level vcc dc -0.84
rinp level ip 50
rinn level in 50

xdut ip in outp outn vbn vcc 0 alnis_outdrv

* pads only, no 100 ohm load
cpadp outp 0 50f
cpadn outn 0 50f
itest outn outp dc 0 ac 1

.control
ac dec 100 10meg 10g
* 1 a of test current, so the voltage reads as impedance
let z = v(outp) - v(outn)
let gamma = (z - 100)/(z + 100)
let loss = -db(gamma)
meas ac loss_band min loss from=10meg to=7.5g
meas ac loss_edge find loss at=7.5g
let rl_db = loss_band
if loss_edge < loss_band
  let rl_db = loss_edge
end
print rl_db
.endc
.end
