* Tank at mid-rail and varactor gates at their taps. Without these, Newton drives the AC-coupled
* gates out at ff and the varactor model overflows.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xvco.bias_high)={0.95*vdd} v(xvco.bias_middle)={0.7*vdd} v(xvco.bias_low)={0.43*vdd}
.nodeset v(xvco.gate1_p)={0.43*vdd} v(xvco.gate1_n)={0.43*vdd}
.nodeset v(xvco.gate2_p)={0.7*vdd} v(xvco.gate2_n)={0.7*vdd}
.nodeset v(xvco.gate3_p)={0.95*vdd} v(xvco.gate3_n)={0.95*vdd}
