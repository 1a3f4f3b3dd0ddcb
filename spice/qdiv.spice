.subckt qdiv CKP CKN EN SKI SKQ I IB Q QB VDD VSS

* MASTER AND SLAVE
* The slave feeds back crossed, so the master opens on CKP and inverts the slave state.
xmaster slave_n slave_p master_p master_n CKP CKN VDD VSS qdiv_latch
xslave master_p master_n slave_p slave_n CKN CKP VDD VSS qdiv_latch

* PHASE DRIVERS
* Three inverting stages, so node I is the inverse of master_p and the lanes keep their phases.
xdriver_i master_p I SKI hold_b VDD VSS qdiv_driver
xdriver_ib master_n IB reference hold_b VDD VSS qdiv_driver
xdriver_q slave_p Q SKQ hold_b VDD VSS qdiv_driver
xdriver_qb slave_n QB reference hold_b VDD VSS qdiv_driver

* MID-SCALE REFERENCE
xres_reference_top VDD reference VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 56 kOhm, 16 uA through the pair
xres_reference_bottom reference VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ equal half
xcap_reference reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF for two trim gates, so the reference ripples as SKI and SKQ do

* TRIM INPUTS
* Each trim gate couples the falling edge of its branch back onto its control. Without a local
* capacitor, SKI from a 10 kOhm source rippled +-75 mV in step with the edge and left 1.3 degrees of
* pair error, so every trim gate sees the same capacitance whatever drives it.
xcap_ski SKI VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, as the reference's share
xcap_skq SKQ VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as on SKI

* SWING DETECTOR
xswing CKP CKN EN hold VDD VSS qdiv_swing

* HOLD
* The phases are held, not the latches, so the latch nets carry no hold device. Each first driver
* stage is a NAND of its latch net and hold_b, so every node rests high while held, and the latches
* run free from the first clock edges on.
xmn_hold_b hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives four footers and four headers
xmp_hold_b hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x the nmos

* EQUAL STATE BREAKERS
* Started from equal outputs, or thrown into the other equal state by weak clocks, the divider keeps
* that state for good at ss (master nets both low and slave nets both high, or the reverse). A stack
* on each latch pulls one net down only while both of its nets are high, which no legal state
* does. The off device gives the other net the same drain.
xmn_break_slave slave_n slave_p break_slave VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ the size that broke the equal state at ss
xmn_break_slave_stack break_slave slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as the upper device
xmn_break_slave_dummy slave_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ the same drain on slave_p
xmn_break_master master_n master_p break_master VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on the slave, breaks the other equal state
xmn_break_master_stack break_master master_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as the upper device
xmn_break_master_dummy master_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ the same drain on master_p

.ends qdiv

.subckt qdiv_latch D DB Q QB CLK CLKB VDD VSS

* CLOCK SWITCHES
* One switch per rail serves both halves, since only one data device conducts at a time.
xmn_clock tail_n CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 1.6x the data device, divides up to 5 GHz at ss; two fingers for the 2 um nmos row
xmp_clock tail_p CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=1.5225 as=2.28375 pd=11.66 ps=17.49 nf=4 $ 1.6x the data pmos, pfet_01v8_lvt needs l=0.35 and gives less drive per fF; four 2.625 um fingers in the pmos row

* DATA PAIRS
xmn_data_q Q DB tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nf=2 $ sets the loop speed with the phase driver as load; two fingers share one drain
xmp_data_q Q DB tail_p VDD sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=0.957 as=1.914 pd=7.18 ps=14.36 nf=2 $ 2.6x the nmos, which leaves the latch nets near 46 % high, made up by the drivers' first stage; two fingers share one drain
xmn_data_qb QB D tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nf=2 $ mirror of the q side
xmp_data_qb QB D tail_p VDD sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=0.957 as=1.914 pd=7.18 ps=14.36 nf=2 $ mirror of the q side

* KEEPERS
* The latch is symmetric and rests with equal outputs while both clocks are high, so the first clock
* edges must take it out of that state.
xmn_keep_q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the data pair overrides it
xmp_keep_q Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 3x the keeper nmos, pulls the rising side once the other falls
xmn_keep_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the data pair overrides it
xmp_keep_qb QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 3x the keeper nmos, pulls the rising side once the other falls

.ends qdiv_latch

.subckt qdiv_driver IN OUT SKEW RUN VDD VSS
xmn_first first IN footer VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ node duty near 47 % at ss; a stack of two 1.24 um nmos did not pull first down there, two 2 um gave 38 %
xmn_footer footer RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ as the input nmos, in its diffusion
xmp_header first RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 nf=1 $ as the input pmos, in its diffusion; holds first high while held
xmp_first first IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 nf=1 $ leans against the latch nets' short high time
xmn_second second first VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 nf=2 $ fan-out near 3 from the first stage
xmp_second second first VDD VDD sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=0.957 as=1.914 pd=7.18 ps=14.36 nf=2 $ 2.2x the nmos
xmn_last OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=0.9715 as=1.45725 pd=7.86 ps=11.79 nf=4 $ with the trim branch, the node's falling edge (the lanes' rising edge) near 75 ps at tt into about 207 fF
xmp_last OUT second VDD VDD sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=2.552 as=3.828 pd=18.76 ps=28.14 nf=4 $ rising node edge near 90 ps at tt, 104 ps at ss

* PAIR TRIM
xmn_trim OUT second trim VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.015 as=2.03 pd=7.58 ps=15.16 nf=2 $ follows the last stage's input, so the branch pulls down only on the falling edge; wide, so the trim device sets its current
xmn_skew trim SKEW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.725 as=1.45 pd=5.58 ps=11.16 nf=2 $ 22 ps/V of the falling edge at tt; lvt, so it still conducts 0.3 V below mid-scale and the range is near symmetric
.ends qdiv_driver

.subckt qdiv_swing CKP CKN EN HOLD VDD VSS

* EDGE PULSES
* Each rising clock edge opens a stack until one inverter behind it has fallen, which takes a fixed
* charge from that clock's count. A chain of three minimum inverters did not follow a 5.5 GHz clock
* behind the extracted drivers, so the count stopped and qdiv stayed held. Edges are counted rather
* than levels, because the clocks can rest at either rail and flip once while CORP and CORN settle.
xmn_delay_p late_p CKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, about 1 fF on the clock with the stack gate
xmp_delay_p late_p CKP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos
xmn_edge_p count_p CKP edge_p VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ with the inverter's delay, about 0.1 V from count_p for each full edge
xmn_late_p edge_p late_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as the upper device
xmn_delay_n late_n CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on CKP, so both clocks see the same load
xmp_delay_n late_n CKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as on CKP
xmn_edge_n count_n CKN edge_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as on CKP
xmn_late_n edge_n late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as on CKP

* COUNT
* Each clock has its own count, pulled down by its pulses against a weak pull-up, and the divider is
* released only once both clocks have swung for a few periods. A single flip every few ns does not
* release it, nor one clock swinging alone while the servo holds the other at a rail.
xmp_leak_p count_p VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, about 2 uA; flips of both clocks every 3 ns leave count_p above 1.4 V at ff
xmp_leak_n count_n VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on CKP
xcap_count_p count_p VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about five full edges to the release
xcap_count_n count_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as on CKP
xmp_clear_p count_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sets count_p high at once while EN is low
xmp_clear_n count_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on CKP

* RELEASE
xmn_swinging_p swinging count_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ NOR of the two counts, static, minimum
xmn_swinging_n swinging count_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on CKP
xmp_swinging_p swinging_stack count_p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ stack of two, 4x the nmos
xmp_swinging_n swinging count_n swinging_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ as the upper device
xmn_release HOLD swinging VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives hold_b only
xmp_release HOLD swinging VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x the nmos
.ends qdiv_swing
