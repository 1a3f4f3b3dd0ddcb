.subckt bias VDD VSS EN IBCP IBVCO

* ENABLE
XMEP enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static logic, minimum size
XMEN enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ static logic, minimum size
XMOG mirror_gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum size, clamps the mirror gates off
XMOC cascode_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum size, clamps the cascode gates off
XMOS sense enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ minimum size, grounds the sense diode
XMOK kick enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ minimum size, holds the start-up off

* START-UP
XMKP kick enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, pulls up with about 0.5 uA
XMKN kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the sense diode, overcomes the pull-up once the core runs
XMKG mirror_gate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long to limit the start-up pull
XMKC cascode_p kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long to limit the start-up pull

* CORE
* The amplifier holds core_a and core_b equal. Each side then carries V_BE/R1 in its R1 string and dV_BE/R0 in its transistors.
* The sum is I = (V_BE + (R1/R0) dV_BE)/R1, a reference of about 1.19 V over R1.
XMA core_a_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 5 uA unit at 0.18 V saturation voltage
XMAC core_a cascode_p core_a_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ unit cascode
XMB core_b_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 5 uA unit
XMBC core_b cascode_p core_b_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ unit cascode
XQA VSS VSS core_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit, centre of a 3 x 3 array
XQB VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8 $ eight units against one for the PTAT difference
XR0 core_b emitter VSS sky130_fd_pr__res_high_po w=1.41 l=112 $ 26 k, sets the PTAT share for a flat reference
* R1 of 238 k per side in four segments, the same width as the loop filter R2 so both follow one corner
XRA1 core_a string_a1 VSS sky130_fd_pr__res_high_po w=1.41 l=257.5
XRA2 string_a1 string_a2 VSS sky130_fd_pr__res_high_po w=1.41 l=257.5
XRA3 string_a2 string_a3 VSS sky130_fd_pr__res_high_po w=1.41 l=257.5
XRA4 string_a3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=257.5
XRB1 core_b string_b1 VSS sky130_fd_pr__res_high_po w=1.41 l=257.5
XRB2 string_b1 string_b2 VSS sky130_fd_pr__res_high_po w=1.41 l=257.5
XRB3 string_b2 string_b3 VSS sky130_fd_pr__res_high_po w=1.41 l=257.5
XRB4 string_b3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=257.5

* AMPLIFIER
XMT tail mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ half unit, 2.5 uA
XMI1 load core_b tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ low threshold and weak inversion keep the tail saturated at -40 C
XMI2 mirror_gate core_a tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ same as the other input
XML1 load load amplifier_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ wide and long, its diode voltage sits near the mirror gates
XML2 mirror_gate load amplifier_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ same as the load diode
* The foot switch opens the load when disabled. Without it the clamped mirror gates feed the load through the input pair.
XMF amplifier_foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drops a few millivolts at 2.5 uA
XCG mirror_gate VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.82 pF, dominant pole and supply tracking of the mirror gates

* CASCODE BIAS
XMS sense_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ half unit, 2.5 uA
XMSC sense cascode_p sense_mid VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ half unit cascode
XMSD sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ sense diode, also drives the start-up detector
XMSN cascode_p sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as the sense diode
XMCD cascode_p cascode_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak diode, leaves about 0.33 V on the unit sources

* OUTPUTS
* Units are repeated by the kit's multiplier m, and mult gives the kit's mismatch of the m units together.
XMCP ibcp_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=4 mult=4 $ four units give 20 uA at IBCP
XMCPC IBCP cascode_p ibcp_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=4 mult=4 $ four cascode units
XMVCO ibvco_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=10 mult=10 $ ten units give 50 uA at IBVCO
XMVCOC IBVCO cascode_p ibvco_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=10 mult=10 $ ten cascode units

.ends bias
