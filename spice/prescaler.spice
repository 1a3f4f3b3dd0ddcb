.subckt prescaler CK MC OUT VDD VSS
* FIRST FLOP, MERGED NAND
* The gate of the 4/5 loop is merged into the front stage of the flop, after the improved latch of
* Xu Yong et al., "Design of Down Scalers in Mixed-Signal GHz Frequency Synthesizer", Chinese Journal
* of Semiconductors, 2005, section 3. This saves the delay of a separate NAND in the 4 GHz loop.
* next state_one is NAND(state_two, state_three)
XMPA1 pull_up_one state_two VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ latest input of the loop, 1.0 lost 0.1 to 0.2 GHz at ss
XMPB1 pull_up_one state_three VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ state_three settles one stage earlier
XMPC1 front_one CK pull_up_one VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of two, 1.26 was no faster
XMNA1 front_one state_two pull_down_one VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stack of two, lvt, kept small to leave front_one light, 0.84 lost 0.1 GHz at ss
XMNB1 pull_down_one state_three VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stack of two, lvt, as the upper device
XMPP1 middle_one CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge in the low phase, 0.7 lost 0.3 GHz at ss
XMNE1 middle_one front_one foot_one VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ evaluate, lvt, 1.0 was no faster
XMNC1 foot_one CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ small for CK load, 1.0 was no faster
XMPO1 state_one middle_one VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ drives one front stage and the output buffer, 0.84 lost 0.1 GHz at ss
XMNO1 state_one CK tail_one VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ small for CK load, 0.84 was no faster
XMNT1 tail_one middle_one VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stack of two, lvt, 0.84 was no faster

* SECOND FLOP
* next state_two is state_one
XMPA2 pull_up_two state_one VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of two, 0.84 to 1.26 made no difference
XMPC2 front_two CK pull_up_two VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of two, 1.26 was no faster
XMNA2 front_two state_one VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ lvt, 1.0 was no faster
XMPP2 middle_two CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge in the low phase, 0.7 lost 0.3 GHz at ss
XMNE2 middle_two front_two foot_two VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ evaluate, lvt, 1.26 was no faster
XMNC2 foot_two CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.84 lost 0.1 GHz at ss
XMPO2 state_two_bar middle_two VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ starts the slowest path of the loop, 1.26 lost 0.2 GHz at ss
XMNO2 state_two_bar CK tail_two VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, lvt
XMNT2 tail_two middle_two VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, lvt
* This inverter is the one stage of the loop outside a flop. Three flops that each invert a single
* gate have no state sequence of length 4 and 5, so this flop gives both polarities.
XMPI2 state_two state_two_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives two gates and the output buffer, 2.0 lost 0.1 GHz at ss
XMNI2 state_two state_two_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ its fall sets the loop limit, 0.63 lost 0.2 GHz at ss

* THIRD FLOP, MERGED NAND
* MC is sampled only on the CK edge that raises state_two, which also raises OUT. The counters may
* change it at any time up to half a CK period before the next such edge.
* next state_three is NAND(state_two_bar, MC)
XMPA3 pull_up_three state_two_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the second flop
XMPB3 pull_up_three MC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the second flop
XMPC3 front_three CK pull_up_three VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the second flop
XMNA3 front_three state_two_bar pull_down_three VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stack of two, lvt, loads state_two_bar, 1.0 lost 0.1 GHz at ss
XMNB3 pull_down_three MC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stack of two, lvt, as the upper device
XMPP3 middle_three CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge in the low phase, 0.7 lost 0.3 GHz at ss
XMNE3 middle_three front_three foot_three VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ evaluate, lvt, 1.0 was no faster
XMNC3 foot_three CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ small for CK load, 1.0 was no faster
XMPO3 state_three middle_three VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives one front stage, 1.26 was no faster
XMNO3 state_three CK tail_three VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ small for CK load, 0.84 was no faster
XMNT3 tail_three middle_three VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ stack of two, lvt, 0.84 was no faster

* OUTPUT BUFFER
XMPU1 out_bar state_two VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small, loads the loop node lightly
XMNU1 out_bar state_two VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMPU2 OUT out_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ drives the counters clock input and wiring
XMNU2 OUT out_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ half the pmos for equal edges
.ends prescaler
