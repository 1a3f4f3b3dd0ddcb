* sokclk settling run: transistor bias, pfd, cp and lpf around a behavioural oscillator and divider
.include header.spice
.include cells.spice
.include run.spice
.include divider.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0

* REFERENCE THROUGH 50 OHM
* First edge at 2 ns, so a run that ends on a whole reference period can be continued by another.
Vrefsource refsource 0 pulse(0 {vdd} 2n 30p 30p {4n-30p} 8n)
Rref refsource ref 50

* LOOP ON TRANSISTORS
xbias vdd 0 en ibcp ibvco bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibcp en low pump vdd 0 cp
Vpump pump vcp 0 $ ammeter, positive into the filter
xlpf vcp vctrl 0 lpf

* The oscillator tail mirror stands as the load of the IBVCO output.
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The XSPICE oscillator runs at the divided frequency, taken from the tuning curve of the searched
* code (divider.spice), and places every edge as an event that the analog steps must land on. The
* bridge ramp ends on a breakpoint, and the kit inverters after it give the edge that the step
* control resolves as it does the PFD's own.
Cport vctrl 0 {cport} $ control port of the oscillator, as measured on the vco at VDD/2
Adivider vctrl divided_digital divider_osc
Abridge [divided_digital] [divided] divider_bridge
.model divider_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
XMPS sharp divided vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the counters' FB pre-driver
XMNS sharp divided 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the counters' FB pre-driver
XMPF fb sharp vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.192 as=2.192 pd=15.7 ps=15.7 $ as the counters' FB driver
XMNF fb sharp 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as the counters' FB driver
Cwire fb 0 8f $ wire from the counters to the pfd, as in the pll level

* STARTING STATE
* The PFD starts cleared, as after a reset, because every run starts 2 ns before a REF edge.
.ic v(vcp)={vcp} v(vctrl)={vctrl} v(xlpf.damping)={damping}
.ic v(xpfd.up_set_n)={vdd} v(xpfd.dn_set_n)={vdd} v(xpfd.up_armed)={vdd} v(xpfd.dn_armed)={vdd}
.option method=trap
* The starting state is set by .ic, so this deck takes no guess.
* guess: none

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(fb) v(vctrl) v(divided) v(vcp) v(xlpf.damping) v(up) v(dn) i(vpump) v(upb) v(dnb)
set num_threads=1
run
wrdata wave.txt v(ref) v(fb) v(vctrl) v(divided) v(vcp) v(xlpf.damping) v(up) v(dn) i(vpump) v(upb) v(dnb)
rusage all
.endc
.end
