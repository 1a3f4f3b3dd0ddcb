.subckt qservo I IB Q QB EN CORP CORN SKI SKQ VDD VSS

* ENABLE
XENB en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
XENBP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum

* MID-SCALE
XRHALFA VDD half VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 56 kOhm, 16 uA through the divider
XRHALFB half VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ equal half
XCHALF half VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds half against the outputs' switches
XHOLDP CORP en_b half VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ both outputs at mid-scale while EN is low
XHOLDN CORN en_b half VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ both outputs at mid-scale while EN is low
XSKIHOLD SKI VDD half VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ pair trims held at mid-scale
XSKQHOLD SKQ VDD half VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ pair trims held at mid-scale

* PHASE BUFFERS
* Each phase is squared by a NAND gated by EN and an inverter, so the products see rail-to-rail
* pulses, and everything behind them rests while the oscillator is off.
XBI1 i_b I i_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stacked, about 4 fF on the phase
XBI2 i_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the phase nmos
XBI3 i_b I VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ threshold near VDD/2 against the stacked nmos
XBI4 i_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds the output high when off
XBI5 sharp_i i_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ two NAND inputs and a resistor, about 12 fF
XBI6 sharp_i i_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=8.18 ps=8.18 nf=1 $ 2.2x the nmos
XBIB1 ib_b IB ib_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on I
XBIB2 ib_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on I
XBIB3 ib_b IB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XBIB4 ib_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on I
XBIB5 sharp_ib ib_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XBIB6 sharp_ib ib_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=8.18 ps=8.18 nf=1 $ as on I
XBQ1 q_b Q q_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on I
XBQ2 q_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on I
XBQ3 q_b Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XBQ4 q_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on I
XBQ5 sharp_q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XBQ6 sharp_q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=8.18 ps=8.18 nf=1 $ as on I
XBQB1 qb_b QB qb_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on I
XBQB2 qb_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as on I
XBQB3 qb_b QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XBQB4 qb_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on I
XBQB5 sharp_qb qb_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as on I
XBQB6 sharp_qb qb_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=8.18 ps=8.18 nf=1 $ as on I

* PHASE PRODUCTS
* Each NOR takes the leading phase inverted and the lagging phase squared, so it is high from the
* leading phase's rising edge to the lagging phase's: I to Q, Q to IB, IB to QB and QB to I. Rising
* edges alone set the spacings, as at the lanes, and the duty of each phase stays out of them. Every
* pulse starts on the top pmos and ends on the nmos of the lagging phase, so the gate delays cancel
* between wide and narrow.
XPA1 prod_i_q_mid i_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ stack of two pmos, 2x for the stack
XPA2 prod_i_q sharp_q prod_i_q_mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the top device
XPA3 prod_i_q i_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ settles the resistor end within about 30 ps
XPA4 prod_i_q sharp_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as the other nmos
XPB1 prod_q_ib_mid q_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as I to Q
XPB2 prod_q_ib sharp_ib prod_q_ib_mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as I to Q
XPB3 prod_q_ib q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as I to Q
XPB4 prod_q_ib sharp_ib VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as I to Q
XPC1 prod_ib_qb_mid ib_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as I to Q
XPC2 prod_ib_qb sharp_qb prod_ib_qb_mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as I to Q
XPC3 prod_ib_qb ib_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as I to Q
XPC4 prod_ib_qb sharp_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as I to Q
XPD1 prod_qb_i_mid qb_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as I to Q
XPD2 prod_qb_i sharp_i prod_qb_i_mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as I to Q
XPD3 prod_qb_i qb_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as I to Q
XPD4 prod_qb_i sharp_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ as I to Q

* AVERAGING
* wide sums I to Q and IB to QB, narrow sums Q to IB and QB to I.
XRW1 prod_i_q wide VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ 6.5 kOhm, 0.5 ns with the capacitor
XRW2 prod_ib_qb wide VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ as XRW1
XRN1 prod_q_ib narrow VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ as XRW1
XRN2 prod_qb_i narrow VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ as XRW1
XCW wide VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=8 $ 0.16 pF, pole near 300 MHz, far above the loop's crossing
XCN narrow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=8 $ as XCW

* BIAS
XRBIAS VDD bias VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 56 kOhm, about 20 uA
XBIASOFF bias en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ every current off while EN is low
XMBIAS bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ long, for the mirrors below
XMPBIASN pbias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 20 uA into the pmos diode
XMPBIAS pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ lvt, a regular pmos this long leaves the tail in triode

* BALANCE INTEGRATOR
* The product sums sit near a quarter of VDD, so the pair is pmos, lvt for headroom. A wider I to Q
* spacing raises wide over narrow, which raises CORP against CORN and narrows it again.
XMTAIL tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 20 uA
XMWIDE CORN wide tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ large against offset
XMNARROW CORP narrow tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XMWIDE
XMLOADP CORP level VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ long, high output resistance
XMLOADN CORN level VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMLOADP
XCDIFF CORP CORN sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 0.04 pF across, balance loop crossing near 50 MHz at tt
XCORP CORP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 0.05 pF, the common level settles within a few ns
XCORN CORN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XCORP

* COMMON LEVEL
* CORP and CORN are each compared with half, and the pair currents are mirrored to the loads' gate,
* so the outputs' common level stays at mid-scale while their difference integrates.
XMCTAILP cm_tail_p bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 20 uA
XMCTAILN cm_tail_n bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 20 uA
XMCORP mirror CORP cm_tail_p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ lvt for headroom at VDD/2
XMCHALFP VDD half cm_tail_p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XMCORP
XMCORN mirror CORN cm_tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XMCORP
XMCHALFN VDD half cm_tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XMCORP
XMMIRROR mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 20 uA at balance, short for a fast mirror
XMMIRRORB level mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2:1, 10 uA into the loads' diode
XMLEVEL level level VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as each load, 10 uA at balance

.ends qservo
