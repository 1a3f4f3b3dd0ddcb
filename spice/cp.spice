.subckt cp UP UPB DN DNB IBCP EN HOLD VCP VDD VSS

* CONTROL LOGIC
XMHP hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static logic, minimum size
XMHN hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ static logic, minimum size
XMSP1 stop EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static logic, minimum size
XMSP2 stop hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static logic, minimum size
XMSN1 stop EN stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ double width for the series pair
XMSN2 stack hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ double width for the series pair
XMRP run stop VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ static logic, minimum size
XMRN run stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ static logic, minimum size

* REFERENCE
* Every mirror ratio below is built from this 5 uA single-finger unit and its cascode.
* Multi-finger devices fall into other model bins at the corners and would skew the ratios.
* A unit is repeated by the kit's multiplier m, and mult gives the kit's mismatch of the m units together.
XMREF reference_mid IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4 $ four units, 20 uA from IBCP
XMREFC IBCP cascode_n reference_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4 $ four cascode units

* CASCODE BIAS
XMAN cascode_p IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ about 1.6 uA, only sets the cascode levels
XMAP cascode_p cascode_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak diode, leaves about 0.23 V on the up mirror
XMAC cascode_n cascode_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ copy of the diode current
XMND cascode_n cascode_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak diode, leaves about 0.18 V on the down mirror

* ENABLE GATING
XMNG cascode_n_run run cascode_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ passes a static level
XMNO cascode_n_run stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ minimum size, turns the NMOS cascodes off
XMPG cascode_p_run stop cascode_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ passes a static level
XMPO cascode_p_run run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum size, turns the PMOS cascodes off
XMRO up_gate run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum size, turns the up mirror off

* STEERING GATES
* UP and DN pass to the switch gates through transmission gates, so that a stopped pump keeps both sources on the
* dummy whatever the PFD does. All four paths have the same structure, which keeps the PFD's UP against DN skew.
XMGOUN upb_gated run UPB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ the up switches are four times the down switches, and so are their gates
XMGOUP upb_gated stop UPB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ twice the nmos for an even on resistance
XMGOUC upb_gated run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds the output up switch off, static
XMGDUN up_gated run UP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as the output up path
XMGDUP up_gated stop UP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ same as the output up path
XMGDUC up_gated stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ holds the dummy up switch on, static
XMGODN dn_gated run DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ an RC of the switch gate near that of the up paths
XMGODP dn_gated stop DN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos for an even on resistance
XMGODC dn_gated stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ holds the output down switch off, static
XMGDDN dnb_gated run DNB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as the output down path
XMGDDP dnb_gated stop DNB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as the output down path
XMGDDC dnb_gated run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds the dummy down switch on, static

* DOWN SOURCE
XMDN down_mid IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=40 mult=40 $ forty units for ten times the reference
XMDNC down_common cascode_n_run down_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=40 mult=40 $ forty cascode units

* UP SOURCE
XMPS up_sink_mid IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit, 5 uA into the up reference
XMPSC up_gate cascode_n_run up_sink_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one cascode unit
XMPR up_reference_mid up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one 5 uA unit, its high threshold leaves room for the wide-swing connection
XMPRC up_gate cascode_p_run up_reference_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ low threshold keeps the cascode out of the up headroom
XMUP up_mid up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=40 mult=40 $ forty units for 200 uA
XMUPC up_common cascode_p_run up_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=40 mult=40 $ forty cascode units

* STEERING
* The up switches sit in their own n-well tied to up_common, and the down switches are low-threshold
* devices. Both changeovers move toward mid-rail and match, which removes most of the static offset.
XMUO VCP upb_gated up_common up_common sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ drops about 40 mV at VDD - 0.4 V
XMUD dummy up_gated up_common up_common sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ same as the output switch
XMDO VCP dn_gated down_common VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ low threshold, see above
XMDD dummy dnb_gated down_common VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ same as the output switch

* DUMMY BUFFER
* The dummy must sink or source the up and down mismatch while both sources are steered to it.
* A single stage would leave about 1/gm of output resistance and several millivolts of error, so a class A second stage follows.
XMFNT tail_n IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 2.5 uA tail
XMFN1 fold_top_left dummy tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ low threshold lowers the input floor
XMFN2 fold_top_right VCP tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ low threshold lowers the input floor
XMFPT tail_p up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ half an up unit, about 2.5 uA
XMFP1 fold_bottom_left dummy tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ low threshold raises the input ceiling
XMFP2 fold_bottom_right VCP tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ low threshold raises the input ceiling
XMFT1 fold_top_left up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ half an up unit, about 2.5 uA
XMFT2 fold_top_right up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ half an up unit, about 2.5 uA
XMFTC1 first_left cascode_p_run fold_top_left VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one cascode unit
XMFTC2 first_right cascode_p_run fold_top_right VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one cascode unit
XMFBC1 first_left cascode_n_run fold_bottom_left VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one cascode unit
XMFBC2 first_right cascode_n_run fold_bottom_right VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one cascode unit
XMFB1 fold_bottom_left first_left VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit, wide-swing mirror
XMFB2 fold_bottom_right first_left VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit, wide-swing mirror
XMOS dummy first_right VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2 $ two units so the second stage gate sits at the mirror voltage
XMOL dummy up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ one up unit, 5 uA covers the largest mismatch
XRZ first_right miller VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 k, well above 1/gm of the second stage
XCC miller dummy sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF Miller capacitor
XCD dummy VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF takes the steering edges

* HOLD DIVIDER
XMHT divider_top hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ four times the footer width to match its on resistance
XRT divider_top half VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 k, 18 uA only in hold
XRB half divider_bottom VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ equal to the top resistor
XMHB divider_bottom HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small against 50 k
XMTN VCP HOLD half VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small against 50 k
XMTP VCP hold_b half VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the NMOS width for an even on resistance

.ends cp
