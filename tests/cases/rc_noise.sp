rc noise: 100 ohm into 1 pF, output noise density for the noise plot
vin in 0 dc 0 ac 1
r1 in out 100
c1 out 0 1p

.control
set num_threads=1
noise v(out) vin dec 50 10meg 10g
setplot noise1
write rc_noise.raw onoise_spectrum
.endc
.end
