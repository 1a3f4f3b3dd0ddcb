* sokclk monitor bench: four 2 GHz phases from kit inverters like the phase drivers into the monitor
.include header.spice
.include cells.spice
.include run.spice

* SUPPLY AND SELECT
Vdd vdd 0 {vdd}
Vdd_mon vdd_mon vdd 0
Vmsel0 msel0 0 {msel0*vdd}
Vmsel1 msel1 0 {msel1*vdd}

* PHASE SOURCES
* Each driver inverts, so a source is low while its phase is high. Q and QB move by the skew,
* and the duty of each pair is set at the driver outputs.
.param period=500p edge=30p start=100p
.param lag={skew/360*period}
Vsource_i source_i 0 pulse({vdd} 0 {start-edge/2} {edge} {edge} {duty_i*period-edge} {period})
Vsource_ib source_ib 0 pulse({vdd} 0 {start+period/2-edge/2} {edge} {edge} {duty_i*period-edge} {period})
Vsource_q source_q 0 pulse({vdd} 0 {start+period/4+lag-edge/2} {edge} {edge} {duty_q*period-edge} {period})
Vsource_qb source_qb 0 pulse({vdd} 0 {start+3*period/4+lag-edge/2} {edge} {edge} {duty_q*period-edge} {period})
Rsource_i source_i drive_i 50
Rsource_ib source_ib drive_ib 50
Rsource_q source_q drive_q 50
Rsource_qb source_qb drive_qb 50

* PHASE DRIVERS
Xdriver_ni i drive_i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the qdiv phase driver
Xdriver_pi i drive_i vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1 $ as the qdiv phase driver
Xdriver_nib ib drive_ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the qdiv phase driver
Xdriver_pib ib drive_ib vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1 $ as the qdiv phase driver
Xdriver_nq q drive_q 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the qdiv phase driver
Xdriver_pq q drive_q vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1 $ as the qdiv phase driver
Xdriver_nqb qb drive_qb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the qdiv phase driver
Xdriver_pqb qb drive_qb vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1 $ as the qdiv phase driver

* LOADS
* Four lane inputs (about 37.5 fF) and the 150 um route of clkgen (22.5 fF) on each phase
cload_i i 0 60f
cload_ib ib 0 60f
cload_q q 0 60f
cload_qb qb 0 60f
* Test pads
cpad_p testp 0 1p
cpad_n testn 0 1p

xmonitor i ib q qb msel0 msel1 testp testn vdd_mon 0 monitor

* Both outputs start at mid-rail, so neither reading is favoured at the start.
.ic v(testp)={vdd/2} v(testn)={vdd/2}
.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(i) v(ib) v(q) v(qb) v(testp) v(testn) i(vdd_mon) v(xmonitor.sharp_i) v(xmonitor.sharp_q) v(xmonitor.product_q_i) v(xmonitor.product_qb_ib) v(xmonitor.product_i_qb) v(xmonitor.product_ib_q) v(xmonitor.i_switched)
run
wrdata wave.txt v(i) v(ib) v(q) v(qb) v(testp) v(testn) i(vdd_mon) v(xmonitor.sharp_i) v(xmonitor.sharp_q) v(xmonitor.product_q_i) v(xmonitor.product_qb_ib) v(xmonitor.product_i_qb) v(xmonitor.product_ib_q) v(xmonitor.i_switched)
.endc
.end
