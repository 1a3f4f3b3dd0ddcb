.subckt clkgen CKP CKN LI0 LIB0 LQ0 LQB0 LI1 LIB1 LQ1 LQB1 LI2 LIB2 LQ2 LQB2 LI3 LIB3 LQ3 LQB3
+ MSEL0 MSEL1 TESTP TESTN VDD_QDIV VDD_DRV VDD_LANE VDD_MON VSS

* DIVIDER
xqdiv CKP CKN qdiv_i qdiv_ib qdiv_q qdiv_qb VDD_QDIV VSS qdiv

* PHASE DRIVERS
* Each driver inverts, so it takes the opposite qdiv output of the phase it carries.
xdriver_i qdiv_ib phase_i VDD_DRV VSS clkgen_driver
xdriver_ib qdiv_i phase_ib VDD_DRV VSS clkgen_driver
xdriver_q qdiv_qb phase_q VDD_DRV VSS clkgen_driver
xdriver_qb qdiv_q phase_qb VDD_DRV VSS clkgen_driver

* LANES
xlane0 phase_i phase_ib phase_q phase_qb LI0 LIB0 LQ0 LQB0 VDD_LANE VSS lanebuf
xlane1 phase_i phase_ib phase_q phase_qb LI1 LIB1 LQ1 LQB1 VDD_LANE VSS lanebuf
xlane2 phase_i phase_ib phase_q phase_qb LI2 LIB2 LQ2 LQB2 VDD_LANE VSS lanebuf
xlane3 phase_i phase_ib phase_q phase_qb LI3 LIB3 LQ3 LQB3 VDD_LANE VSS lanebuf

* MONITOR
* The monitor hangs on the driver outputs. Its pins load about 15 fF each, which on
* the qdiv outputs would stop the divider at 4.7 GHz at ss.
xmonitor phase_i phase_ib phase_q phase_qb MSEL0 MSEL1 TESTP TESTN VDD_MON VSS monitor

* ESTIMATED WIRING
* No layout yet, so routes are taken at 0.15 fF/um.
cwire_qdiv_i qdiv_i VSS 3f $ 20 um qdiv to driver
cwire_qdiv_ib qdiv_ib VSS 3f $ 20 um qdiv to driver
cwire_qdiv_q qdiv_q VSS 3f $ 20 um qdiv to driver
cwire_qdiv_qb qdiv_qb VSS 3f $ 20 um qdiv to driver
cwire_phase_i phase_i VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_ib phase_ib VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_q phase_q VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_qb phase_qb VSS 22.5f $ 150 um driver to four lanes and the monitor

.ends clkgen

.subckt clkgen_driver IN OUT VDD VSS
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ about 80 fF of lanes, wire and monitor, near full swing at ss
xmp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1 $ 2.2x the nmos, as in the lanes
.ends clkgen_driver
