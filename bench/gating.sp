* sokclk pump gating: bias, pfd, cp and lpf with the pump stopped by EN and then by HOLD
.include header.spice
.include cells.spice
.include run.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vbias en_bias 0 {vdd}

* CONTROLS
* EN low to 40 ns, then HOLD high to 80 ns, then the pump runs.
Ven ensource 0 pwl(0 0 40n 0 40.03n {vdd})
Vhold holdsource 0 pwl(0 0 40n 0 40.03n {vdd} 80n {vdd} 80.03n 0)
Ren ensource en 50
Rhold holdsource hold 50

* REFERENCE AND FEEDBACK THROUGH 50 OHM
* FB leads REF by 0.5 ns, so DN is high for 0.5 ns of every cycle and UP gives the reset pulse.
Vfbsource fbsource 0 pulse(0 {vdd} 2n 30p 30p {4n-30p} 8n)
Vrefsource refsource 0 pulse(0 {vdd} 2.5n 30p 30p {4n-30p} 8n)
Rfb fbsource fb 50
Rref refsource ref 50

* PUMP AND FILTER
xbias vdd 0 en_bias ibcp ibvco bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibcp en hold vcp vdd 0 cp
xlpf vcp vctrl 0 lpf
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ load of the IBVCO output, as the oscillator mirror

.ic v(vcp)={vdd/2} v(vctrl)={vdd/2} v(xlpf.damping)={vdd/2}
.ic v(xpfd.up_set_n)={vdd} v(xpfd.dn_set_n)={vdd} v(xpfd.up_armed)={vdd} v(xpfd.dn_armed)={vdd}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(fb) v(up) v(dn) v(vcp) v(vctrl) v(en) v(hold)
run
wrdata wave.txt v(ref) v(fb) v(up) v(dn) v(vcp) v(vctrl) v(en) v(hold)
.endc
.end
