.subckt clkgen CKP CKN EN CORP CORN LI0 LIB0 LQ0 LQB0 LI1 LIB1 LQ1 LQB1 LI2 LIB2 LQ2 LQB2 LI3 LIB3 LQ3 LQB3
+ MSEL0 MSEL1 TESTP TESTN VDD_QDIV VDD_LANE VDD_MON VDD_SERVO VSS

* DIVIDER, PHASE DRIVERS AND NODES
xqdiv CKP CKN EN ski skq phase_i phase_ib phase_q phase_qb VDD_QDIV VSS qdiv

* LANES
xlane0 phase_i phase_ib phase_q phase_qb LI0 LIB0 LQ0 LQB0 VDD_LANE VSS lanebuf
xlane1 phase_i phase_ib phase_q phase_qb LI1 LIB1 LQ1 LQB1 VDD_LANE VSS lanebuf
xlane2 phase_i phase_ib phase_q phase_qb LI2 LIB2 LQ2 LQB2 VDD_LANE VSS lanebuf
xlane3 phase_i phase_ib phase_q phase_qb LI3 LIB3 LQ3 LQB3 VDD_LANE VSS lanebuf

* MONITOR
* The nodes carry the lanes' phases inverted, so the monitor's pins are crossed onto them (its I pin
* on node IB) and it reads the lanes' own phases.
xmonitor phase_ib phase_i phase_qb phase_q MSEL0 MSEL1 TESTP TESTN VDD_MON VSS monitor

* QUADRATURE SERVO
* It senses the nodes beside the monitor, corrects CKN against CKP in vcobuf and trims the pairs
* through SKI and SKQ in qdiv's drivers.
xqservo phase_i phase_ib phase_q phase_qb EN CORP CORN ski skq VDD_SERVO VSS qservo

* ESTIMATED WIRING
* Routes between the cells are taken at 0.15 fF/um.
cwire_phase_i phase_i VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_ib phase_ib VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_q phase_q VSS 22.5f $ 150 um driver to four lanes and the monitor
cwire_phase_qb phase_qb VSS 22.5f $ 150 um driver to four lanes and the monitor

.ends clkgen

