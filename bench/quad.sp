* sokclk quadrature bench: oscillator at the searched code, vcobuf and the whole clkgen into the lane loads
.include header.spice
.include cells.spice
.include run.spice
.include quad_core.spice
.include clkgen.spice
.include clock_path.spice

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
