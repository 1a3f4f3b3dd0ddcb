.subckt lpf VCP VCTRL VSS

* RESISTORS
XR2 VCP damping VSS sky130_fd_pr__res_high_po w=1.41 l=57.85 $ 13.6 k with heads, width shared with the bias R1 so the corners track
XR3 VCP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=37 $ 8.8 k with heads

* CAPACITORS
XC1 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=18.91 $ 0.73 pF
XC3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.10 pF, the oscillator port adds 0.39 to 0.54 pF; kept to filter the 2f ripple of the varactor wells
* C2 of 47.6 pF as 28 units of 1.70 pF
XC2_1 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_2 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_3 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_4 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_5 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_6 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_7 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_8 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_9 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_10 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_11 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_12 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_13 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_14 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_15 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_16 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_17 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_18 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_19 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_20 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_21 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_22 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_23 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_24 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_25 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_26 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_27 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01
XC2_28 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01

.ends lpf
