* sokclk division bench: vco and coil driving vcobuf, qdiv, the prescaler and the counters
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice
.include vco_deck.spice

* COUNTERS, M = 8, A = 0
Vm3 m3 0 {vdd}
Vrstn rstn 0 pwl(0 0 {treset} 0 {treset+30p} {vdd})
xcounters pre mc fb fb8 low low low m3 low low low rstn vdd 0 counters
* PFD input and logic input
cload_fb fb 0 10f
cload_fb8 fb8 0 10f

* The kick sits at the common mode of the running oscillator, because the varactor gates recover
* from a common-mode step only with a time constant near 100 ns.
.ic v(outp)={cm+0.0025} v(outn)={cm-0.0025}
.option method=trap

* The guess starts the tank and the varactor gates at their bias. Without it, Newton at ff drives the
* AC-coupled gates out and falls back to a transient operating point that rings without end.
* guess: .nodeset v(outp)={cm} v(outn)={cm}
* guess: .nodeset v(xvco.gate1_p)={vdd*64.5/150} v(xvco.gate1_n)={vdd*64.5/150} v(xvco.bias_low)={vdd*64.5/150}
* guess: .nodeset v(xvco.gate2_p)={vdd*105/150} v(xvco.gate2_n)={vdd*105/150} v(xvco.bias_middle)={vdd*105/150}
* guess: .nodeset v(xvco.gate3_p)={vdd*142.5/150} v(xvco.gate3_n)={vdd*142.5/150} v(xvco.bias_high)={vdd*142.5/150}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn) v(fb) v(ckpre) v(pre) v(mc)
run
wrdata wave.txt v(outp) v(outn) v(fb) v(ckpre) v(pre) v(mc)
.endc
.end
