* sokclk edge noise bench: vcobuf on the tank swing, the divider chain into the pfd and pump, the clock path to the lanes
.include header.spice
.include cells.spice
.include clkgen.spice
.include run.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0
Vm1 m1 0 {vdd}
Vrstnsource rstnsource 0 pwl(0 0 {treset} 0 {treset+30p} {vdd})
Rrstn rstnsource rstn 50

* TANK SWING
* Each side comes through the tank's own parallel resistance at 4 GHz, as in the divider bench.
Vtankp tankp 0 sin({offset} {amplitude} {freq} 0 0 0)
Vtankn tankn 0 sin({offset} {amplitude} {freq} 0 0 180)
Rtankp tankp inp 250
Rtankn tankn inn 250

* REF THROUGH 50 OHM
Vrefsource refsource 0 pulse(0 {vdd} {tref} 30p 30p {4n-30p} 8n)
Rref refsource ref 50

* DIVIDER CHAIN INTO THE PFD AND PUMP
* M = 2 and A = 0 bring the first FB edge within 3 ns of the reset. The edge comes through the
* feedback flop's own clock branch and gates, which are the same for every M.
xvcobuf inp inn corp corn ckp ckn ckpre vdd 0 vcobuf
xprescaler ckpre mc pre vdd 0 prescaler
xcounters pre mc fb fb8 low m1 low low low low low rstn vdd 0 counters
xbias vdd 0 en ibcp ibvco bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibcp en low vcp vdd 0 cp
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ oscillator tail mirror as the IBVCO load
Vvcp vcp 0 {vdd/2}

* CLOCK PATH, MONITOR POWERED DOWN
xclkgen ckp ckn low corp corn li0 lib0 lq0 lqb0 li1 lib1 lq1 lqb1 li2 lib2 lq2 lqb2 li3 lib3 lq3 lqb3
+ low low testp testn vdd vdd vdd vdd 0 clkgen

* ESTIMATED WIRING, AS IN THE PLL LEVEL
cwire_ref ref 0 6f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_ckp ckp 0 5f
cwire_ckn ckn 0 5f
cwire_ckpre ckpre 0 3f
cwire_pre pre 0 2f
cwire_mc mc 0 2f
cwire_fb fb 0 8f
cload_fb8 fb8 0 10f

* LANE LOADS
cload_li0 li0 0 200f
cload_lib0 lib0 0 200f
cload_lq0 lq0 0 200f
cload_lqb0 lqb0 0 200f
cload_li1 li1 0 200f
cload_lib1 lib1 0 200f
cload_lq1 lq1 0 200f
cload_lqb1 lqb1 0 200f
cload_li2 li2 0 200f
cload_lib2 lib2 0 200f
cload_lq2 lq2 0 200f
cload_lqb2 lqb2 0 200f
cload_li3 li3 0 200f
cload_lib3 lib3 0 200f
cload_lq3 lq3 0 200f
cload_lqb3 lqb3 0 200f

* STARTING STATE
.ic v(xclkgen.xqdiv.master_p)={vdd} v(xclkgen.xqdiv.master_n)=0 v(xclkgen.xqdiv.slave_p)={vdd} v(xclkgen.xqdiv.slave_n)=0
.ic v(xpfd.up_set_n)={vdd} v(xpfd.dn_set_n)={vdd} v(xpfd.up_armed)={vdd} v(xpfd.dn_armed)={vdd}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(xvcobuf.pre_first) v(xvcobuf.pre_second) v(xvcobuf.pre_third) v(xvcobuf.first_n) v(xvcobuf.second_n) v(xvcobuf.third_n) v(ckn) v(ckpre) v(xclkgen.xqdiv.master_p)
+ v(xclkgen.xqdiv.xdriver_i_mid) v(xclkgen.phase_i) v(xclkgen.xlane0.xchain_i_middle) v(li0)
+ v(xprescaler.state_two_bar) v(xprescaler.state_two) v(xprescaler.out_bar) v(pre) v(xcounters.clock_bar)
+ v(xcounters.clock_feedback) v(xcounters.feedback_bar) v(xcounters.feedback_drive)
+ v(xcounters.feedback_gated_bar) v(fb) v(xpfd.dn_set_n) v(xpfd.xdn.state) v(xpfd.xdn.state_n)
+ v(xpfd.xdn.to_out) v(dn) v(ref) v(xpfd.up_set_n) v(xpfd.xup.state) v(xpfd.xup.state_n) v(xpfd.xup.to_outb)
+ v(upb)
run
wrdata wave.txt v(xvcobuf.pre_first) v(xvcobuf.pre_second) v(xvcobuf.pre_third) v(xvcobuf.first_n) v(xvcobuf.second_n) v(xvcobuf.third_n) v(ckn) v(ckpre) v(xclkgen.xqdiv.master_p)
+ v(xclkgen.xqdiv.xdriver_i_mid) v(xclkgen.phase_i) v(xclkgen.xlane0.xchain_i_middle) v(li0)
+ v(xprescaler.state_two_bar) v(xprescaler.state_two) v(xprescaler.out_bar) v(pre) v(xcounters.clock_bar)
+ v(xcounters.clock_feedback) v(xcounters.feedback_bar) v(xcounters.feedback_drive)
+ v(xcounters.feedback_gated_bar) v(fb) v(xpfd.dn_set_n) v(xpfd.xdn.state) v(xpfd.xdn.state_n)
+ v(xpfd.xdn.to_out) v(dn) v(ref) v(xpfd.up_set_n) v(xpfd.xup.state) v(xpfd.xup.state_n) v(xpfd.xup.to_outb)
+ v(upb)
.endc
.end
