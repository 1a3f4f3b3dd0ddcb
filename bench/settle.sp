* sokclk settling run: transistor bias, pfd, cp and lpf around a behavioural oscillator and divider
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice
.include oscillator.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0

* REFERENCE THROUGH 50 OHM
* First edge at 2 ns, and the divider's first edge 1 ns later.
Vrefsource refsource 0 pulse(0 {vdd} 2n 30p 30p {4n-30p} 8n)
Rref refsource ref 50

* LOOP ON TRANSISTORS
xbias vdd 0 en ibcp ibvco bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibcp en low vcp vdd 0 cp
xlpf vcp vctrl 0 lpf

* The oscillator tail mirror stands as the load of the IBVCO output.
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The phase node holds the oscillator phase against 4.0 GHz in cycles (oscillator.spice feeds it
* from the tuning curve of the searched code). The divider edge rises where the divided phase
* passes a whole number, with edges of about 30 ps.
Cport vctrl 0 {cport} $ control port of the oscillator, as measured on the vco at VDD/2
Cphase phase 0 1n
Bfeedback fbsource 0 v = {vdd/2}*(1 + tanh(100*sin(2*pi*(time*125e6 + v(phase)/32))))
Rfb fbsource fb 50

.ic v(phase)=-12.06 v(vcp)={vstart} v(vctrl)={vstart} v(xlpf.damping)={vstart}
* The PFD starts cleared, as after a reset.
.ic v(xpfd.up_set_n)={vdd} v(xpfd.dn_set_n)={vdd} v(xpfd.up_armed)={vdd} v(xpfd.dn_armed)={vdd}
.option method=trap
* The phase node has no DC path without its .ic, so this deck takes no guess.
* guess: none

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(fb) v(vctrl)
run
wrdata wave.txt v(ref) v(fb) v(vctrl)
.endc
.end
