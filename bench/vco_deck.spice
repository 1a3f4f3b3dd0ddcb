* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Ven en 0 {vdd}
Vlow low 0 0

* BIAS
* The pump's input mirror device is the load of the IBCP output.
xbias vdd 0 en ibcp ibvco bias
XMpump ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR
xvco outp outn vctrl b0 b1 b2 b3 ibvco en vdd 0 vco
xcoil outp outn 0 coil
xvcobuf outp outn corp corn ckp ckn ckpre vdd 0 vcobuf
Vcorp corp 0 {vdd/2}
Vcorn corn 0 {vdd/2}

* DIVIDERS
xprescaler ckpre mc pre vdd 0 prescaler
xqdiv ckp ckn i ib q qb vdd 0 qdiv

* LOADS
* Each driven phase carries four lane inputs, the monitor and 150 um of wire
cload_i i 0 75f
cload_ib ib 0 75f
cload_q q 0 75f
cload_qb qb 0 75f
