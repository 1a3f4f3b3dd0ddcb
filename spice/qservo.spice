.subckt qservo I IB Q QB EN CORP CORN SKI SKQ VDD VSS

* ENABLE
XENB en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
XENBP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum

* SQUARERS
* Each node sees one plain inverter, since the nodes rest at the rails while qdiv holds and nothing
* behind draws current then. Its threshold spread on the node's falling edge is the largest part of the
* servo's offset, so it takes the whole gate area allowed on the node.
XSI1 i_b I VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ with the pmos about 10 fF on the node, the load allowed
XSI2 i_b I VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 nf=1 $ 2x the nmos, trips near VDD/2
XSI3 sharp_i i_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ second stage, on a fast edge
XSI4 sharp_i i_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 2x the nmos
XSIB1 ib_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ as on I
XSIB2 ib_b IB VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 nf=1 $ as on I
XSIB3 sharp_ib ib_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XSIB4 sharp_ib ib_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as on I
XSQ1 q_b Q VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ as on I
XSQ2 q_b Q VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 nf=1 $ as on I
XSQ3 sharp_q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XSQ4 sharp_q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as on I
XSQB1 qb_b QB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ as on I
XSQB2 qb_b QB VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 nf=1 $ as on I
XSQB3 sharp_qb qb_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XSQB4 sharp_qb qb_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as on I

* PRODUCTS
* Each NAND is low from the leading node's falling edge to the lagging node's: I to Q, Q to IB, IB to
* QB and QB to I. The pulse starts on the leading node's first squarer stage and ends on the lagging
* node's second, so every product carries the same gate delays. The header and the footer float the
* products until release.
XPA0 prod_i_q_head act_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ wide, little of the pull-up
XPA1 prod_i_q i_b prod_i_q_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ off through the sensed spacing
XPA2 prod_i_q sharp_q prod_i_q_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ ends the pulse on the lagging node's falling edge
XPA3 prod_i_q i_b prod_i_q_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ starts the pulse, at the output so that the stack's middle is already low
XPA4 prod_i_q_mid sharp_q prod_i_q_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ on while the lagging node is high
XPA5 prod_i_q_foot act VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ wide, little of the pull-down
XPB0 prod_q_ib_head act_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as I to Q
XPB1 prod_q_ib q_b prod_q_ib_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as I to Q
XPB2 prod_q_ib sharp_ib prod_q_ib_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as I to Q
XPB3 prod_q_ib q_b prod_q_ib_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as I to Q
XPB4 prod_q_ib_mid sharp_ib prod_q_ib_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as I to Q
XPB5 prod_q_ib_foot act VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as I to Q
XPC0 prod_ib_qb_head act_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as I to Q
XPC1 prod_ib_qb ib_b prod_ib_qb_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as I to Q
XPC2 prod_ib_qb sharp_qb prod_ib_qb_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as I to Q
XPC3 prod_ib_qb ib_b prod_ib_qb_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as I to Q
XPC4 prod_ib_qb_mid sharp_qb prod_ib_qb_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as I to Q
XPC5 prod_ib_qb_foot act VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as I to Q
XPD0 prod_qb_i_head act_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as I to Q
XPD1 prod_qb_i qb_b prod_qb_i_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as I to Q
XPD2 prod_qb_i sharp_i prod_qb_i_head VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as I to Q
XPD3 prod_qb_i qb_b prod_qb_i_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as I to Q
XPD4 prod_qb_i_mid sharp_i prod_qb_i_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as I to Q
XPD5 prod_qb_i_foot act VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as I to Q

* AVERAGING
* Each product is averaged on its own node, which carries only gates, so the resistors carry no DC and
* their spread does not reach the averages. The averages sit near 0.65 VDD and fall as the spacing
* widens. Until release they are held together at tap, near their running level, so that the
* integrators' input pairs work and the products' start, which differs from one to the next, kicks
* the integrators little.
XRA prod_i_q avg_i_q VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 9.3 kOhm, about 2 ns with the three input gates
XRB prod_q_ib avg_q_ib VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ as XRA
XRC prod_ib_qb avg_ib_qb VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ as XRA
XRD prod_qb_i avg_qb_i VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ as XRA
XTA avg_i_q act tap VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ one equal switch on every average
XTB avg_q_ib act tap VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XTA
XTC avg_ib_qb act tap VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XTA
XTD avg_qb_i act tap VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XTA

* ACTIVITY
* While qdiv holds, I and IB rest high and Q and QB low, so toggling is taken as I or IB low and Q or
* QB high, each within the last few nanoseconds. Every squarer output carries one equal pmos gate.
XDETI seen_low sharp_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, weak
XDETIB seen_low sharp_ib VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XDETI
XDETQ seen_high q_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XDETI
XDETQB seen_high qb_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XDETI
XDETDUMMY0 VDD i_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ dummy, equal load on every squarer output
XDETDUMMY1 VDD ib_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ dummy, equal load on every squarer output
XDETDUMMY2 VDD sharp_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ dummy, equal load on every squarer output
XDETDUMMY3 VDD sharp_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ dummy, equal load on every squarer output
XLEAKLOW seen_low EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ about 1 uA, falls within about 10 ns once the nodes stop
XCLRLOW seen_low en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears at once while EN is low
XCLOW seen_low VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, little ripple between the node pulses
XLEAKHIGH seen_high EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ about 1 uA, falls within about 10 ns once the nodes stop
XCLRHIGH seen_high en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears at once while EN is low
XCHIGH seen_high VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, little ripple between the node pulses
XACTN1 act_b seen_low act_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND of both
XACTN2 act_stack seen_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as XACTN1
XACTP1 act_b seen_low VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static
XACTP2 act_b seen_high VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static
XACTN act act_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static
XACTP act act_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static
* The integrators are released once the averages have settled from the products' start.
XDLYP delay act_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ weak, about 3 ns into the capacitor
XDLYN delay act_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears at once
XCDLY delay VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ delay capacitor, about 3 ns
XRUNBN hold delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static
XRUNBP hold delay VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static
XRUNN run hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static
XRUNP run hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static

* MID-SCALE
* Until release every output is switched to half and every integrator's Miller node to xref, the gate
* level at which its output stage carries its load current, so that the release starts from the
* integrator's own operating point.
XRHALFA VDD tap VSS sky130_fd_pr__res_high_po w=0.35 l=43.3 $ 40 kOhm, with XRHALFT 56 kOhm, 16 uA through the divider
XRHALFT tap half VSS sky130_fd_pr__res_high_po w=0.35 l=16.7 $ tap at 0.64 VDD, near the averages while the products run
XRHALFB half VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ equal half
XCHALF half VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, small so that half recovers within about 1.5 ns of release and CORN with it
XHOLDCORPN CORP hold half VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ every output at mid-scale until release
XHOLDCORPP CORP run half VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ equal to the nmos, so that their charges at release cancel
XHOLDSKIN SKI hold half VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as XHOLDCORPN
XHOLDSKIP SKI run half VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as XHOLDCORPP
XHOLDSKQN SKQ hold half VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as XHOLDCORPN
XHOLDSKQP SKQ run half VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as XHOLDCORPP
XREFP xref xref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.5 ad=1.363 as=1.363 pd=9.98 ps=9.98 nf=1 $ replica of an output stage, wider because its drain sits higher than the outputs, so that the held outputs push little into half
XREFN xref bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ replica of its load
XRSTBN b_x hold xref VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ small, its charge at release is a few mV on the output
XRSTBP b_x run xref VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as the nmos
XRSTIN i_x hold xref VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as XRSTBN
XRSTIP i_x run xref VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as the nmos
XRSTQN q_x hold xref VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as XRSTBN
XRSTQP q_x run xref VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ as the nmos

* BIAS
XRBIAS VDD bias VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 56 kOhm, about 20 uA
XBIASOFF bias en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ every current off while EN is low
XMBIAS bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ long, for the mirrors below

* INTEGRATORS
* Each is an nmos pair of split devices, one per average, into a pmos mirror, then a pmos stage whose
* Miller capacitor integrates. An output rises as the averages on its mirror's diode side fall.
* Each output stage also drives the control's own load (qdiv's 0.1 pF on SKI and SKQ beyond
* 10 kOhm), which puts the second pole near the loop's crossing. A resistor in series with each
* Miller capacitor adds a zero against it.

* balance: narrower Q to IB and QB to I raise CORP, which makes I and IB fall later and Q and QB earlier
XBTAIL b_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 10 uA
XBD0 b_mirror avg_i_q b_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ nmos, under half the pmos spread at equal area
XBD1 b_mirror avg_ib_qb b_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XBD0
XBO0 b_x avg_q_ib b_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XBD0
XBO1 b_x avg_qb_i b_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XBD0
XBMD b_mirror b_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ lvt, a regular pmos needs over 1.5 V here
XBMO b_x b_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the diode
XBOUTP CORP b_x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ short, so that its gate adds little to the Miller node
XBOUTN CORP bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as the mirror side
XBINT b_zero b_x sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF, sized for the loop gain at ss
XBZERO CORP b_zero VSS sky130_fd_pr__res_high_po w=0.35 l=33 $ 30 kOhm, a zero near 7 ns, at ss vcobuf gives about 80 deg a volt against 33 at tt
* There is no feedforward from SKI and SKQ into the balance integrator. Each trim moves the balance
* as far as its own pair, and capacitors from the pair outputs loaded the pair integrators and left the
* balance ringing at every corner in the quad bench.

* CORN stays at half and the balance moves CKP alone. A follower that drove CORN opposite to CORP
* locked at the wrong point, and a second amplifier for it would spend the rest of the power budget.
XRCORN half CORN VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ CORN carries only the gates of vcobuf

* pair I: a late IB widens I to Q and Q to IB and lowers SKI, which makes I fall later
XITAIL i_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 10 uA
XID0 i_mirror avg_ib_qb i_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as the balance pair
XID1 i_mirror avg_qb_i i_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XID0
XIO0 i_x avg_i_q i_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XID0
XIO1 i_x avg_q_ib i_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XID0
XIMD i_mirror i_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ lvt, a regular pmos needs over 1.5 V here
XIMO i_x i_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the diode
XIOUTP ski_out i_x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XBOUTP, the output carries the trim capacitors through XIISO
XIOUTN ski_out bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as the mirror side
XIINT i_zero i_x sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 0.1 pF, with 75 fF pair I undershot and pulled the balance over at tt
XIZERO ski_out i_zero VSS sky130_fd_pr__res_high_po w=0.35 l=66 $ 60 kOhm, a zero near 4.5 ns against the second pole
XIISO ski_out SKI VSS sky130_fd_pr__res_high_po w=0.35 l=11 $ 10 kOhm, keeps qdiv's 0.1 pF out of the integrator's loop

* pair Q: a late QB widens Q to IB and IB to QB and lowers SKQ, which makes Q fall later
XQTAIL q_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 10 uA
XQD0 q_mirror avg_qb_i q_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as the balance pair
XQD1 q_mirror avg_i_q q_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XQD0
XQO0 q_x avg_q_ib q_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XQD0
XQO1 q_x avg_ib_qb q_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XQD0
XQMD q_mirror q_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ lvt, a regular pmos needs over 1.5 V here
XQMO q_x q_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the diode
XQOUTP skq_out q_x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XIOUTP
XQOUTN skq_out bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as the mirror side
XQINT q_zero q_x sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ as XIINT
XQZERO skq_out q_zero VSS sky130_fd_pr__res_high_po w=0.35 l=66 $ as XIZERO
XQISO skq_out SKQ VSS sky130_fd_pr__res_high_po w=0.35 l=11 $ as XIISO

.ends qservo
