* CELLS
.subckt counters_flop D CK Q QB VDD VSS
* front stage, transparent while CK is low
XMP1 stack D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice the nmos
XMP2 front CK stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, twice the nmos
XMN1 front D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, front settles within the low phase
* precharged middle stage
XMP3 middle CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 $ precharge has the whole low phase
XMN2 middle front foot VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stacked evaluate, 1.5x minimum
XMN3 foot CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stacked evaluate, 1.5x minimum
* output stage
XMP4 QB middle VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives the output inverter and two gates
XMN4 QB CK tail VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stacked pull-down, 1.5x minimum
XMN5 tail middle VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stacked pull-down, 1.5x minimum
* static output, QB floats while CK is low and is read only by gates
XMP5 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x nmos for equal edges
XMN6 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
.ends counters_flop

.subckt counters_inv A Y VDD VSS
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x nmos for equal edges
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
.ends counters_inv

.subckt counters_nand2 A B Y VDD VSS
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as the inverter
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as the inverter
XMN1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ two in series, 1.5x the inverter nmos
XMN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ two in series, 1.5x the inverter nmos
.ends counters_nand2

.subckt counters_nand3 A B C Y VDD VSS
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as the inverter
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as the inverter
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as the inverter
XMN1 Y A upper VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three in series, 2x the inverter nmos
XMN2 upper B lower VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three in series, 2x the inverter nmos
XMN3 lower C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ three in series, 2x the inverter nmos
.ends counters_nand3

.subckt counters_nor2 A B Y VDD VSS
XMP1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ two in series, 1.5x the inverter pmos
XMP2 Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ two in series, 1.5x the inverter pmos
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
.ends counters_nor2

* Y is low when A1 and A2 or B1 and B2 are high
.subckt counters_aoi22 A1 A2 B1 B2 Y VDD VSS
XMP1 mid A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ two in series, 1.5x the inverter pmos
XMP2 mid A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ two in series, 1.5x the inverter pmos
XMP3 Y B1 mid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ two in series, 1.5x the inverter pmos
XMP4 Y B2 mid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ two in series, 1.5x the inverter pmos
XMN1 Y A1 left VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ two in series, 1.5x the inverter nmos
XMN2 left A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ two in series, 1.5x the inverter nmos
XMN3 Y B1 right VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ two in series, 1.5x the inverter nmos
XMN4 right B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ two in series, 1.5x the inverter nmos
.ends counters_aoi22

.subckt counters CK MC FB FB8 M0 M1 M2 M3 A0 A1 A2 RSTN VDD VSS
* CLOCK BUFFER
XMPK1 clock_bar CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x unit, keeps the prescaler output load small
XMNK1 clock_bar CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ 1.5x unit
XMPK2 clock clock_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1 $ 5x unit, drives the clock pins of twelve flops
XMNK2 clock clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ 5x unit
* The feedback flop has a clock branch of its own. The load on the shared branch changes with the count
* and moved its edge by about 3 ps from one FB period to the next.
XMPK3 clock_feedback clock_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x unit, one flop
XMNK3 clock_feedback clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ 1.5x unit

* RESET
* The count logic sees RSTN only through this flop, so that every bit leaves reset on the same edge.
* The output gates take RSTN directly and hold MC, FB and FB8 low even with CK stopped.
Xsync RSTN clock reset_sync reset_sync_bar VDD VSS counters_flop

* TERMINAL COUNT AND LOAD
* State 0 ends the count as well as state 1, so a program counter upset into 0 reloads at once instead of wrapping to 15.
Xterm program_bar1 program_bar2 program_bar3 terminal_bar VDD VSS counters_nand3
Xload terminal_bar reset_sync load VDD VSS counters_nand2
Xloadbar load load_bar VDD VSS counters_inv

* PROGRAM COUNTER
Xzero01bar program_bar0 program_bar1 zero01_bar VDD VSS counters_nand2
Xzero01 zero01_bar zero01 VDD VSS counters_inv
Xzero012bar program_bar0 program_bar1 program_bar2 zero012_bar VDD VSS counters_nand3
Xzero012 zero012_bar zero012 VDD VSS counters_inv
Xdown1 program1 program_bar0 program_bar1 program0 down1 VDD VSS counters_aoi22
Xdown2 program2 zero01 program_bar2 zero01_bar down2 VDD VSS counters_aoi22
Xdown3 program3 zero012 program_bar3 zero012_bar down3 VDD VSS counters_aoi22

Xpick0a load M0 pick0a VDD VSS counters_nand2
Xpick0b load_bar program_bar0 pick0b VDD VSS counters_nand2
Xpick0 pick0a pick0b program_next0 VDD VSS counters_nand2
Xpick1a load M1 pick1a VDD VSS counters_nand2
Xpick1b load_bar down1 pick1b VDD VSS counters_nand2
Xpick1 pick1a pick1b program_next1 VDD VSS counters_nand2
Xpick2a load M2 pick2a VDD VSS counters_nand2
Xpick2b load_bar down2 pick2b VDD VSS counters_nand2
Xpick2 pick2a pick2b program_next2 VDD VSS counters_nand2
Xpick3a load M3 pick3a VDD VSS counters_nand2
Xpick3b load_bar down3 pick3b VDD VSS counters_nand2
Xpick3 pick3a pick3b program_next3 VDD VSS counters_nand2

Xprogram0 program_next0 clock program0 program_bar0 VDD VSS counters_flop
Xprogram1 program_next1 clock program1 program_bar1 VDD VSS counters_flop
Xprogram2 program_next2 clock program2 program_bar2 VDD VSS counters_flop
Xprogram3 program_next3 clock program3 program_bar3 VDD VSS counters_flop

* SWALLOW COUNTER
* Counts down from A and stops at zero.
Xhigh12 swallow1 swallow2 none12 VDD VSS counters_nor2
Xstep0 swallow0 none12 step0 VDD VSS counters_nor2
Xonly2 swallow1 swallow_bar2 only2 VDD VSS counters_nor2
Xkeep1 swallow0 swallow1 keep1 VDD VSS counters_nand2
Xborrow1 swallow_bar0 only2 borrow1 VDD VSS counters_nand2
Xstep1 keep1 borrow1 step1 VDD VSS counters_nand2
Xlow01 swallow0 swallow1 none01 VDD VSS counters_nor2
Xstep2 swallow_bar2 none01 step2 VDD VSS counters_nor2

Xtake0a load A0 take0a VDD VSS counters_nand2
Xtake0b load_bar step0 take0b VDD VSS counters_nand2
Xtake0 take0a take0b swallow_next0 VDD VSS counters_nand2
Xtake1a load A1 take1a VDD VSS counters_nand2
Xtake1b load_bar step1 take1b VDD VSS counters_nand2
Xtake1 take1a take1b swallow_next1 VDD VSS counters_nand2
Xtake2a load A2 take2a VDD VSS counters_nand2
Xtake2b load_bar step2 take2b VDD VSS counters_nand2
Xtake2 take2a take2b swallow_next2 VDD VSS counters_nand2

Xswallow0 swallow_next0 clock swallow0 swallow_bar0 VDD VSS counters_flop
Xswallow1 swallow_next1 clock swallow1 swallow_bar1 VDD VSS counters_flop
Xswallow2 swallow_next2 clock swallow2 swallow_bar2 VDD VSS counters_flop

* MODULUS CONTROL
Xbusy swallow_bar0 swallow_bar1 swallow_bar2 busy VDD VSS counters_nand3
Xmcgate busy RSTN mc_bar VDD VSS counters_nand2
Xmc mc_bar MC VDD VSS counters_inv

* FEEDBACK FLOP
* FB comes from a flop and gates of its own. Any other load on this path changes with the count
* and moved the FB edge by up to 10 ps from one FB period to the next.
Xfbnext terminal_bar reset_sync_bar feedback_next VDD VSS counters_nor2
Xfbflop feedback_next clock_feedback feedback feedback_bar VDD VSS counters_flop
XMPD feedback_drive feedback_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x unit, one gate pair as load
XMND feedback_drive feedback_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ 1.5x unit
XMPG1 feedback_gated_bar feedback_drive VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ this edge makes the FB fall, which is not timed
XMPG2 feedback_gated_bar RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ as the other pmos
XMNG1 feedback_gated_bar feedback_drive gate_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ stack of two, drives the 10 um FB driver
XMNG2 gate_stack RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ stack of two, as the upper device
XMPF FB feedback_gated_bar VDD VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.192 as=2.192 pd=15.7 ps=15.7 nf=1 $ 9x unit, FB rises in about 60 ps into 20 fF at ss
XMNF FB feedback_gated_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 $ 6x unit, the falling edge is not timed

* FB8 COUNTER
* A copy of the feedback flop counts FB periods, so FB8 toggles one CK period after every fourth FB rise.
Xcopy feedback_next clock copy copy_bar VDD VSS counters_flop
Xcarry1bar copy cycle0 carry1_bar VDD VSS counters_nand2
Xcarry1 carry1_bar carry1 VDD VSS counters_inv
Xcarry2bar copy cycle0 cycle1 carry2_bar VDD VSS counters_nand3
Xcarry2 carry2_bar carry2 VDD VSS counters_inv
Xsame0 cycle0 copy_bar cycle_bar0 copy same0 VDD VSS counters_aoi22
Xsame1 cycle1 carry1_bar cycle_bar1 carry1 same1 VDD VSS counters_aoi22
Xsame2 cycle2 carry2_bar cycle_bar2 carry2 same2 VDD VSS counters_aoi22
Xcyclenext0 same0 reset_sync_bar cycle_next0 VDD VSS counters_nor2
Xcyclenext1 same1 reset_sync_bar cycle_next1 VDD VSS counters_nor2
Xcyclenext2 same2 reset_sync_bar cycle_next2 VDD VSS counters_nor2
Xcycle0 cycle_next0 clock cycle0 cycle_bar0 VDD VSS counters_flop
Xcycle1 cycle_next1 clock cycle1 cycle_bar1 VDD VSS counters_flop
Xcycle2 cycle_next2 clock cycle2 cycle_bar2 VDD VSS counters_flop
Xfb8gate cycle2 RSTN fb8_gated_bar VDD VSS counters_nand2
Xfb8 fb8_gated_bar FB8 VDD VSS counters_inv
.ends counters
