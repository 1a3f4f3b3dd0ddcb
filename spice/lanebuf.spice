.subckt lanebuf I IB Q QB LI LIB LQ LQB VDD VSS

* INVERTERS
xmn_i LI I VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ regular threshold, a 92 ps falling edge into 200 fF at ss
xmp_i LI I VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=3.19 as=4.785 pd=23.16 ps=34.74 nf=4 $ 2.2x the nmos, sets the rising edge (100 ps at ss) and its spread, 0.3 ps sigma on a 90 ps node edge at tt
xmn_ib LIB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ as on I
xmp_ib LIB IB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=3.19 as=4.785 pd=23.16 ps=34.74 nf=4 $ as on I
xmn_q LQ Q VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ as on I
xmp_q LQ Q VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=3.19 as=4.785 pd=23.16 ps=34.74 nf=4 $ as on I
xmn_qb LQB QB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.175 pd=11.16 ps=16.74 nf=4 $ as on I
xmp_qb LQB QB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=3.19 as=4.785 pd=23.16 ps=34.74 nf=4 $ as on I

.ends lanebuf
