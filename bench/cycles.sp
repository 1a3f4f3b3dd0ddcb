* sokclk whole transistor deck started in lock
.include header.spice
.include cells.spice
.include run.spice
.include clkgen.spice
.include pll.spice
.include pll_deck.spice
.include start.spice
.include reference.spice

* The filter sits at VSTART. VCTRL starts off it by the ripple that the varactor wells put on it at the tank's zero crossing.
.ic v(vctrl)={vstart+ripple} v(xpll.vcp)={vstart} v(xpll.xlpf.damping)={vstart}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(xpll.fb) v(vctrl) v(xpll.outp) v(xpll.outn) v(xpll.xvco.gate1_p) v(xpll.xvco.gate1_n) v(xpll.xvco.gate2_p) v(xpll.xvco.gate2_n) v(xpll.xvco.gate3_p) v(xpll.xvco.gate3_n) v(xpll.xvco.bias_low) v(xpll.xvco.bias_middle) v(xpll.xvco.bias_high) v(xpll.xvco.tail) v(xpll.xvco.mirror) v(xpll.ibvco) v(xpll.xvcobuf.in_p) v(xpll.xvcobuf.in_n) i(vdd_bias) i(vdd_pfd) i(vdd_cp) i(vdd_vco) i(vdd_vcobuf) i(vdd_pre) i(vdd_cnt) i(vdd_ref) i(vdd_qdiv) i(vdd_lane) i(vdd_mon) i(vdd_servo)
run
wrdata wave.txt v(ref) v(xpll.fb) v(vctrl) v(xpll.outp) v(xpll.outn) v(xpll.xvco.gate1_p) v(xpll.xvco.gate1_n) v(xpll.xvco.gate2_p) v(xpll.xvco.gate2_n) v(xpll.xvco.gate3_p) v(xpll.xvco.gate3_n) v(xpll.xvco.bias_low) v(xpll.xvco.bias_middle) v(xpll.xvco.bias_high) v(xpll.xvco.tail) v(xpll.xvco.mirror) v(xpll.ibvco) v(xpll.xvcobuf.in_p) v(xpll.xvcobuf.in_n) i(vdd_bias) i(vdd_pfd) i(vdd_cp) i(vdd_vco) i(vdd_vcobuf) i(vdd_pre) i(vdd_cnt) i(vdd_ref) i(vdd_qdiv) i(vdd_lane) i(vdd_mon) i(vdd_servo)
.endc
.end
