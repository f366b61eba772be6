alnis_ladder atten: ladder with the coil model, norton drive, attenuation at 20 GHz
.include ip/alnis_coil.sp

vcc vcc 0 dc {vdd}

xdut a1p a3p a5p a7p a1n a3n a5n a7n vcc 0 alnis_ladder
xcoilp a1p a3p a5p a7p alnis_coil
xcoiln a1n a3n a5n a7n alnis_coil

* pre-driver collectors at the input end, output driver input at the load end
cq1p a1p 0 18f
cq1n a1n 0 18f
cin7p a7p 0 105f
cin7n a7n 0 105f

* norton drive, 7.5 mA dc per side; ac 0.5 a per side makes the gain read in dB ohm
ibiasp a1p 0 dc 7.5m ac 0.5
ibiasn a1n 0 dc 7.5m ac 0.5 180

.control
ac dec 100 10k 40g
let hdb = db(v(a7p) - v(a7n))
meas ac g10k find hdb at=10k
meas ac g20 find hdb at=20g
let g3 = g10k - 3
meas ac f3 when hdb=$&g3 fall=1
let atten20_db = g10k - g20
let bw_ghz = f3/1e9
let gain_db = g10k
print gain_db atten20_db bw_ghz
.endc
.end
