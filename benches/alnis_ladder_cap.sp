alnis_ladder cap: capacitance of each ladder node and of one termination, for the sizing of c1 and c7
vcc vcc 0 dc {vdd}

xdut a1p a3p a5p a7p a1n a3n a5n a7n vcc 0 alnis_ladder

* every node held near the ladder level; one pair at a time is driven differentially, so vtl
* stays at ground for the signal and each couplings reads as capacitance to ground
va1p a1p 0 dc 1.8 ac 0
va1n a1n 0 dc 1.8 ac 0
va3p a3p 0 dc 1.8 ac 0
va3n a3n 0 dc 1.8 ac 0
va5p a5p 0 dc 1.8 ac 0
va5n a5n 0 dc 1.8 ac 0
va7p a7p 0 dc 1.8 ac 0
va7n a7n 0 dc 1.8 ac 0

* replica of one termination from its ladder end to ground; sizes must follow ip/alnis_ladder.sp
vterm term 0 dc 0 ac 0
xterm1 term termm 0 rsil w=8.5u l=19.36u b=0
xterm2 termm 0 0 rppd w=10u l=1u b=0

.control
let omega = 2*pi*1e9
foreach node a1 a3 a5 a7
  alter @v{$node}p[acmag] = 0.5
  alter @v{$node}n[acmag] = 0.5
  alter @v{$node}n[acphase] = 180
  ac lin 1 1g 1g
  let {$node}_ff = -1e15*imag(i(v{$node}p))/(0.5*omega)
  let {$node}_n_ff = 1e15*imag(i(v{$node}n))/(0.5*omega)
  print {$node}_ff {$node}_n_ff
  alter @v{$node}p[acmag] = 0
  alter @v{$node}n[acmag] = 0
end
alter @vterm[acmag] = 1
ac lin 1 1g 1g
let term_ff = -1e15*imag(i(vterm))/omega
print term_ff
.endc
.end
