.subckt lanebuf I IB Q QB LI LIB LQ LQB VDD VSS
xmn_i LI I VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=1.566 as=2.349 pd=11.96 ps=17.94 nf=4 $ provisional
xmp_i LI I VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ provisional
xmn_ib LIB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=1.566 as=2.349 pd=11.96 ps=17.94 nf=4 $ provisional
xmp_ib LIB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ provisional
xmn_q LQ Q VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=1.566 as=2.349 pd=11.96 ps=17.94 nf=4 $ provisional
xmp_q LQ Q VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ provisional
xmn_qb LQB QB VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=1.566 as=2.349 pd=11.96 ps=17.94 nf=4 $ provisional
xmp_qb LQB QB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 nf=4 $ provisional
.ends lanebuf
