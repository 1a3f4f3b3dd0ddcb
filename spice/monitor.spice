.subckt monitor I IB Q QB MSEL0 MSEL1 TESTP TESTN VDD VSS

* MODE DECODE
XDEC1 msel0_b MSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC2 msel0_b MSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos for a centred threshold
XDEC3 msel1_b MSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC4 msel1_b MSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos for a centred threshold

* quadrature, MSEL = 01
XDEC5 quad_off MSEL0 quad_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC6 quad_stack msel1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC7 quad_off MSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC8 quad_off msel1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC9 quad_on quad_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC10 quad_on quad_off VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos for a centred threshold

* duty of I, MSEL = 10
XDEC11 duty_i_off MSEL1 duty_i_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC12 duty_i_stack msel0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC13 duty_i_off MSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC14 duty_i_off msel0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC15 duty_i_on duty_i_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC16 duty_i_on duty_i_off VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos for a centred threshold

* duty of Q, MSEL = 11
XDEC17 duty_q_off MSEL1 duty_q_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC18 duty_q_stack MSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC19 duty_q_off MSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC20 duty_q_off MSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC21 duty_q_on duty_q_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC22 duty_q_on duty_q_off VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos for a centred threshold

* reference, both duty modes
XDEC23 reference_on msel1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC24 reference_on msel1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos for a centred threshold

* powered down, MSEL = 00
XDEC25 monitor_off MSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC26 monitor_off MSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC27 monitor_off MSEL0 off_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC28 off_stack MSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as the inverters
XDEC29 monitor_on monitor_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static select, minimum width
XDEC30 monitor_on monitor_off VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos for a centred threshold

* PHASE BUFFERS
* The phase drivers give 20 to 80 % edges of 70 to 100 ps, and the products below are
* only 114 to 136 ps wide, so gates driven straight from the phases never reach a rail
* and the reading grows faster than the skew. Each phase is squared by a NAND gated by
* monitor_on and an inverter, which also keep everything behind them still in mission
* mode. The NAND threshold sets the duty reading, so its pmos is sized for it.
XBUF1 i_b I i_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ stacked, as strong as the pmos
XBUF2 i_stack monitor_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as the phase nmos
XBUF3 i_b I VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98 nf=1 $ threshold near VDD/2, centres the duty error between ss and ff
XBUF4 i_b monitor_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ holds the output high when off
XBUF5 sharp_i i_b VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ NAND inputs and duty gates, about 30 fF
XBUF6 sharp_i i_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 2.2x the nmos, as the phase drivers
XBUF7 ib_b IB ib_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as on I
XBUF8 ib_stack monitor_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as on I
XBUF9 ib_b IB VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98 nf=1 $ same as on I
XBUF10 ib_b monitor_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as on I
XBUF11 sharp_ib ib_b VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ same as on I
XBUF12 sharp_ib ib_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ same as on I
XBUF13 q_b Q q_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as on I
XBUF14 q_stack monitor_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as on I
XBUF15 q_b Q VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98 nf=1 $ same as on I
XBUF16 q_b monitor_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as on I
XBUF17 sharp_q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ same as on I
XBUF18 sharp_q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ same as on I
XBUF19 qb_b QB qb_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as on I
XBUF20 qb_stack monitor_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as on I
XBUF21 qb_b QB VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98 nf=1 $ same as on I
XBUF22 qb_b monitor_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as on I
XBUF23 sharp_qb qb_b VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ same as on I
XBUF24 sharp_qb qb_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ same as on I

* PHASE PRODUCTS
* XOR(I,Q) = I.QB + IB.Q and XOR(QB,I) = QB.IB + Q.I are taken as four NANDs, each
* low for a quarter period and driving its own resistor. A NAND output has three
* quarters of a period to recover, where an XOR output has to settle within each
* 125 ps pulse, and the phases are not tied together through pass gates. In every
* NAND the leading phase is on pin A (the top of the stack) and the lagging one on
* pin B, so each pulse starts on pin A and ends on pin B and the pin delays cancel
* in TESTP - TESTN. The NANDs are tri-state, so they leave their resistors in the
* duty modes.
XNA1 product_q_i sharp_q product_q_i_top VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ stack of three, pull-down near the pull-up strength
XNA2 product_q_i_top sharp_i product_q_i_bottom VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as pin A
XNA3 product_q_i_bottom quad_on VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as pin A
XNA4 product_q_i sharp_q product_q_i_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ settles a resistor end within about 30 ps
XNA5 product_q_i sharp_i product_q_i_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as pin A
XNA6 product_q_i_header quad_off VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 2x pin A, in series with one of them
XNA7 product_qb_ib sharp_qb product_qb_ib_top VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA8 product_qb_ib_top sharp_ib product_qb_ib_bottom VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA9 product_qb_ib_bottom quad_on VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA10 product_qb_ib sharp_qb product_qb_ib_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as NAND(Q,I)
XNA11 product_qb_ib sharp_ib product_qb_ib_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as NAND(Q,I)
XNA12 product_qb_ib_header quad_off VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ same as NAND(Q,I)
XNA13 product_i_qb sharp_i product_i_qb_top VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA14 product_i_qb_top sharp_qb product_i_qb_bottom VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA15 product_i_qb_bottom quad_on VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA16 product_i_qb sharp_i product_i_qb_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as NAND(Q,I)
XNA17 product_i_qb sharp_qb product_i_qb_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as NAND(Q,I)
XNA18 product_i_qb_header quad_off VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ same as NAND(Q,I)
XNA19 product_ib_q sharp_ib product_ib_q_top VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA20 product_ib_q_top sharp_q product_ib_q_bottom VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA21 product_ib_q_bottom quad_on VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as NAND(Q,I)
XNA22 product_ib_q sharp_ib product_ib_q_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as NAND(Q,I)
XNA23 product_ib_q sharp_q product_ib_q_header VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as NAND(Q,I)
XNA24 product_ib_q_header quad_off VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ same as NAND(Q,I)

* DUTY STAGES
* Two tri-state inverter units in parallel on each of I and Q, on the buffered
* phases. Each stage turns its phase over, so the duty paths feed TESTN and the
* reference TESTP. The buffered IB and QB carry equal dummy gates.
XDS1 i_switched sharp_i i_duty_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit, its stack matches a reference half
XDS2 i_duty_n1 duty_i_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the input nmos
XDS3 i_switched sharp_i i_duty_p1 VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ 2.2x the nmos
XDS4 i_duty_p1 duty_i_off VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ same as the input pmos
XDS5 i_switched sharp_i i_duty_n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit
XDS6 i_duty_n2 duty_i_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit
XDS7 i_switched sharp_i i_duty_p2 VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit
XDS8 i_duty_p2 duty_i_off VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit
XDS9 q_switched sharp_q q_duty_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit
XDS10 q_duty_n1 duty_q_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit
XDS11 q_switched sharp_q q_duty_p1 VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit
XDS12 q_duty_p1 duty_q_off VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit
XDS13 q_switched sharp_q q_duty_n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit
XDS14 q_duty_n2 duty_q_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit
XDS15 q_switched sharp_q q_duty_p2 VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit
XDS16 q_duty_p2 duty_q_off VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit

* dummies on the buffered IB and QB
XDS17 ib_dummy_n1 sharp_ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ gate load equal to a duty unit
XDS18 ib_dummy_p1 sharp_ib VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ gate load equal to a duty unit
XDS19 ib_dummy_n2 sharp_ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ gate load equal to a duty unit
XDS20 ib_dummy_p2 sharp_ib VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ gate load equal to a duty unit
XDS21 qb_dummy_n1 sharp_qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ gate load equal to a duty unit
XDS22 qb_dummy_p1 sharp_qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ gate load equal to a duty unit
XDS23 qb_dummy_n2 sharp_qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ gate load equal to a duty unit
XDS24 qb_dummy_p2 sharp_qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ gate load equal to a duty unit

* REFERENCE
* Each half is one duty unit with its input at a rail and two resistor units. It
* carries half the current of a duty path through one of its two units, so the
* stack works at the same current density and the source resistance equals
* that of a duty path.
XREF1 reference_high VSS reference_high_p VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit, input held low
XREF2 reference_high_p msel1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 $ duty unit
XREF3 reference_low VDD reference_low_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit, input held high
XREF4 reference_low_n reference_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ duty unit

* AVERAGING
* Two units from each NAND, so each pin sees one unit from the phase products as
* from a duty path.
XR1 i_switched TESTN VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 k unit, 23 ns with the capacitor and the pad
XR2 q_switched TESTN VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR9 product_q_i product_q_i_resistor VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR10 product_q_i_resistor TESTP VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR11 product_qb_ib product_qb_ib_resistor VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR12 product_qb_ib_resistor TESTP VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR13 product_i_qb product_i_qb_resistor VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR14 product_i_qb_resistor TESTN VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR15 product_ib_q product_ib_q_resistor VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR16 product_ib_q_resistor TESTN VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR5 reference_high reference_upper VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR6 reference_upper TESTP VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR7 TESTP reference_lower VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR8 reference_lower reference_low VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XCP TESTP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=12.5 $ 0.5 pF, ripple of a few mV with the pad
XCN TESTN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=12.5 $ same as TESTP

* HOLD WHEN OFF
XHOLD1 TESTP monitor_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long and weak, a tester can drive the pin
XHOLD2 TESTN monitor_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long and weak, a tester can drive the pin

.ends monitor
