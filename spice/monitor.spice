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

* PHASE ENABLE
* The switches sit ahead of the XORs, so in mission mode nothing behind them
* toggles and each phase sees only switch diffusion and the XOR gates.
XEN1 I quad_on i_enabled VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the XOR pass gates, keeps the data edge short
XEN2 I quad_off i_enabled VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 2x the nmos
XEN3 IB quad_on ib_enabled VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the XOR pass gates, keeps the data edge short
XEN4 IB quad_off ib_enabled VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 2x the nmos
XEN5 Q quad_on q_enabled VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the XOR pass gates, keeps the data edge short
XEN6 Q quad_off q_enabled VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 2x the nmos
XEN7 QB quad_on qb_enabled VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the XOR pass gates, keeps the data edge short
XEN8 QB quad_off qb_enabled VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 2x the nmos

* XOR OF I AND Q
* Pass-gate XORs driven by the phases, with no supply of their own. The leading
* phase is on the data pin of both gates, so every rising output edge comes
* through a data pass gate and every falling edge from a select change, and
* the pin delays cancel in TESTP - TESTN. A static CMOS XOR does not settle
* within the 125 ps pulses, and the reading then grows faster than the skew.
XIQ1 i_enabled QB xor_iq VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes I while Q is low
XIQ2 i_enabled Q xor_iq VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the nmos
XIQ3 ib_enabled Q xor_iq VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes IB while Q is high
XIQ4 ib_enabled QB xor_iq VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the nmos

* XOR OF QB AND I
XQBI1 qb_enabled IB xor_qbi VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes QB while I is low
XQBI2 qb_enabled I xor_qbi VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the nmos
XQBI3 q_enabled I xor_qbi VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ passes Q while I is high
XQBI4 q_enabled IB xor_qbi VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the nmos

* DUTY SWITCHES
* The switches are on the phase side of the resistors, where they sit at a rail.
* On the capacitor side they carry the ripple current at mid-rail and rectify it.
XDS1 I duty_i_on i_switched VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ unit switch, two in parallel per phase
XDS2 I duty_i_off i_switched VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 3x the nmos, centres the duty error between ss and ff
XDS3 I duty_i_on i_switched VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ unit switch
XDS4 I duty_i_off i_switched VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ unit switch
XDS5 Q duty_q_on q_switched VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ unit switch
XDS6 Q duty_q_off q_switched VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ unit switch
XDS7 Q duty_q_on q_switched VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ unit switch
XDS8 Q duty_q_off q_switched VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ unit switch

* dummies on IB and QB
XDS9 IB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load equal to a switch on I
XDS10 IB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ load equal to a switch on I
XDS11 IB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load equal to a switch on I
XDS12 IB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ load equal to a switch on I
XDS13 QB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load equal to a switch on Q
XDS14 QB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ load equal to a switch on Q
XDS15 QB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ load equal to a switch on Q
XDS16 QB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ load equal to a switch on Q

* REFERENCE
* Each half is one switch unit and two resistor units. It carries half the
* current of a duty path through half its switch width, so the switches work at
* the same rail and drain voltage as those of the phase, and the source
* resistance equals that of a duty path.
XREF1 VDD reference_on reference_high VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ unit switch
XREF2 VDD msel1_b reference_high VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ unit switch
XREF3 VSS reference_on reference_low VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ unit switch
XREF4 VSS msel1_b reference_low VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ unit switch

* AVERAGING
XR1 xor_iq TESTP VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 k unit, 23 ns with the capacitor and the pad
XR2 i_switched TESTP VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR3 q_switched TESTP VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR4 xor_qbi TESTN VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR5 reference_high reference_upper VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR6 reference_upper TESTN VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR7 TESTN reference_lower VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XR8 reference_lower reference_low VSS sky130_fd_pr__res_high_po w=1 l=45 $ unit
XCP TESTP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=12.5 $ 0.5 pF, ripple of a few mV with the pad
XCN TESTN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=12.5 $ same as TESTP

* HOLD WHEN OFF
XHOLD1 TESTP monitor_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long and weak, a tester can drive the pin
XHOLD2 TESTN monitor_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long and weak, a tester can drive the pin

.ends monitor
