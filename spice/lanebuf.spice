.subckt lanebuf I IB Q QB LI LIB LQ LQB VDD VSS

* CHAINS
xchain_i I LI VDD VSS lanebuf_chain
xchain_ib IB LIB VDD VSS lanebuf_chain
xchain_q Q LQ VDD VSS lanebuf_chain
xchain_qb QB LQB VDD VSS lanebuf_chain

.ends lanebuf

.subckt lanebuf_chain IN OUT VDD VSS

* INPUT STAGE
xmn_input middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 $ near full swing on the output stage gates at ss, fanout about 5
xmp_input middle IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1 $ 2x the nmos, sets the lane duty together with the output stage

* OUTPUT STAGE
xmn_output OUT middle VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.15 ad=1.247 as=1.8705 pd=9.76 ps=14.64 nf=4 $ 200 fF to ground within a half period at ss, lvt for less gate load per mA
xmp_output OUT middle VDD VDD sky130_fd_pr__pfet_01v8 w=18.5 l=0.15 ad=2.6825 as=4.02375 pd=19.66 ps=29.49 nf=4 $ 2.2x the nmos, duty centered between ss and ff, four fingers halve the drain load

.ends lanebuf_chain
