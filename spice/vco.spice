.subckt vco OUTP OUTN VCTRL B0 B1 B2 B3 IBVCO EN VDD VSS

* CROSS-COUPLED PAIRS
XP1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.18 ad=13.92 as=14.5 pd=109.92 ps=114.5 nf=48 $ W for a small-signal loop gain near 2.9 at ss, regular Vt and short L keep the pair capacitance and its drift low
XP2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.18 ad=13.92 as=14.5 pd=109.92 ps=114.5 nf=48 $ W for a small-signal loop gain near 2.9 at ss, regular Vt and short L keep the pair capacitance and its drift low
XN1 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.18 ad=11.6 as=12.18 pd=91.6 ps=96.18 nf=40 $ W sets gm at 0.75 mA, L 0.18 cuts gds
XN2 OUTN OUTP tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.18 ad=11.6 as=12.18 pd=91.6 ps=96.18 nf=40 $ W sets gm at 0.75 mA, L 0.18 cuts gds

* TAIL MIRROR
XREFERENCE IBVCO IBVCO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nf=4 $ one unit carries the 50 uA bias
XTAIL tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=1 ad=69.6 as=70.76 pd=514.8 ps=523.38 nf=120 $ 30 units for the 1.5 mA tail

* ENABLE
XENP disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum logic inverter
XENN disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum logic inverter
XPASSN IBVCO EN mirror_in VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ wide, its resistance is small beside the filter's
XPASSP IBVCO disable mirror_in VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ wide, its resistance is small beside the filter's
XOFF mirror disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ only discharges the tail gate

* FAST START
* For about 140 ns after EN rises a switch bypasses the tail gate filter, so the 4 pF charges from the
* reference in under 100 ns instead of over several time constants of the filter. A disable empties
* the delay within a few ns, so a restart gets the same bypass.
XDELAY EN en_slow VSS sky130_fd_pr__res_high_po w=0.35 l=215.4 $ 200 kOhm, with the 1 pF a 200 ns delay
XCDELAY en_slow VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XRESET en_slow disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ empties the delay when EN falls
XLATEP1 late_n en_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum logic inverter
XLATEN1 late_n en_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum logic inverter
XLATEP2 late late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum logic inverter
XLATEN2 late late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum logic inverter
XKICKP1 kick_mid disable VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.26 ps=3.26 nf=1 $ NOR of disable and late, series pmos twice the inverter's
XKICKP2 kick late kick_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.26 ps=3.26 nf=1 $ NOR of disable and late, series pmos twice the inverter's
XKICKN1 kick disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ NOR of disable and late
XKICKN2 kick late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ NOR of disable and late
XBYPASS mirror_in kick mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 1 kOhm on, small beside the reference's output

* TAIL GATE FILTER
* The bias chain's noise reaches the tail 30 times larger and the tail current pulls the frequency,
* so the tail gate is low-passed near 500 kHz with its own 4 pF. Its 0.32 us time constant is
* short beside the 32.77 us counting window that follows EN.
XFILTER mirror_in mirror VSS sky130_fd_pr__res_high_po w=0.35 l=86.2 $ 80 kOhm against the 4 pF tail gate

* VARACTOR BIAS
XDIVIDER1 VDD bias_high VSS sky130_fd_pr__res_high_po w=0.35 l=8.08 $ 7.5 kOhm of a 150 kOhm string, 12 uA
XDIVIDER2 bias_high bias_middle VSS sky130_fd_pr__res_high_po w=0.35 l=40.38 $ 37.5 kOhm of a 150 kOhm string, 12 uA
XDIVIDER3 bias_middle bias_low VSS sky130_fd_pr__res_high_po w=0.35 l=43.62 $ 40.5 kOhm of a 150 kOhm string, 12 uA
XDIVIDER4 bias_low VSS VSS sky130_fd_pr__res_high_po w=0.35 l=69.46 $ 64.5 kOhm of a 150 kOhm string, 12 uA

* VARACTORS
* Wells sit on VCTRL and gates on the taps. Raising VCTRL lowers the capacitance.
* vm counts parallel 2 x 0.25 um units. Short units keep Q above 5 in the transition.
XCC1P OUTP gate1_p sky130_fd_pr__cap_mim_m3_1 w=20.18 l=20.18 $ about five times the varactor maximum
XV1P gate1_p VCTRL VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=32 $ 32 units set the gain at the low end of the window
XRG1P gate1_p bias_low VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XCC1N OUTN gate1_n sky130_fd_pr__cap_mim_m3_1 w=20.18 l=20.18 $ about five times the varactor maximum
XV1N gate1_n VCTRL VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=32 $ 32 units set the gain at the low end of the window
XRG1N gate1_n bias_low VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XCC2P OUTP gate2_p sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 $ about five times the varactor maximum
XV2P gate2_p VCTRL VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=17 $ 17 units set the gain around VDD/2
XRG2P gate2_p bias_middle VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XCC2N OUTN gate2_n sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 $ about five times the varactor maximum
XV2N gate2_n VCTRL VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=17 $ 17 units set the gain around VDD/2
XRG2N gate2_n bias_middle VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XCC3P OUTP gate3_p sky130_fd_pr__cap_mim_m3_1 w=18.96 l=18.96 $ about five times the varactor maximum
XV3P gate3_p VCTRL VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=28 $ 28 units set the gain at the high end of the window
XRG3P gate3_p bias_high VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XCC3N OUTN gate3_n sky130_fd_pr__cap_mim_m3_1 w=18.96 l=18.96 $ about five times the varactor maximum
XV3N gate3_n VCTRL VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=28 $ 28 units set the gain at the high end of the window
XRG3N gate3_n bias_high VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank

* FIXED CAPACITOR
XCFIX OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.94 l=11.94 $ sets the top of the band near 4.45 GHz

* CAPACITOR BANK
* Off plates rest at bias_low instead of VDD to keep the swing across a switch
* gate below about 1.5 V.
XBANKP0 plate_bias0 B0 bias_low VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum logic inverter
XBANKN0 plate_bias0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum logic inverter
XCB0P OUTP plate0_p sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69 $ 1x weight, about 18 fF differential
XCB0N OUTN plate0_n sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69 $ 1x weight, about 18 fF differential
XSW0 plate0_p B0 plate0_n VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.32 as=2.9 pd=18.32 ps=22.9 nf=8 $ 1x weight, branch Q about 35
XRB0P plate0_p plate_bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XRB0N plate0_n plate_bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank

XBANKP1 plate_bias1 B1 bias_low VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum logic inverter
XBANKN1 plate_bias1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum logic inverter
XCB1P OUTP plate1_p sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 $ 2x weight, about 36 fF differential
XCB1N OUTN plate1_n sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 $ 2x weight, about 36 fF differential
XSW1 plate1_p B1 plate1_n VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=4.64 as=5.22 pd=36.64 ps=41.22 nf=16 $ 2x weight, branch Q about 35
XRB1P plate1_p plate_bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XRB1N plate1_n plate_bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank

XBANKP2 plate_bias2 B2 bias_low VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum logic inverter
XBANKN2 plate_bias2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum logic inverter
XCB2P OUTP plate2_p sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49 $ 4x weight, about 72 fF differential
XCB2N OUTN plate2_n sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49 $ 4x weight, about 72 fF differential
XSW2 plate2_p B2 plate2_n VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=9.28 as=9.86 pd=73.28 ps=77.86 nf=32 $ 4x weight, branch Q about 35
XRB2P plate2_p plate_bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XRB2N plate2_n plate_bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank

XBANKP3 plate_bias3 B3 bias_low VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum logic inverter
XBANKN3 plate_bias3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum logic inverter
XCB3P OUTP plate3_p sky130_fd_pr__cap_mim_m3_1 w=13.42 l=13.42 $ 8x weight, about 144 fF differential
XCB3N OUTN plate3_n sky130_fd_pr__cap_mim_m3_1 w=13.42 l=13.42 $ 8x weight, about 144 fF differential
XSW3 plate3_p B3 plate3_n VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=18.56 as=19.14 pd=146.56 ps=151.14 nf=64 $ 8x weight, branch Q about 35
XRB3P plate3_p plate_bias3 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank
XRB3N plate3_n plate_bias3 VSS sky130_fd_pr__res_high_po w=0.35 l=64.24 $ 60 kOhm barely loads the tank

.ends vco
