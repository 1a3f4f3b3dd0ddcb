* sokclk stage noise bench: one stage of an edge path, its inputs held at their final levels and its output at VDD/2
.include header.spice
.include cells.spice
.include clkgen.spice
.include run.spice

* PROBE
* The coil holds the stage output at VDD/2 at DC and takes the stage's current, and it adds no noise.
* Iprobe is the noise input, so the input noise is the current into the output node, and the output
* over the input is the node's impedance. run.spice joins one stage output at a time to probe.
Vmiddle middle 0 {vdd/2}
Lhold middle probe 1e3
Iprobe 0 probe dc 0 ac 1

* The groups below hold each block with the loads it has in the loop. Clock and state nodes that are
* off the edge path are held by run.spice at levels where no loop can oscillate, so that every group
* has an operating point.

* VCOBUF WITH THE PRESCALER AND QDIV AS LOADS
.subckt noise_vcobuf
Vdd vdd 0 {vdd}
Vmc mc 0 0
Vtankp tankp 0 {offset}
Vtankn tankn 0 {offset}
Rtankp tankp inp 250
Rtankn tankn inn 250
xvcobuf inp inn corp corn ckp ckn ckpre vdd 0 vcobuf
Vcorp corp 0 {vdd/2}
Vcorn corn 0 {vdd/2}
xprescaler ckpre mc pre vdd 0 prescaler
xqdiv ckp ckn i ib q qb vdd 0 qdiv
cload_i i 0 75f $ four lanes, the monitor and wire, as in the divider bench
cload_ib ib 0 75f
cload_q q 0 75f
cload_qb qb 0 75f
cwire_ckp ckp 0 5f
cwire_ckn ckn 0 5f
cwire_ckpre ckpre 0 3f
cwire_pre pre 0 2f
cload_pre pre 0 5f $ counters clock input, as in the tuning runs
.ends noise_vcobuf

* COUNTERS WITH THE PFD AS LOAD
.subckt noise_counters
Vdd vdd 0 {vdd}
Vlow low 0 0
Vrstn rstn 0 {vdd}
Vpresource presource 0 0
Rpre presource pre 50
Vrefsource refsource 0 0
Rref refsource ref 50
xcounters pre mc fb fb8 low vdd low low low low low rstn vdd 0 counters
xpfd ref fb up upb dn dnb vdd 0 pfd
cwire_pre pre 0 2f
cwire_mc mc 0 2f
cwire_fb fb 0 8f
cwire_ref ref 0 6f
cload_fb8 fb8 0 10f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
.ends noise_counters

* PFD WITH THE PUMP AS LOAD
.subckt noise_pfd
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0
Vrefsource refsource 0 0
Rref refsource ref 50
Vfbsource fbsource 0 0
Rfb fbsource fb 50
xbias vdd 0 en ibcp ibvco bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibcp en low vcp vdd 0 cp
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ oscillator tail mirror as the IBVCO load
Vvcp vcp 0 {vdd/2}
cwire_ref ref 0 6f
cwire_fb fb 0 8f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
.ends noise_pfd

* CLOCK PATH WITH THE LANE LOADS, MONITOR POWERED DOWN
.subckt noise_clock
Vdd vdd 0 {vdd}
Vlow low 0 0
Vckpsource ckpsource 0 {vdd}
Rckp ckpsource ckp 50
Vcknsource cknsource 0 0
Rckn cknsource ckn 50
xclkgen ckp ckn low corp corn li0 lib0 lq0 lqb0 li1 lib1 lq1 lqb1 li2 lib2 lq2 lqb2 li3 lib3 lq3 lqb3
+ low low testp testn vdd vdd vdd vdd 0 clkgen
cwire_ckp ckp 0 5f
cwire_ckn ckn 0 5f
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
.ends noise_clock

.options sparse
.end
