* CLOCK PATH SUPPLIES
Vdd_qdiv vdd_qdiv vdd 0
Vdd_lane vdd_lane vdd 0
Vdd_mon vdd_mon vdd 0
Vdd_servo vdd_servo vdd 0

* CLOCK PATH
xclkgen ckp ckn en_vco corp corn li0 lib0 lq0 lqb0 li1 lib1 lq1 lqb1 li2 lib2 lq2 lqb2 li3 lib3 lq3 lqb3
+ low low testp testn vdd_qdiv vdd_lane vdd_mon vdd_servo 0 clkgen

* LANE LOADS
cli0 li0 0 200f
clib0 lib0 0 200f
clq0 lq0 0 200f
clqb0 lqb0 0 200f
cli1 li1 0 200f
clib1 lib1 0 200f
clq1 lq1 0 200f
clqb1 lqb1 0 200f
cli2 li2 0 200f
clib2 lib2 0 200f
clq2 lq2 0 200f
clqb2 lqb2 0 200f
cli3 li3 0 200f
clib3 lib3 0 200f
clq3 lq3 0 200f
clqb3 lqb3 0 200f
ctestp testp 0 1p
ctestn testn 0 1p
