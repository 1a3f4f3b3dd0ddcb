* sokclk oscillator charge kicks: vco and coil loaded by vcobuf, qdiv and the prescaler, kicked across the tank
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice
.include vco_deck.spice
.include kicks.spice

* LOADS AS IN THE TUNING RUNS
cload_pre pre 0 5f
Vmc mc 0 0

* START
* As in the tuning runs, the start sits at the common mode of the running oscillator.
.ic v(outp)={cm+0.0025} v(outn)={cm-0.0025}
.option method=trap

* guess: .option rshunt=1e9
* guess: .nodeset v(outp)={cm} v(outn)={cm}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn) v(xvco.tail) v(xvco.gate1_p) v(xvco.gate1_n) v(xvco.gate2_p) v(xvco.gate2_n) v(xvco.gate3_p) v(xvco.gate3_n) v(xvcobuf.in_p) v(xvcobuf.in_n) i(vkick)
run
wrdata wave.txt v(outp) v(outn) v(xvco.tail) v(xvco.gate1_p) v(xvco.gate1_n) v(xvco.gate2_p) v(xvco.gate2_n) v(xvco.gate3_p) v(xvco.gate3_n) v(xvcobuf.in_p) v(xvcobuf.in_n) i(vkick)
.endc
.end
