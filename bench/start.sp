* sokclk start bench: oscillator, vcobuf and clkgen from rest, enabled, disabled for 20 ns and enabled again
.include header.spice
.include cells.spice
.include run.spice
.include clkgen.spice
.include clock_path.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_vcobuf vdd_vcobuf vdd 0

* CONTROLS
* The bias runs throughout. EN of the oscillator rises at ton, falls at toff and rises again 20 ns later.
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Ven_bias en_bias 0 {vdd}
Ven_vco en_vco 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {toff} {vdd} {toff+100p} 0 {toff+20n} 0 {toff+20.1n} {vdd})
Vlow low 0 0

* BIAS
* The pump's input mirror device is the load of the IBCP output.
xbias vdd 0 en_bias ibcp ibvco bias
XMpump ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR
xvco outp outn vctrl b0 b1 b2 b3 ibvco en_vco vdd 0 vco
xcoil outp outn 0 coil
xvcobuf outp outn corp corn ckp ckn ckpre vdd_vcobuf 0 vcobuf

* PRESCALER
xprescaler ckpre low pre vdd 0 prescaler
cload_pre pre 0 5f

* OPERATING POINT
* Newton alone fails at ff on the AC-coupled varactor gates, so the oscillator's bias nodes are seeded at
* their design values and the tank near VDD, where it rests with the tail off.
.include vco_seed.spice
.nodeset v(outp)={vdd-0.05} v(outn)={vdd-0.05}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7
save v(en_vco) v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvco.mirror) v(corp) v(corn)
run
wrdata wave.txt v(en_vco) v(outp) v(outn) v(ckp) v(ckn) v(xclkgen.phase_i) v(xclkgen.phase_ib) v(xclkgen.phase_q) v(xclkgen.phase_qb) v(li0) v(lib0) v(lq0) v(lqb0) v(li1) v(lib1) v(lq1) v(lqb1) v(li2) v(lib2) v(lq2) v(lqb2) v(li3) v(lib3) v(lq3) v(lqb3) v(xvco.mirror) v(corp) v(corn)
.endc
.end
