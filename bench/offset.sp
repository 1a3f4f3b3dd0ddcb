* sokclk pump offset: bias, pfd, cp and lpf at the lock voltage, FB off REF by set errors
.include header.spice
.include cells.spice
.include run.spice
.include clocks.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0

* REFERENCE AND FEEDBACK THROUGH 50 OHM
Rref refsource ref 50
Rfb fbsource fb 50

* PUMP AND FILTER
* The ammeter between pump and filter reads the charge of every period.
xbias vdd 0 en ibcp ibvco bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibcp en low pump vdd 0 cp
Vpump pump vcp 0
xlpf vcp vctrl 0 lpf
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ load of the IBVCO output, as the oscillator mirror
Cport vctrl 0 0.45p $ control port of the oscillator

* ESTIMATED WIRING
* As in the pll level
cwire_ref ref 0 6f
cwire_fb fb 0 8f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_vcp vcp 0 5f

.ic v(pump)={vstart} v(vcp)={vstart} v(vctrl)={vstart} v(xlpf.damping)={vstart}
.ic v(xpfd.up_set_n)={vdd} v(xpfd.dn_set_n)={vdd} v(xpfd.up_armed)={vdd} v(xpfd.dn_armed)={vdd}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(fb) i(vpump) v(vctrl)
run
wrdata wave.txt v(ref) v(fb) i(vpump) v(vctrl)
.endc
.end
