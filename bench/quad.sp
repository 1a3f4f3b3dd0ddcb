* sokclk quadrature bench: oscillator at the searched code, vcobuf and the whole clkgen into the lane loads
.include header.spice
.include cells.spice
.include run.spice
.include quad_core.spice
.include clkgen.spice

* CLOCK PATH SUPPLIES
Vdd_qdiv vdd_qdiv vdd 0
Vdd_lane vdd_lane vdd 0
Vdd_mon vdd_mon vdd 0

* CLOCK PATH
xclkgen ckp ckn li0 lib0 lq0 lqb0 li1 lib1 lq1 lqb1 li2 lib2 lq2 lqb2 li3 lib3 lq3 lqb3
+ low low testp testn vdd_qdiv vdd_lane vdd_mon 0 clkgen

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvcobuf.in_p) v(xvcobuf.in_n) i(vdd_vcobuf) i(vdd_qdiv) i(vdd_lane) i(vdd_mon)
run
wrdata wave.txt v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvcobuf.in_p) v(xvcobuf.in_n) i(vdd_vcobuf) i(vdd_qdiv) i(vdd_lane) i(vdd_mon)
.endc
.end
