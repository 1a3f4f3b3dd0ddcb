* sokclk reference cycles: the whole transistor deck started in lock
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice
.include clkgen.spice
.include pll.spice
.include pll_deck.spice
.include reference.spice

* START IN LOCK
* The filter starts at the control voltage of the tuning run, the oscillator from a small kick.
.ic v(vctrl)={vstart} v(xpll.vcp)={vstart} v(xpll.xlpf.damping)={vstart}
.ic v(xpll.outp)={vdd/2+0.05} v(xpll.outn)={vdd/2-0.05}
.ic v(xpll.xpfd.up_set_n)={vdd} v(xpll.xpfd.dn_set_n)={vdd} v(xpll.xpfd.up_armed)={vdd} v(xpll.xpfd.dn_armed)={vdd}
.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(xpll.fb) v(vctrl) v(xpll.outp) v(xpll.outn) i(vdd_bias) i(vdd_pfd) i(vdd_cp) i(vdd_vco) i(vdd_vcobuf) i(vdd_pre) i(vdd_cnt) i(vdd_ref) i(vdd_qdiv) i(vdd_drv) i(vdd_lane) i(vdd_mon)
run
wrdata wave.txt v(ref) v(xpll.fb) v(vctrl) v(xpll.outp) v(xpll.outn) i(vdd_bias) i(vdd_pfd) i(vdd_cp) i(vdd_vco) i(vdd_vcobuf) i(vdd_pre) i(vdd_cnt) i(vdd_ref) i(vdd_qdiv) i(vdd_drv) i(vdd_lane) i(vdd_mon)
.endc
.end
