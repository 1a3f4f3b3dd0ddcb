* SUPPLIES
* Each block is fed through its own zero-volt source, so its current can be read.
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias vdd 0
Vdd_pfd vdd_pfd vdd 0
Vdd_cp vdd_cp vdd 0
Vdd_vco vdd_vco vdd 0
Vdd_vcobuf vdd_vcobuf vdd 0
Vdd_pre vdd_pre vdd 0
Vdd_cnt vdd_cnt vdd 0
Vdd_ref vdd_ref vdd 0
Vdd_qdiv vdd_qdiv vdd 0
Vdd_lane vdd_lane vdd 0
Vdd_mon vdd_mon vdd 0
Vdd_servo vdd_servo vdd 0

* STATIC CONTROLS
* Mission mode: M = 8, A = 0, monitor off, HOLD low.
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Ven_bias en_bias 0 {vdd}
Ven_vco en_vco 0 {vdd}
Ven_cp en_cp 0 {vdd*pump}
Vhold hold 0 0
Vrstn rstn 0 pwl(0 0 {treset} 0 {treset+30p} {vdd})
Vm3 m3 0 {vdd}
Vlow low 0 0

* REFERENCE THROUGH 50 OHM
Rref refsource ref 50

* THE IP
xpll ref b0 b1 b2 b3 en_bias en_vco en_cp hold rstn low low low m3 low low low low low
+ li0 lib0 lq0 lqb0 li1 lib1 lq1 lqb1 li2 lib2 lq2 lqb2 li3 lib3 lq3 lqb3
+ testp testn fb8 clk62 vctrl
+ vdd_bias vdd_pfd vdd_cp vdd_vco vdd_vcobuf vdd_pre vdd_cnt vdd_ref vdd_qdiv vdd_lane vdd_mon vdd_servo 0 pll

* OPERATING POINT
* Newton alone drives the AC-coupled varactor gates far out at ff, where the varactor model overflows.
* The tank, the varactor gates and the bank plates are seeded at their levels in the running oscillator.
* The taps are the fractions of VDD that the resistor string in the vco sets.
.param tap_high={vdd*142.5/150} tap_middle={vdd*105/150} tap_low={vdd*64.5/150}
.nodeset v(xpll.outp)={cm} v(xpll.outn)={cm}
.nodeset v(xpll.xvco.bias_high)={tap_high} v(xpll.xvco.bias_middle)={tap_middle} v(xpll.xvco.bias_low)={tap_low}
.nodeset v(xpll.xvco.gate1_p)={tap_low} v(xpll.xvco.gate1_n)={tap_low}
.nodeset v(xpll.xvco.gate2_p)={tap_middle} v(xpll.xvco.gate2_n)={tap_middle}
.nodeset v(xpll.xvco.gate3_p)={tap_high} v(xpll.xvco.gate3_n)={tap_high}
.nodeset v(xpll.xvco.plate_bias0)={tap_low*(1-bit0)} v(xpll.xvco.plate0_p)={tap_low*(1-bit0)} v(xpll.xvco.plate0_n)={tap_low*(1-bit0)}
.nodeset v(xpll.xvco.plate_bias1)={tap_low*(1-bit1)} v(xpll.xvco.plate1_p)={tap_low*(1-bit1)} v(xpll.xvco.plate1_n)={tap_low*(1-bit1)}
.nodeset v(xpll.xvco.plate_bias2)={tap_low*(1-bit2)} v(xpll.xvco.plate2_p)={tap_low*(1-bit2)} v(xpll.xvco.plate2_n)={tap_low*(1-bit2)}
.nodeset v(xpll.xvco.plate_bias3)={tap_low*(1-bit3)} v(xpll.xvco.plate3_p)={tap_low*(1-bit3)} v(xpll.xvco.plate3_n)={tap_low*(1-bit3)}

* START IN THE RUNNING STATE
* The tank starts at a zero crossing of its running swing, with the coil carrying its peak current.
* Held apart by .ic, the two sides drive that current through the coil's 4.67 ohm in the operating point.
.param coil_current={swing/(2*3.14159265*4e9*2e-9)}
.ic v(xpll.outp)={cm+coil_current*4.67/2} v(xpll.outn)={cm-coil_current*4.67/2}
* OUTP falls through that crossing, so vcobuf starts as after half a period of OUTP high, with CKP
* high and CKN low. Left at its operating point, vcobuf rests with both clocks high, which pulls both
* sides of each qdiv latch low alike, and the symmetric latches may never part.
.ic v(xpll.xvcobuf.second_p)={vdd} v(xpll.xvcobuf.third_p)=0 v(xpll.xvcobuf.second_n)=0 v(xpll.xvcobuf.third_n)={vdd}
.ic v(xpll.xclkgen.xqdiv.master_p)={vdd} v(xpll.xclkgen.xqdiv.master_n)=0 v(xpll.xclkgen.xqdiv.slave_p)={vdd} v(xpll.xclkgen.xqdiv.slave_n)=0
.ic v(xpll.xpfd.up_set_n)={vdd} v(xpll.xpfd.dn_set_n)={vdd} v(xpll.xpfd.up_armed)={vdd} v(xpll.xpfd.dn_armed)={vdd}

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

* LOGIC AND TEST LOADS
cfb8 fb8 0 10f
cclk62 clk62 0 10f
ctestp testp 0 1p
ctestn testn 0 1p

* QUADRATURE SERVO
* It starts at mid-scale, the level that it holds while EN is low, and the start bench shows its settling
* from there. CKPRE is tapped ahead of the correction, so the loop's figures do not depend on it.
.ic v(xpll.corp)={vdd/2} v(xpll.corn)={vdd/2}
