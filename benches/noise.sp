alnis noise: differential output noise from 10 MHz to 10 GHz
.include ip/alnis.sp

vcc vcc 0 {vdd}
iref vcc iref dc 200u

vsp sp vcc dc 0 ac 1
vsn sn vcc dc 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f

.control
noise v(outp,outn) vsp dec 50 10meg 10g
setplot noise1
write noise.raw onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
