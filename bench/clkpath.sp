* sokclk clkpath bench: qdiv, four lanebuf and the powered-down monitor driven by complementary clocks
.include header.spice
.include cells.spice
.include clkgen.spice
.include monitor.spice
.include qservo.spice
.include run.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_clock vdd_clock vdd 0
Vdd_qdiv vdd_qdiv vdd 0
Vdd_lane vdd_lane vdd 0
Vdd_monitor vdd_monitor vdd 0
Vdd_servo vdd_servo vdd 0

* CLOCK SOURCES
* Exactly complementary edges at {freq}, 30 ps from rail to rail, each through 50 ohm
.param period={1/freq}
Vsource_p source_p 0 pulse(0 {vdd} {period/4} 30p 30p {period/2-30p} {period})
Vsource_n source_n 0 pulse({vdd} 0 {period/4} 30p 30p {period/2-30p} {period})
Rsource_p source_p drive_n 50
Rsource_n source_n drive_p 50

* CLOCK DRIVERS
* The CKP and CKN output stage of vcobuf, so qdiv sees the edges it gets in the loop
xdrive_pp ckp drive_p vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ as XDRIVEPP of vcobuf
xdrive_np ckp drive_p 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XDRIVENP of vcobuf
xdrive_pn ckn drive_n vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 nf=1 $ as XDRIVEPN of vcobuf
xdrive_nn ckn drive_n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XDRIVENN of vcobuf

* CLOCK PATH, MONITOR POWERED DOWN
Vmsel msel 0 0
xclkgen ckp ckn msel corp corn li0 lib0 lq0 lqb0 li1 lib1 lq1 lqb1 li2 lib2 lq2 lqb2 li3 lib3 lq3 lqb3
+ msel msel testp testn vdd_qdiv vdd_lane vdd_monitor vdd_servo 0 clkgen

* LANE LOADS
cload_li0 li0 0 200f
cload_lib0 lib0 0 200f
cload_lq0 lq0 0 200f
cload_lqb0 lqb0 0 200f
cload_li1 li1 0 200f
cload_lib1 lib1 0 200f
cload_lq1 lq1 0 200f
cload_lqb1 lqb1 0 200f
cload_li2 li2 0 200f
cload_lib2 lib2 0 200f
cload_lq2 lq2 0 200f
cload_lqb2 lqb2 0 200f
cload_li3 li3 0 200f
cload_lib3 lib3 0 200f
cload_lq3 lq3 0 200f
cload_lqb3 lqb3 0 200f

.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ckp) v(ckn) v(xclkgen.xqdiv.master_p) v(xclkgen.xqdiv.master_n) v(xclkgen.xqdiv.slave_p) v(xclkgen.xqdiv.slave_n) v(xclkgen.phase_i) v(xclkgen.phase_q) v(xclkgen.phase_ib) v(xclkgen.phase_qb)
+ v(li0) v(lq0) v(lib0) v(lqb0) v(li1) v(lq1) v(lib1) v(lqb1) v(li2) v(lq2) v(lib2) v(lqb2) v(li3) v(lq3) v(lib3) v(lqb3)
+ i(vdd_clock) i(vdd_qdiv) i(vdd_lane) i(vdd_monitor)
run
wrdata wave.txt v(ckp) v(ckn) v(xclkgen.xqdiv.master_p) v(xclkgen.xqdiv.master_n) v(xclkgen.xqdiv.slave_p) v(xclkgen.xqdiv.slave_n) v(xclkgen.phase_i) v(xclkgen.phase_q) v(xclkgen.phase_ib) v(xclkgen.phase_qb)
+ v(li0) v(lq0) v(lib0) v(lqb0) v(li1) v(lq1) v(lib1) v(lqb1) v(li2) v(lq2) v(lib2) v(lqb2) v(li3) v(lq3) v(lib3) v(lqb3)
+ i(vdd_clock) i(vdd_qdiv) i(vdd_lane) i(vdd_monitor)
.endc
.end
