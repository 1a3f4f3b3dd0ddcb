.param tap_high={vdd*142.5/150} tap_middle={vdd*105/150} tap_low={vdd*64.5/150}
.nodeset v(xvco.bias_high)={tap_high} v(xvco.bias_middle)={tap_middle} v(xvco.bias_low)={tap_low}
.nodeset v(xvco.gate1_p)={tap_low} v(xvco.gate1_n)={tap_low}
.nodeset v(xvco.gate2_p)={tap_middle} v(xvco.gate2_n)={tap_middle}
.nodeset v(xvco.gate3_p)={tap_high} v(xvco.gate3_n)={tap_high}
.nodeset v(xvco.plate_bias0)={tap_low*(1-bit0)} v(xvco.plate0_p)={tap_low*(1-bit0)} v(xvco.plate0_n)={tap_low*(1-bit0)}
.nodeset v(xvco.plate_bias1)={tap_low*(1-bit1)} v(xvco.plate1_p)={tap_low*(1-bit1)} v(xvco.plate1_n)={tap_low*(1-bit1)}
.nodeset v(xvco.plate_bias2)={tap_low*(1-bit2)} v(xvco.plate2_p)={tap_low*(1-bit2)} v(xvco.plate2_n)={tap_low*(1-bit2)}
.nodeset v(xvco.plate_bias3)={tap_low*(1-bit3)} v(xvco.plate3_p)={tap_low*(1-bit3)} v(xvco.plate3_n)={tap_low*(1-bit3)}
