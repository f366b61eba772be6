alnis_outdrv steplong: thermal tail of the output driver alone after one edge held for 20 ns
.include ip/alnis_bias.sp

vcc vcc 0 dc {vdd}
iref vcc iref dc 200u
xbias iref vbn vcc 0 alnis_bias

* ideal differential step of 300 mvppd at the ladder's level, 20 ps 10-90% edge at 1 ns, held to the end
* 25 ohm per side is the ladder's rs // rl
vlevel level vcc dc -0.84
vsp sp level pwl(0 -0.075 0.9875n -0.075 1.0125n 0.075)
vsn sn level pwl(0 0.075 0.9875n 0.075 1.0125n -0.075)
rsp sp ip 25
rsn sn in 25

xdut ip in outp outn vbn vcc 0 alnis_outdrv

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
save v(outp) v(outn)
tran 2p 21.2n 0 2p
let vdiff = v(outp)-v(outn)
meas tran before avg vdiff from=0.5n to=0.95n
meas tran early find vdiff at=1.3n
meas tran late avg vdiff from=20.9n to=21.1n
let tail_pct = 100*(late-early)/(late-before)
print tail_pct
.endc
.end
