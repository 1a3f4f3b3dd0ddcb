.subckt qdiv CKP CKN EN SKI SKQ I IB Q QB VDD VSS

* MASTER AND SLAVE
* The slave feeds back crossed, so the master opens on CKP and inverts the slave state.
xmaster slave_n slave_p master_p master_n CKP CKN hold hold_b VDD VSS qdiv_latch
xslave master_p master_n slave_p slave_n CKN CKP hold hold_b VDD VSS qdiv_latch

* PHASE DRIVERS
* Three inverting stages, so node I is the inverse of master_p and the lanes keep their phases.
xdriver_i master_p I SKI VDD VSS qdiv_driver
xdriver_ib master_n IB reference VDD VSS qdiv_driver
xdriver_q slave_p Q SKQ VDD VSS qdiv_driver
xdriver_qb slave_n QB reference VDD VSS qdiv_driver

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
* While held, the master's nets are low and the slave's high, which is what each latch's data pair
* drives at any clock level, so the held state draws no current whether the clocks rest high or low.
* Nodes I and IB rest high, Q and QB low.
xmn_hold_b hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives four hold devices, the keeper switches and the kick
xmp_hold_b hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x the nmos
xmn_hold_master_p master_p hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds its latch net against leakage only, about 0.5 fF on the net
xmn_hold_master_n master_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on master_p, so the pair stays balanced
xmp_hold_slave_p slave_p hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the master side
xmp_hold_slave_n slave_n hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on slave_p

* START KICK
* Released from equal outputs, or thrown into the other equal state by a start on weak clocks, the
* divider can keep them for good at ss. For 1.5 to 3 ns after the release two extra keepers break
* either state: one pulls slave_n down while slave_p is high, the other master_n while master_p is
* high. Neither acts on a legal state, though both bend its edges while the window lasts. Their
* disabled twins give all four latch nets the same load.
xmn_kick_delay kick_end hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long and weak, ends the kick 1.5 to 3 ns after the release
xmp_kick_delay kick_end hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sets kick_end again at once while held
xmn_kick_sharp kick_stop kick_end VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ squares the slow kick_end, so the window closes at once
xmp_kick_sharp kick_stop kick_end VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos
xmn_kick_open kick_open kick_stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, drives the two window gates
xmp_kick_open kick_open kick_stop VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos
xmn_kick slave_n slave_p kick VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 2 fF of drain and gate on the latch nets, breaks the held equal state at ss
xmn_kick_master master_n master_p kick_master VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as xmn_kick, breaks the other equal state
xmn_kick_window kick kick_open kick_stack VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 nf=2 $ 2x, so each path is near a 0.75 um device
xmn_kick_window_master kick_master kick_open kick_stack VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 nf=2 $ as xmn_kick_window; a stack of its own, so the two kick devices never join master_n to slave_n
xmn_kick_enable kick_stack hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 nf=2 $ off while held, when the equal state is the hold
xmn_kick_dummy slave_p slave_n kick_dummy VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as xmn_kick, the same load on the other net
xmn_kick_dummy_master master_p master_n kick_dummy_master VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as xmn_kick_master, on the other master net
xmn_kick_dummy_off kick_dummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ keeps the twin off
xmn_kick_dummy_master_off kick_dummy_master VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ keeps the master twin off, on a node of its own, so the twins never join master_p to slave_p

.ends qdiv

.subckt qdiv_latch D DB Q QB CLK CLKB HOLD HOLD_B VDD VSS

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
* edges must take it out of that state. The keepers' supply and return are cut while qdiv is
* held, so that they do not fight the hold devices.
xmn_keep_q Q QB keep_return VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the data pair overrides it
xmp_keep_q Q QB keep_supply VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 3x the keeper nmos, pulls the rising side once the other falls
xmn_keep_qb QB Q keep_return VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the data pair overrides it
xmp_keep_qb QB Q keep_supply VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 3x the keeper nmos, pulls the rising side once the other falls
xmp_keep_supply keep_supply HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 nf=2 $ 2x a keeper pmos, only one of which conducts at a time
xmn_keep_return keep_return HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x a keeper nmos

.ends qdiv_latch

.subckt qdiv_driver IN OUT SKEW VDD VSS
xmn_first first IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 nf=1 $ a quarter-size first stage, 3.2 um of gate on each latch net
xmp_first first IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 nf=1 $ 1.6x the nmos, leans against the latch nets' short high time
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
xmn_release HOLD swinging VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ drives two hold devices, two keeper supplies and hold_b
xmp_release HOLD swinging VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x the nmos
.ends qdiv_swing
