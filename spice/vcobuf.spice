.subckt vcobuf INP INN CORP CORN CKP CKN CKPRE VDD VSS

* INPUT COUPLING
XCINP INP in_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, many times the inverter gate
XCINN INN in_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, many times the inverter gate

* SELF-BIASED INVERTERS
* Every inverter keeps the 1:3 ratio of the first stage. The level set by the
* feedback resistor then sits at the trip point of each stage and the duty cycle
* stays near 50 %.
XFIRSTPP first_p in_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ smallest stage with gain at 4.5 GHz at ss
XFIRSTNP first_p in_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ smallest stage with gain at 4.5 GHz at ss
XRFP first_p in_p VSS sky130_fd_pr__res_high_po w=0.35 l=42.7 $ 40 kOhm, far above the inverter output resistance
XFIRSTPN first_n in_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ smallest stage with gain at 4.5 GHz at ss
XFIRSTNN first_n in_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ smallest stage with gain at 4.5 GHz at ss
XRFN first_n in_n VSS sky130_fd_pr__res_high_po w=0.35 l=42.7 $ 40 kOhm, far above the inverter output resistance

* GAIN STAGES
XSECONDPP second_p first_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ fan-out of 1.5 keeps the gain up
XSECONDNP second_p first_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fan-out of 1.5 keeps the gain up
XSECONDPN second_n first_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ fan-out of 1.5 keeps the gain up
XSECONDNN second_n first_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fan-out of 1.5 keeps the gain up

* THIRD STAGES
* A third inverter on each side gives the gain that the drivers need at 1.1 times the ss bank top.
* Two stages left CKP at 0.2 to 1.6 V there and a prescaler clock that did not toggle.
XTHIRDPP third_p second_p VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ drives two drivers, fan-out of two
XTHIRDNP third_p second_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives two drivers, fan-out of two
XTHIRDPN third_n second_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ drives two drivers, fan-out of two
XTHIRDNN third_n second_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives two drivers, fan-out of two

* CLOCK DRIVERS
XDRIVEPP CKP third_p VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz
XDRIVENP CKP third_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz
XDRIVEPN CKN third_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz
XDRIVENN CKN third_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz

* CORRECTION
* A weak inverter from CORP to in_p, and from CORN to in_n, moves that input's bias against the
* stage's trip point, so a higher CORP shortens the high time of CKP and a higher CORN that of CKN.
* Moving them apart moves CKN against CKP and with it the I to Q spacing; moving both moves the duty
* of every phase. The lvt pmos puts the injectors' own trip point near the stage's, about VDD/2, where
* the servo holds CORP and CORN while the oscillator is off.
XINJPP in_p CORP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long and weak, about 1 uA, 30 deg of I to Q a volt of CORP against CORN
XINJNP in_p CORP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ trip point near VDD/2 with the lvt pmos
XINJPN in_n CORN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on the P side
XINJNN in_n CORN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as on the P side

* PRESCALER CLOCK
* CKPRE has its own coupling and chain from INN, ahead of the correction, so the servo does not move
* the prescaler clock. The same coupling and first stage on INP keep the tank's load balanced.
XCPRE INN pre_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as the clock inputs
XPREFIRSTP pre_first pre_in VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the clock path's first stage
XPREFIRSTN pre_first pre_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the clock path's first stage
XRPRE pre_first pre_in VSS sky130_fd_pr__res_high_po w=0.35 l=42.7 $ as the clock path's feedback resistor
XPRESECONDP pre_second pre_first VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the clock path
XPRESECONDN pre_second pre_first VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the clock path
XPRETHIRDP pre_third pre_second VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ as the clock path, fan-out of one here
XPRETHIRDN pre_third pre_second VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as the clock path, fan-out of one here

* The prescaler's clocked lvt devices keep leaking unless its clock reaches the rails, and a short
* low phase cuts its precharge, so this driver is as strong as the CKP and CKN drivers.
XPREP CKPRE pre_third VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ as the CKN driver, for about 18 fF of prescaler clock gates
XPREN CKPRE pre_third VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as the CKN driver, for about 18 fF of prescaler clock gates

* balance on INP
XCBAL INP balance_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ same load on INP as XCPRE on INN
XBALP balance_first balance_in VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the prescaler chain's first stage
XBALN balance_first balance_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the prescaler chain's first stage
XRBAL balance_first balance_in VSS sky130_fd_pr__res_high_po w=0.35 l=42.7 $ as the prescaler chain
XBALLOADP balance_load balance_first VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ gate load of the prescaler chain's second stage
XBALLOADN balance_load balance_first VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ gate load of the prescaler chain's second stage

.ends vcobuf
