* sokclk oscillator bench: vco and coil loaded by vcobuf, qdiv and the prescaler
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice
.include vco_deck.spice

* The counters are left out of the tuning runs to keep the bench within its CPU budget. They load
* the prescaler output only, which the tank does not see through vcobuf.
cload_pre pre 0 5f
Vmc mc 0 0

* The kick sits at the common mode of the running oscillator, because the varactor gates recover
* from a common-mode step only with a time constant near 100 ns.
.ic v(outp)={cm+0.0025} v(outn)={cm-0.0025}
.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn)
run
wrdata wave.txt v(outp) v(outn)
.endc
.end
