.subckt lpf VCP VCTRL VSS

* RESISTORS
XR2 VCP damping VSS sky130_fd_pr__res_high_po w=1.41 l=57.85 $ 13.6 k with heads, width shared with the bias R1 so the corners track
XR3 VCP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=37 $ 8.8 k with heads

* CAPACITORS
XC1 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=18.91 $ 0.73 pF
XC3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.10 pF, the oscillator port adds 0.39 to 0.54 pF; kept to filter the 2f ripple of the varactor wells
XC2 damping VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29.01 m=28 mult=28 $ 47.6 pF as 28 units of 1.70 pF

.ends lpf
