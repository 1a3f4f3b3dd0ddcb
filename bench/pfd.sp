* sokclk PFD bench: equal REF and FB edges, the pfd loaded by the pump
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0

* REF AND FB THROUGH 50 OHM
Vrefsource refsource 0 pulse(0 {vdd} 2n 30p 30p {4n-30p} 8n)
Rref refsource ref 50
Vfbsource fbsource 0 pulse(0 {vdd} 2n 30p 30p {4n-30p} 8n)
Rfb fbsource fb 50

* BLOCKS
xbias vdd 0 en ibcp ibvco bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb ibcp en low vcp vdd 0 cp
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ oscillator tail mirror as the IBVCO load

* WIRING AND OUTPUT
cwire_ref ref 0 6f
cwire_fb fb 0 8f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_vcp vcp 0 5f
Vforce vcp 0 {vdd/2}

* The PFD starts cleared, as after a reset.
.ic v(xpfd.up_set_n)={vdd} v(xpfd.dn_set_n)={vdd} v(xpfd.up_armed)={vdd} v(xpfd.dn_armed)={vdd}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vforce)
run
wrdata wave.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vforce)
.endc
.end
