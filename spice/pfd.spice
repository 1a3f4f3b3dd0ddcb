.subckt pfd_half clock reset armed set_n out outb vdd vss drive=1 pu=1 pn=1
* ARMING LATCH
XMP1 arm_stack clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair recharges armed well inside the low clock phase
XMP2 armed reset arm_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MP1
XMN1 armed reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um pulls armed down as soon as the slow reset edge passes threshold
XMP3 armed armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, far weaker than MN1
XMN2 armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 um long, so the series pair still wins at ss, 1.71 V and -40 C
XMP4 armed_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper sense, settles inside the reset pulse
XMN3 armed_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper sense, settles inside the reset pulse

* CAPTURE
XMP5 set_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um against the clocked stack, part of the reset loop delay
XMN4 set_n clock capture_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um so set_n has settled when the reset arrives
XMN5 capture_stack armed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as MN4
XMP6 set_n set_keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weaker than the clocked stack
XMN6 set_n set_keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weaker than MP5
XMP7 set_keep set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper sense, settles inside the reset pulse
XMN7 set_keep set_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper sense, settles inside the reset pulse

* BUFFER
XMP8 state set_n vdd vdd sky130_fd_pr__pfet_01v8 w={2*drive} l=0.15 ad={0.58*drive} as={0.58*drive} pd={4*drive+0.58} ps={4*drive+0.58} $ twice minimum, the output path settles before a reset can start
XMN8 state set_n vss vss sky130_fd_pr__nfet_01v8 w={1*drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*drive+0.58} ps={2*drive+0.58} $ twice minimum, the output path settles before a reset can start
XMP9 state_n state vdd vdd sky130_fd_pr__pfet_01v8 w={4*drive} l=0.15 ad={1.16*drive} as={1.16*drive} pd={8*drive+0.58} ps={8*drive+0.58} $ drives both branches of the split
XMN9 state_n state vss vss sky130_fd_pr__nfet_01v8 w={2*drive} l=0.15 ad={0.58*drive} as={0.58*drive} pd={4*drive+0.58} ps={4*drive+0.58} $ drives both branches of the split

* COMPLEMENT SPLIT
XMN10 state_n vdd to_out vss sky130_fd_pr__nfet_01v8 w={0.84*drive} l=0.15 ad={0.2436*drive} as={0.2436*drive} pd={1.68*drive+0.58} ps={1.68*drive+0.58} $ 0.84 um puts the out rise on the outb fall
XMP10 state_n vss to_out vdd sky130_fd_pr__pfet_01v8 w={0.9*drive} l=0.15 ad={0.261*drive} as={0.261*drive} pd={1.8*drive+0.58} ps={1.8*drive+0.58} $ 0.9 um puts the out fall on the outb rise
XMP11 to_outb state_n vdd vdd sky130_fd_pr__pfet_01v8 w={2*drive} l=0.15 ad={0.58*drive} as={0.58*drive} pd={4*drive+0.58} ps={4*drive+0.58} $ inverting branch, about the pass gate delay
XMN11 to_outb state_n vss vss sky130_fd_pr__nfet_01v8 w={1*drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*drive+0.58} ps={2*drive+0.58} $ inverting branch, about the pass gate delay

* OUTPUT DRIVERS
* Each output pair crosses toward the level at which both of its pump switches conduct, which keeps
* the pump's common node from floating at the changeover. The up half drives pmos switches and
* falls fast (pn), the down half drives nmos switches and rises fast (pu).
XMP12 out to_out vdd vdd sky130_fd_pr__pfet_01v8 w={2.2*drive*pu} l=0.15 ad={0.638*drive*pu} as={0.638*drive*pu} pd={4.4*drive*pu+0.58} ps={4.4*drive*pu+0.58} $ 2.2 um unit, scaled with the load and the crossing
XMN12 out to_out vss vss sky130_fd_pr__nfet_01v8 w={2*drive*pn} l=0.15 ad={0.58*drive*pn} as={0.58*drive*pn} pd={4*drive*pn+0.58} ps={4*drive*pn+0.58} $ 2 um unit, 10 fF switch gate in about 20 ps
XMP13 outb to_outb vdd vdd sky130_fd_pr__pfet_01v8 w={4*drive*pu} l=0.15 ad={1.16*drive*pu} as={1.16*drive*pu} pd={8*drive*pu+0.58} ps={8*drive*pu+0.58} $ 4 um unit, 10 fF switch gate in about 20 ps
XMN13 outb to_outb vss vss sky130_fd_pr__nfet_01v8 w={2*drive*pn} l=0.15 ad={0.58*drive*pn} as={0.58*drive*pn} pd={4*drive*pn+0.58} ps={4*drive*pn+0.58} $ 2 um unit, 10 fF switch gate in about 20 ps
.ends pfd_half

.subckt pfd REF FB UP UPB DN DNB VDD VSS
* FLIP-FLOPS
* The up switches and their gates are four times the down ones, so the up half drives four times
* harder from its buffer on. Its larger buffer gate on up_set_n is partly matched on dn_set_n.
* The down half's sizes were trimmed for pump charge balance at tt and for the least UP against DN
* skew over the three corners.
Xup REF reset up_armed up_set_n UP UPB VDD VSS pfd_half drive=4 pu=0.5 pn=2
Xdn FB reset dn_armed dn_set_n DN DNB VDD VSS pfd_half drive=1.1 pu=1.8 pn=0.55
XMLP VDD dn_set_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the extra buffer gate of the up half
XMLN VSS dn_set_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMLP

* RESET GATE AND DELAY
* The bleeders fight the pull-up stacks until armed falls, and this sets the reset delay.
* Their share of the current is largest at the fast corner, which holds the UP and DN overlap near 200 ps at every corner.
XMP1 reset up_set_n gate_stack_a VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 2.25 um against the bleeders gives 192 ps overlap at tt
XMP2 gate_stack_a dn_set_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ same as MP1
XMP3 reset dn_set_n gate_stack_b VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ mirrored stack loads both set nodes alike
XMP4 gate_stack_b up_set_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ same as MP3
XMN1 reset up_set_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ release only, not timing critical
XMN2 reset dn_set_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ release only, not timing critical
XMN3 reset up_armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleeder, length trimmed for the overlap at ss and ff
XMN4 reset dn_armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as MN3
.ends pfd
