* sokclk tuning run: the whole transistor deck with the pump off and VCTRL forced
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice
.include clkgen.spice
.include pll.spice
.include pll_deck.spice

Vrefsource refsource 0 0
Vforce vctrl 0 {vctrl}

.ic v(xpll.outp)={vdd/2+0.05} v(xpll.outn)={vdd/2-0.05}
.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(xpll.outp) v(xpll.outn)
run
wrdata wave.txt v(xpll.outp) v(xpll.outn)
.endc
.end
