* sokclk start bench: oscillator, vcobuf and clkgen from rest, enabled, disabled for 20 ns and enabled again
.include header.spice
.include cells.spice
.include run.spice
.include clkgen.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_vcobuf vdd_vcobuf vdd 0
Vdd_qdiv vdd_qdiv vdd 0
Vdd_lane vdd_lane vdd 0
Vdd_mon vdd_mon vdd 0

* CONTROLS
* The bias runs throughout. EN of the oscillator rises at ton, falls at toff and rises again 20 ns later.
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Ven_bias en_bias 0 {vdd}
Ven_vco en_vco 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {toff} {vdd} {toff+100p} 0 {toff+20n} 0 {toff+20.1n} {vdd})
Vlow low 0 0

* BIAS
* The pump's input mirror device is the load of the IBCP output.
xbias vdd 0 en_bias ibcp ibvco bias
XMpump ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR
xvco outp outn vctrl b0 b1 b2 b3 ibvco en_vco vdd 0 vco
xcoil outp outn 0 coil
xvcobuf outp outn ckp ckn ckpre vdd_vcobuf 0 vcobuf

* PRESCALER
xprescaler ckpre low pre vdd 0 prescaler
cload_pre pre 0 5f

* CLOCK PATH
xclkgen ckp ckn li0 lib0 lq0 lqb0 li1 lib1 lq1 lqb1 li2 lib2 lq2 lqb2 li3 lib3 lq3 lqb3
+ low low testp testn vdd_qdiv vdd_lane vdd_mon 0 clkgen

* LANE LOADS
cli0 li0 0 200f
clib0 lib0 0 200f
clq0 lq0 0 200f
clqb0 lqb0 0 200f
cli1 li1 0 200f
clib1 lib1 0 200f
clq1 lq1 0 200f
clqb1 lqb1 0 200f
cli2 li2 0 200f
clib2 lib2 0 200f
clq2 lq2 0 200f
clqb2 lqb2 0 200f
cli3 li3 0 200f
clib3 lib3 0 200f
clq3 lq3 0 200f
clqb3 lqb3 0 200f
ctestp testp 0 1p
ctestn testn 0 1p
* OPERATING POINT
* Newton alone fails at ff on the AC-coupled varactor gates, so the oscillator's bias nodes are seeded at
* their design values and the tank near VDD, where it rests with the tail off.
.param tap_high={vdd*142.5/150} tap_middle={vdd*105/150} tap_low={vdd*64.5/150}
.nodeset v(outp)={vdd-0.05} v(outn)={vdd-0.05}
.nodeset v(xvco.bias_high)={tap_high} v(xvco.bias_middle)={tap_middle} v(xvco.bias_low)={tap_low}
.nodeset v(xvco.gate1_p)={tap_low} v(xvco.gate1_n)={tap_low}
.nodeset v(xvco.gate2_p)={tap_middle} v(xvco.gate2_n)={tap_middle}
.nodeset v(xvco.gate3_p)={tap_high} v(xvco.gate3_n)={tap_high}
.nodeset v(xvco.plate_bias0)={tap_low*(1-bit0)} v(xvco.plate0_p)={tap_low*(1-bit0)} v(xvco.plate0_n)={tap_low*(1-bit0)}
.nodeset v(xvco.plate_bias1)={tap_low*(1-bit1)} v(xvco.plate1_p)={tap_low*(1-bit1)} v(xvco.plate1_n)={tap_low*(1-bit1)}
.nodeset v(xvco.plate_bias2)={tap_low*(1-bit2)} v(xvco.plate2_p)={tap_low*(1-bit2)} v(xvco.plate2_n)={tap_low*(1-bit2)}
.nodeset v(xvco.plate_bias3)={tap_low*(1-bit3)} v(xvco.plate3_p)={tap_low*(1-bit3)} v(xvco.plate3_n)={tap_low*(1-bit3)}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7
save v(en_vco) v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvco.mirror)
run
wrdata wave.txt v(en_vco) v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvco.mirror)
.endc
.end
