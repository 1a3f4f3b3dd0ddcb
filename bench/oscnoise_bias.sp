* sokclk oscillator noise at points of its cycle: tank held, device noise into it
.include header.spice
.include cells.spice
.include held.spice
.include run.spice
.include nodeset.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Ven en 0 {vdd}

* BIAS
xbias vdd 0 en ibcp ibvco bias
XMpump ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR AND BUFFER
* Copies of vco and vcobuf whose tail, varactor gates and buffer inputs are ports. The prescaler
* and qdiv are left out, because their noise reaches the tank only back through three inverters.
xvco outp outn vctrl b0 b1 b2 b3 ibvco en vdd 0 tail gate1_p gate1_n gate2_p gate2_n gate3_p gate3_n vco_held
xvcobuf outp outn corp corn ckp ckn ckpre vdd 0 in_p in_n vcobuf_held
Vcorp corp 0 {vdd/2}
Vcorn corn 0 {vdd/2}
cload_ckp ckp 0 15f
cload_ckn ckn 0 15f
cload_ckpre ckpre 0 18f

* TANK HELD
* The coil is left out, so the tank nodes can sit apart at DC. The noise current into the tank is
* half the difference of the currents into the two sources.
Vtank_p outp 0 {cm}
Vtank_n outn 0 {cm}
Hsense_p sense sense_half Vtank_p 0.5
Hsense_n sense_half 0 Vtank_n -0.5

* BIAS FEEDS
* The AC-coupled gates and buffer inputs and the tail take their voltage at the point of the cycle
* through 1 kH, an open circuit above 1 kHz, so their devices' noise still reaches the tank.
Vfeed_tail feed_tail 0 0
Lfeed_tail feed_tail tail 1k
Vfeed_gate1_p feed_gate1_p 0 0
Lfeed_gate1_p feed_gate1_p gate1_p 1k
Vfeed_gate1_n feed_gate1_n 0 0
Lfeed_gate1_n feed_gate1_n gate1_n 1k
Vfeed_gate2_p feed_gate2_p 0 0
Lfeed_gate2_p feed_gate2_p gate2_p 1k
Vfeed_gate2_n feed_gate2_n 0 0
Lfeed_gate2_n feed_gate2_n gate2_n 1k
Vfeed_gate3_p feed_gate3_p 0 0
Lfeed_gate3_p feed_gate3_p gate3_p 1k
Vfeed_gate3_n feed_gate3_n 0 0
Lfeed_gate3_n feed_gate3_n gate3_n 1k
Vfeed_in_p feed_in_p 0 0
Lfeed_in_p feed_in_p in_p 1k
Vfeed_in_n feed_in_n 0 0
Lfeed_in_n feed_in_n in_n 1k

* COIL
* Held on its own, for the noise of its loss, which does not depend on the point of the cycle.
xcoil coil_p coil_n 0 coil
Vcoil_p coil_p 0 0
Vcoil_n coil_n 0 0
Hcoil_p coil_sense coil_half Vcoil_p 0.5
Hcoil_n coil_half 0 Vcoil_n -0.5

* PROBES
* Test currents in the places of the tail and pair devices, at zero but in one AC run each, give the
* sign with which each path reaches the tank at the point of the cycle. The noise input is a dummy.
Itest_tail tail 0 dc 0 ac 0
Itest_n1 outp tail dc 0 ac 0
Itest_n2 outn tail dc 0 ac 0
Itest_p1 vdd outp dc 0 ac 0
Itest_p2 vdd outn dc 0 ac 0
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* Sparse, because KLU breaks .noise
.option sparse
.include points.spice
.end
