.subckt qdiv CKP CKN EN SKI SKQ I IB Q QB VDD VSS

* MASTER AND SLAVE
* The slave feeds back crossed, so the master opens on CKP and inverts the slave state.
xmaster slave_n slave_p master_p master_n CKP CKN hold VDD VSS qdiv_latch
xslave master_p master_n slave_p slave_n CKN CKP hold VDD VSS qdiv_latch

* PHASE DRIVERS
* Three inverting stages, so node I is the inverse of master_p and the lanes keep their phases.
xdriver_i master_p I SKI VDD VSS qdiv_driver
xdriver_ib master_n IB reference VDD VSS qdiv_driver
xdriver_q slave_p Q SKQ VDD VSS qdiv_driver
xdriver_qb slave_n QB reference VDD VSS qdiv_driver

* MID-SCALE REFERENCE
xres_reference_top VDD reference VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 56 kOhm, 16 uA through the pair
xres_reference_bottom reference VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ equal half
xcap_reference reference VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds the reference against the trim devices' gate coupling

* SWING DETECTOR
xswing CKP CKN EN hold VDD VSS qdiv_swing

* HOLD
* While held, every latch net is low, so every node rests high and every lane low. The n side is
* released two gate delays after the p side. Released together, the latches would leave the hold
* with equal outputs, a state that a circuit without mismatch can keep for many periods.
xmn_hold_b hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, a gate delay
xmp_hold_b hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos
xmn_hold_late hold_late hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, drives the two n-side hold devices
xmp_hold_late hold_late hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos
xmn_hold_master_p master_p hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds its latch net low against the clock switches' leakage while the clocks rest, 1 fF on the net
xmn_hold_master_n master_n hold_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on master_p, so the latch nets stay balanced
xmn_hold_slave_p slave_p hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on master_p
xmn_hold_slave_n slave_n hold_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on master_p

.ends qdiv

.subckt qdiv_latch D DB Q QB CLK CLKB HOLD VDD VSS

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
* edges must take it out of that state. The keepers' supply is cut while qdiv is held, so that
* they do not fight the hold devices.
xmn_keep_q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the data pair overrides it
xmp_keep_q Q QB keep_supply VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 3x the keeper nmos, pulls the rising side once the other falls
xmn_keep_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, the data pair overrides it
xmp_keep_qb QB Q keep_supply VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 3x the keeper nmos, pulls the rising side once the other falls
xmp_keep_supply keep_supply HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 nf=2 $ 2x a keeper pmos, only one of which conducts at a time

.ends qdiv_latch

.subckt qdiv_driver IN OUT SKEW VDD VSS
xmn_first first IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 nf=1 $ as the first stage before, so each latch net keeps its 3.2 um of gate load
xmp_first first IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 nf=1 $ 1.6x the nmos, leans against the latch nets' short high time
xmn_second second first VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16 nf=2 $ fan-out near 3 from the first stage
xmp_second second first VDD VDD sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=0.957 as=1.914 pd=7.18 ps=14.36 nf=2 $ 2.2x the nmos
xmn_last OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=1.74 pd=9.16 ps=13.74 nf=4 $ the node's falling edge, which is the lanes' rising edge, near 90 ps into about 220 fF
xmp_last OUT second VDD VDD sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=2.552 as=3.828 pd=18.76 ps=28.14 nf=4 $ rising node edge near the falling one with the trim branch at mid-scale

* PAIR TRIM
xmn_trim OUT second trim VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16 nf=2 $ follows the last stage's input, so the branch pulls down only on the falling edge
xmn_skew trim SKEW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16 nf=2 $ gate on the pair trim, about 20 ps/V of the falling edge at tt
.ends qdiv_driver

.subckt qdiv_swing CKP CKN EN HOLD VDD VSS

* EDGE PULSES
* Each rising clock edge couples a short pulse onto its pulse node. Edges are counted rather than
* levels, because the clocks can rest at either rail and flip once while CORP and CORN settle.
xcap_edge_p CKP pulse_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, pulses near 1.3 V on the node's own 1.5 fF
xcap_edge_n CKN pulse_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as on CKP, so both clocks see the same load
xres_settle_p pulse_p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kOhm, the pulse decays within about 0.1 ns
xres_settle_n pulse_n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ as on CKP
xmn_clamp_p VSS VSS pulse_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ catches the falling edge near -0.4 V, so the next rising edge lifts the node about 1 V
xmn_clamp_n VSS VSS pulse_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on CKP

* COUNT
* The pulses pull count down against a weak pull-up, so a few clock periods of edges release the
* divider while a single flip of the clocks every few ns does not.
xmn_count_p count pulse_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ takes about 0.1 V from count for each edge
xmn_count_n count pulse_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as on CKP
xmp_leak count VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, about 1 uA, recovers count at 20 mV/ns
xcap_count count VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, sets the count of edges with the pull-up
xmp_clear count EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sets count high at once while EN is low

* RELEASE
xmn_swinging swinging count VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmp_swinging swinging count VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x the nmos
xmn_release HOLD swinging VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ releases two hold devices, two keeper supplies and the delay within a clock period
xmp_release HOLD swinging VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x the nmos
.ends qdiv_swing
