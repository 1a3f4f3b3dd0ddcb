* sokclk pump bench: bias and cp with UP, DN or HOLD held, VCP forced by a source
.include header.spice
.include cells.spice
.include run.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven_bias en_bias 0 {vdd}
Ven en 0 {vdd*enable}
Vhold hold 0 {vdd*hold}
Vup up 0 {vdd*up}
Vupb upb 0 {vdd*(1-up)}
Vdn dn 0 {vdd*down}
Vdnb dnb 0 {vdd*(1-down)}

* BLOCKS
xbias vdd 0 en_bias ibcp ibvco bias
xcp up upb dn dnb ibcp en hold vcp vdd 0 cp

* The oscillator tail mirror stands as the load of the IBVCO output.
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58

* OUTPUT
Vforce vcp 0 {vdd/2}
cwire_vcp vcp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
let vcp_v = v(vcp)
let current_a = i(vforce)
wrdata wave.txt vcp_v current_a
.endc
.end
