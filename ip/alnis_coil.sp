.subckt alnis_coil n1 t3 t5 n7

* self inductances from tools/ladder_values.py --scale 1.2, with m26 in the outer arms
.param l2 = 0.1587n
.param l4 = 0.3846n
.param l6 = 0.7598n

* one winding sense, so every mutual is positive
.param k24 = 0.3
.param k46 = 0.3
.param k26 = 0.16
.param m24 = {k24*sqrt(l2*l4)}
.param m46 = {k46*sqrt(l4*l6)}
.param m26 = {k26*sqrt(l2*l6)}

* lc3 and lc5 cancel the -m24 and -m46 that the adjacent coils put into each tap branch
* the alternate coupling m26 has no such t-equivalent and stays uncompensated
.param lc3 = {m24}
.param lc5 = {m46}

* series loss for q = 10 at 7.5 ghz and 27 c
.param q = 10
.param fq = 7.5g
.param wq = {2*3.14159265*fq}
.param r2 = {wq*l2/q}
.param r4 = {wq*l4/q}
.param r6 = {wq*l6/q}
.param rc3 = {wq*lc3/q}
.param rc5 = {wq*lc5/q}
.model metal r (tc1=3.5e-3 tnom=27)

* winding
l2 n1 w2 {l2}
r2 w2 j3 metal r={r2}
l4 j3 w4 {l4}
r4 w4 j5 metal r={r4}
l6 j5 w6 {l6}
r6 w6 n7 metal r={r6}
k24 l2 l4 {k24}
k46 l4 l6 {k46}
k26 l2 l6 {k26}

* tap leads
lc3 j3 w3 {lc3}
rc3 w3 t3 metal r={rc3}
lc5 j5 w5 {lc5}
rc5 w5 t5 metal r={rc5}

.ends alnis_coil
