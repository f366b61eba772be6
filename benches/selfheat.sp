alnis selfheat: gain of one npn13G2 stage from a .dc slope, two transient steps and ac

vcc vcc 0 {vdd}

* 50 ohm collector, 30 ohm emitter, about 1.5 ma at 27 c
vb b 0 dc 0.93 ac 1 pwl(0 0.93 1n 0.93 1.001n 0.94)
rc vcc c 50
re e 0 30
xq c b e 0 npn13G2 Nx=1

.control
save v(vcc) v(b) v(c) v(e)
op
let ic_ma = (v(vcc)-v(c))/50*1000
print ic_ma

dc vb 0.925 0.935 0.005
let dc_gain = -(v(c)[2]-v(c)[0])/0.01
print dc_gain

tran 1p 201n 0 200p
meas tran c0 find v(c) at=0.99n
meas tran c2 find v(c) at=3n
meas tran c200 find v(c) at=201n
let tran2n_gain = -(c2-c0)/10m
let tran200n_gain = -(c200-c0)/10m
print tran2n_gain tran200n_gain

ac lin 1 1k 1k
let ac1k_gain = mag(v(c))
print ac1k_gain
ac lin 1 300meg 300meg
let ac300m_gain = mag(v(c))
print ac300m_gain
.endc
.end
