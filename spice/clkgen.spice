.subckt clkgen CKP CKN EN CORP CORN LI0 LIB0 LQ0 LQB0 LI1 LIB1 LQ1 LQB1 LI2 LIB2 LQ2 LQB2 LI3 LIB3 LQ3 LQB3
+ MSEL0 MSEL1 TESTP TESTN VDD_QDIV VDD_LANE VDD_MON VDD_SERVO VSS

* DIVIDER AND PHASE DRIVERS
xqdiv CKP CKN phase_i phase_ib phase_q phase_qb VDD_QDIV VSS qdiv

* LANES
xlane0 phase_i phase_ib phase_q phase_qb LI0 LIB0 LQ0 LQB0 VDD_LANE VSS lanebuf
xlane1 phase_i phase_ib phase_q phase_qb LI1 LIB1 LQ1 LQB1 VDD_LANE VSS lanebuf
xlane2 phase_i phase_ib phase_q phase_qb LI2 LIB2 LQ2 LQB2 VDD_LANE VSS lanebuf
xlane3 phase_i phase_ib phase_q phase_qb LI3 LIB3 LQ3 LQB3 VDD_LANE VSS lanebuf

* MONITOR
* The monitor hangs on the driven phases. Its pins load about 15 fF each, which on
* the latch outputs would stop the divider at 4.7 GHz at ss.
xmonitor phase_i phase_ib phase_q phase_qb MSEL0 MSEL1 TESTP TESTN VDD_MON VSS monitor

* QUADRATURE SERVO
* It senses the driven phases beside the monitor and corrects CKN against CKP in vcobuf.
xqservo phase_i phase_ib phase_q phase_qb EN CORP CORN ski skq VDD_SERVO VSS qservo

* ESTIMATED WIRING
* Routes between the cells are taken at 0.15 fF/um.
cwire_phase_i phase_i VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_ib phase_ib VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_q phase_q VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_qb phase_qb VSS 22.5f $ 150 um driver to four lanes and the monitor

.ends clkgen

