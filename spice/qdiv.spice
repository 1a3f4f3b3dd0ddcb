.subckt qdiv CKP CKN I IB Q QB VDD VSS

* MASTER AND SLAVE
* The slave feeds back crossed, so the master opens on CKP and inverts the slave state.
xmaster slave_n slave_p master_p master_n CKP CKN VDD VSS qdiv_latch
xslave master_p master_n slave_p slave_n CKN CKP VDD VSS qdiv_latch

* PHASE DRIVERS
* Each driver has two stages and keeps the polarity, so it takes the latch output of its own phase.
xdriver_i master_p I VDD VSS qdiv_driver
xdriver_ib master_n IB VDD VSS qdiv_driver
xdriver_q slave_p Q VDD VSS qdiv_driver
xdriver_qb slave_n QB VDD VSS qdiv_driver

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

.subckt qdiv_driver IN OUT VDD VSS
xmn_first mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 nf=1 $ with the pmos a quarter of the output stage's gate (fan-out 4), so each latch net sees 3.2 um of driver gate instead of 12.8
xmp_first mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 nf=1 $ 1.6x the nmos, skewed so that the latch nets' 46 % high time comes out at 49 to 51 % on the drawn lanes at ss, tt and ff
xmn OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ about 80 fF of lanes, wire and monitor, near full swing at ss; two fingers
xmp OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=1.276 as=2.552 pd=9.38 ps=18.76 nf=2 $ 2.2x the nmos, as in the lanes; two fingers keep the drawn driver narrow
.ends qdiv_driver
