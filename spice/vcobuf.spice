.subckt vcobuf INP INN CKP CKN CKPRE VDD VSS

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
XSECONDPP second_p first_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ fan-out of one keeps the gain up
XSECONDNP second_p first_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fan-out of one keeps the gain up
XSECONDPN second_n first_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ fan-out of one keeps the gain up
XSECONDNN second_n first_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ fan-out of one keeps the gain up

* CLOCK DRIVERS
XDRIVEPN CKP second_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz
XDRIVENN CKP second_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz
XDRIVEPP CKN second_p VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz
XDRIVENP CKN second_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the 15 fF divider input at 4.5 GHz

* PRESCALER DRIVER
* The prescaler clock is taken from CKN through two inverters, so that it reaches the rails at ss.
* Its clocked lvt devices leak with a partial swing, and the divider then miscounts.
XPREINP pre_mid CKN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ a third of the driver it feeds, small load on CKN
XPREINN pre_mid CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ a third of the driver it feeds, small load on CKN
XPREP CKPRE pre_mid VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ as the CKP and CKN drivers, the prescaler clock gates are about 18 fF
XPREN CKPRE pre_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as the CKP and CKN drivers, the prescaler clock gates are about 18 fF
XDUMMYP dummy CKP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same gate load on CKP as the prescaler inverter on CKN
XDUMMYN dummy CKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same gate load on CKP as the prescaler inverter on CKN

.ends vcobuf
