* Tank at mid-rail and varactor gates at their taps. Without these, Newton drives the AC-coupled
* gates out at ff and the varactor model overflows.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xvco.bias_high)={0.95*vdd} v(xvco.bias_middle)={0.7*vdd} v(xvco.bias_low)={0.43*vdd}
.nodeset v(xvco.gate1_p)={0.43*vdd} v(xvco.gate1_n)={0.43*vdd}
.nodeset v(xvco.gate2_p)={0.7*vdd} v(xvco.gate2_n)={0.7*vdd}
.nodeset v(xvco.gate3_p)={0.95*vdd} v(xvco.gate3_n)={0.95*vdd}
* Bank plates at their bias for the code of the run.
.nodeset v(xvco.plate_bias0)={0.43*vdd*(1-bit0)} v(xvco.plate0_p)={0.43*vdd*(1-bit0)} v(xvco.plate0_n)={0.43*vdd*(1-bit0)}
.nodeset v(xvco.plate_bias1)={0.43*vdd*(1-bit1)} v(xvco.plate1_p)={0.43*vdd*(1-bit1)} v(xvco.plate1_n)={0.43*vdd*(1-bit1)}
.nodeset v(xvco.plate_bias2)={0.43*vdd*(1-bit2)} v(xvco.plate2_p)={0.43*vdd*(1-bit2)} v(xvco.plate2_n)={0.43*vdd*(1-bit2)}
.nodeset v(xvco.plate_bias3)={0.43*vdd*(1-bit3)} v(xvco.plate3_p)={0.43*vdd*(1-bit3)} v(xvco.plate3_n)={0.43*vdd*(1-bit3)}
* Every node tied to ground through 1 GOhm.
.option rshunt=1e9
