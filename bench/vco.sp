* sokclk oscillator bench: vco and coil loaded by vcobuf, qdiv, prescaler and counters
.include header.spice
.include cells.spice
.include run.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Ven en 0 {vdd}
Vrstn rstn 0 pwl(0 0 {treset} 0 {treset+30p} {vdd})

* M = 8, A = 0
Vm3 m3 0 {vdd}
Vlow low 0 0

* BIAS AND PUMP, PUMP HELD
xbias vdd 0 en ibcp ibvco bias
xcp low vdd low vdd ibcp en vdd vcp vdd 0 cp

* OSCILLATOR
xvco outp outn vctrl b0 b1 b2 b3 ibvco en vdd 0 vco
xcoil outp outn 0 coil
xvcobuf outp outn ckp ckn ckpre vdd 0 vcobuf

* DIVIDERS
xprescaler ckpre mc pre vdd 0 prescaler
xcounters pre mc fb fb8 low low low m3 low low low rstn vdd 0 counters
xqdiv ckp ckn i ib q qb vdd 0 qdiv

* LOADS
* The phase drivers and the PFD input are taken as their gate capacitance until the whole deck is run.
cload_i i 0 8f
cload_ib ib 0 8f
cload_q q 0 8f
cload_qb qb 0 8f
cload_fb fb 0 10f
cload_fb8 fb8 0 10f

.ic v(outp)={vdd/2+0.05} v(outn)={vdd/2-0.05}
.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn) v(fb)
run
wrdata wave.txt v(outp) v(outn) v(fb)
.endc
.end
