ladder block with an ideal norton drive

vcc vcc 0 {vdd}

xladder a1p a3p a5p a7p a1n a3n a5n a7n vcc 0 alnis_ladder
xcoilp a1p a3p a5p a7p alnis_coil
xcoiln a1n a3n a5n a7n alnis_coil

* pre-driver collectors and output driver input
cq1p a1p 0 20f
cq1n a1n 0 20f
cin7p a7p 0 105f
cin7n a7n 0 105f

* norton drive, 7.5 mA dc and 6 mApp signal per side
* the signal passes one 50 ghz pole standing in for the stage poles; 25 ps ramps give 20 ps 10-90%
* ac 500 makes the differential current 1 A, so the gain reads in dB ohm
ibiasp a1p 0 7.5m
ibiasn a1n 0 7.5m
vsig sig 0 dc 0 ac 500 pulse(-3 3 0.5n 25p 25p 2n 10n)
rpole sig pole 1k
cpole pole 0 3.183f
gdrivep a1p 0 pole 0 1m
gdriven a1n 0 pole 0 -1m

.control
op
let vdc_a1 = v(vcc) - v(a1p)
print vdc_a1

* pass 1 is the coil as drawn, pass 2 the same coil with lc3 and lc5 left out
foreach pass 1 2
  if $pass = 2
    alterparam alnis_coil lc3 = 0
    alterparam alnis_coil lc5 = 0
    reset
  end

  ac dec 200 10meg 40g
  let hdb = db(v(a7p) - v(a7n))
  meas ac g10m find hdb at=10meg
  meas ac g20 find hdb at=20g
  let g3 = g10m - 3
  meas ac f3 when hdb=$&g3 fall=1
  let gain = g10m
  let bw = f3/1e9
  let atten20 = g10m - g20
  if $pass = 1
    let gain_db = gain
    let bw_ghz = bw
    let atten20_db = atten20
    print gain_db bw_ghz atten20_db
  else
    let bw_nolc_ghz = bw
    let atten20_nolc_db = atten20
    print bw_nolc_ghz atten20_nolc_db
  end

  tran 0.5p 4.6n
  let vd = v(a7p) - v(a7n)

  * first edge at 0.5 ns, second at 2.525 ns; levels from the settled stretch before each edge
  meas tran start1 avg vd from=0.3n to=0.5n
  meas tran final1 avg vd from=2.1n to=2.5n
  meas tran final2 avg vd from=4.2n to=4.6n
  let step1 = final1 - start1
  let step2 = final2 - final1

  let half1 = start1 + 0.5*step1
  let lo1 = start1 + 0.2*step1
  let hi1 = start1 + 0.8*step1
  meas tran t50a when vd=$&half1 cross=1 from=0.5n
  meas tran t20a when vd=$&lo1 cross=1 from=0.5n
  meas tran t80a when vd=$&hi1 cross=1 from=0.5n
  meas tran min1a min vd from=0.5n to=$&t50a
  meas tran max1a max vd from=0.5n to=$&t50a
  meas tran min1b min vd from=$&t50a to=2.525n
  meas tran max1b max vd from=$&t50a to=2.525n

  let half2 = final1 + 0.5*step2
  let lo2 = final1 + 0.2*step2
  let hi2 = final1 + 0.8*step2
  meas tran t50b when vd=$&half2 cross=1 from=2.525n
  meas tran t20b when vd=$&lo2 cross=1 from=2.525n
  meas tran t80b when vd=$&hi2 cross=1 from=2.525n
  meas tran min2a min vd from=2.525n to=$&t50b
  meas tran max2a max vd from=2.525n to=$&t50b
  meas tran min2b min vd from=$&t50b to=4.6n
  meas tran max2b max vd from=$&t50b to=4.6n

  * shoots signed along each step, so an inverted output reads the same
  if step1 > 0
    let under1 = (start1 - min1a)/step1
    let over1 = (max1b - final1)/step1
  else
    let under1 = (max1a - start1)/(-step1)
    let over1 = (final1 - min1b)/(-step1)
  end
  if step2 > 0
    let under2 = (final1 - min2a)/step2
    let over2 = (max2b - final2)/step2
  else
    let under2 = (max2a - final1)/(-step2)
    let over2 = (final2 - min2b)/(-step2)
  end

  * worst edge; a response with no shoot reads 0
  let under = 0
  let over = 0
  if under1 > under
    let under = under1
  end
  if under2 > under
    let under = under2
  end
  if over1 > over
    let over = over1
  end
  if over2 > over
    let over = over2
  end
  let under = 100*under
  let over = 100*over
  let rise = 0.5e12*(abs(t80a - t20a) + abs(t80b - t20b))
  if $pass = 1
    let overshoot_pct = over
    let undershoot_pct = under
    let rise_ps = rise
    print overshoot_pct undershoot_pct rise_ps
  else
    let overshoot_nolc_pct = over
    let undershoot_nolc_pct = under
    print overshoot_nolc_pct undershoot_nolc_pct
  end
end
.endc

.end
