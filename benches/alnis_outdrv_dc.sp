alnis_outdrv dc: currents in the output driver's supply and output paths, input at rest and held at the rated maximum
.include ip/alnis.sp
.include ip/alnis_bias.sp
.include ip/alnis_inbuf.sp
.include ip/alnis_predrv.sp
.include ip/alnis_ladder.sp
.include ip/alnis_coil.sp

vcc vcc 0 dc {vdd}
iref vcc iref dc 200u

* inputs at rest, 50 ohm per side to the common mode of vcc
vsp sp vcc dc 0
vsn sn vcc dc 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn iref vcc 0 alnis

rload outp outn 100

* the collector probes need the schematic's device names (signoff sim --schematic)
.control
* 500 mvppd at the pins is the rated maximum, and a long run of ones holds it
set state = rest
foreach half 0 0.125
  alter vsp dc = $half
  alter vsn dc = -$half
  op

  * collector sums per side, and the largest single device
  let pair_p = 0
  let pair_n = 0
  let pair_peak = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let ic_p = @q.xdut.xoutdrv.xqp{$k}.qnpn13g2[ic]
    let ic_n = @q.xdut.xoutdrv.xqn{$k}.qnpn13g2[ic]
    let pair_p = pair_p + ic_p
    let pair_n = pair_n + ic_n
    let pair_peak = (ic_p gt pair_peak)*ic_p + (ic_p le pair_peak)*pair_peak
    let pair_peak = (ic_n gt pair_peak)*ic_n + (ic_n le pair_peak)*pair_peak
  end
  let tail_p = 0
  let tail_n = 0
  let tail_peak = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let ic_p = @q.xdut.xoutdrv.xqtp{$k}.qnpn13g2[ic]
    let ic_n = @q.xdut.xoutdrv.xqtn{$k}.qnpn13g2[ic]
    let tail_p = tail_p + ic_p
    let tail_n = tail_n + ic_n
    let tail_peak = (ic_p gt tail_peak)*ic_p + (ic_p le tail_peak)*tail_peak
    let tail_peak = (ic_n gt tail_peak)*ic_n + (ic_n le tail_peak)*tail_peak
  end

  * a back-termination carries its side's collectors and what the load takes from that side
  let load = (v(outp) - v(outn))/100
  let {$state}_back_p_ma = 1000*(pair_p + load)
  let {$state}_back_n_ma = 1000*(pair_n - load)
  let {$state}_pair_p_ma = 1000*pair_p
  let {$state}_pair_n_ma = 1000*pair_n
  let {$state}_pair_peak_ma = 1000*pair_peak
  let {$state}_tail_p_ma = 1000*tail_p
  let {$state}_tail_n_ma = 1000*tail_n
  let {$state}_tail_peak_ma = 1000*tail_peak
  let {$state}_load_ma = 1000*load
  print {$state}_back_p_ma {$state}_back_n_ma {$state}_pair_p_ma {$state}_pair_n_ma {$state}_pair_peak_ma
  print {$state}_tail_p_ma {$state}_tail_n_ma {$state}_tail_peak_ma {$state}_load_ma
  set state = held
end
.endc
.end
