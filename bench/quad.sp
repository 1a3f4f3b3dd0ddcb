* sokclk quadrature bench: oscillator at the searched code, vcobuf and the whole clkgen into the lane loads, servo closed
.include header.spice
.include cells.spice
.include run.spice
.include quad_core.spice
.include clkgen.spice
.include clock_path.spice

* SERVO
* CORP and CORN are held at mid-scale, as the servo holds them while EN is low, until trelease, so that
* the servo does not integrate the divider's start.
Vcorp corp_held 0 {vdd/2}
Vcorn corn_held 0 {vdd/2}
Vrelease release 0 pwl(0 1 {trelease} 1 {trelease+10p} 0)
Scorp corp corp_held release 0 release_switch
Scorn corn corn_held release 0 release_switch
.model release_switch sw vt=0.5 vh=0 ron=10 roff=1e13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvcobuf.in_p) v(xvcobuf.in_n) i(vdd_vcobuf) i(vdd_qdiv) i(vdd_lane) i(vdd_mon) i(vdd_servo) v(corp) v(corn) v(xclkgen.xqservo.wide) v(xclkgen.xqservo.narrow) v(xclkgen.xqservo.half)
run
wrdata wave.txt v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvcobuf.in_p) v(xvcobuf.in_n) i(vdd_vcobuf) i(vdd_qdiv) i(vdd_lane) i(vdd_mon) i(vdd_servo) v(corp) v(corn) v(xclkgen.xqservo.wide) v(xclkgen.xqservo.narrow) v(xclkgen.xqservo.half)
.endc
.end
