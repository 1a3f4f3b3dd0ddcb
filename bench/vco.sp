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

* The guess starts the tank, the varactor gates and the bank plates at their bias, and ties every node
* to ground through 1 GOhm. Without them, Newton at ff drives the AC-coupled gates out and falls back
* to a transient operating point that rings without end.
* guess: .option rshunt=1e9
* guess: .nodeset v(outp)={cm} v(outn)={cm}
* guess: .nodeset v(xvco.gate1_p)={vdd*64.5/150} v(xvco.gate1_n)={vdd*64.5/150} v(xvco.bias_low)={vdd*64.5/150}
* guess: .nodeset v(xvco.gate2_p)={vdd*105/150} v(xvco.gate2_n)={vdd*105/150} v(xvco.bias_middle)={vdd*105/150}
* guess: .nodeset v(xvco.gate3_p)={vdd*142.5/150} v(xvco.gate3_n)={vdd*142.5/150} v(xvco.bias_high)={vdd*142.5/150}
* guess: .nodeset v(xvco.plate_bias0)={vdd*64.5/150*(1-bit0)} v(xvco.plate0_p)={vdd*64.5/150*(1-bit0)} v(xvco.plate0_n)={vdd*64.5/150*(1-bit0)}
* guess: .nodeset v(xvco.plate_bias1)={vdd*64.5/150*(1-bit1)} v(xvco.plate1_p)={vdd*64.5/150*(1-bit1)} v(xvco.plate1_n)={vdd*64.5/150*(1-bit1)}
* guess: .nodeset v(xvco.plate_bias2)={vdd*64.5/150*(1-bit2)} v(xvco.plate2_p)={vdd*64.5/150*(1-bit2)} v(xvco.plate2_n)={vdd*64.5/150*(1-bit2)}
* guess: .nodeset v(xvco.plate_bias3)={vdd*64.5/150*(1-bit3)} v(xvco.plate3_p)={vdd*64.5/150*(1-bit3)} v(xvco.plate3_n)={vdd*64.5/150*(1-bit3)}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn)
run
wrdata wave.txt v(outp) v(outn)
.endc
.end
