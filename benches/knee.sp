alnis knee: collector-emitter voltage at which one sink's current has fallen 1% from its value at 1 V
.include ip/alnis_bias.sp

vcc vcc 0 dc {vdd}
iref vcc iref dc 200u
xbias iref vbn vcc 0 alnis_bias

* one pre-driver tail, ten devices on a shared emitter rsil as in alnis_predrv
vsink col 0 dc 1
xq1 col vbn e 0 npn13G2 Nx=1
xq2 col vbn e 0 npn13G2 Nx=1
xq3 col vbn e 0 npn13G2 Nx=1
xq4 col vbn e 0 npn13G2 Nx=1
xq5 col vbn e 0 npn13G2 Nx=1
xq6 col vbn e 0 npn13G2 Nx=1
xq7 col vbn e 0 npn13G2 Nx=1
xq8 col vbn e 0 npn13G2 Nx=1
xq9 col vbn e 0 npn13G2 Nx=1
xq10 col vbn e 0 npn13G2 Nx=1
xre e 0 0 rsil w=4u l=6.3u b=0

.control
save i(vsink) v(e) v(col)
dc vsink 0.1 1.2 0.002
let isink = -i(vsink)
let vce = v(col) - v(e)
meas dc inom find isink at=1
let target = 0.99*inom
meas dc vknee find vce when isink=target cross=1

* the same 1% against the sink's own output slope, taken from 0.6 to 1.2 v
meas dc ilow find isink at=0.6
meas dc ihigh find isink at=1.2
let slope = (ihigh-ilow)/0.6
let line = ilow + slope*(v(col)-0.6)
let ratio = isink/line
meas dc vknee_line find vce when ratio=0.99 cross=1

let knee_v = vknee
let knee_line_v = vknee_line
let inom_ma = 1000*inom
let slope_pct_per_v = 100*slope/inom
print knee_v knee_line_v inom_ma slope_pct_per_v
.endc
.end
