* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_vcobuf vdd_vcobuf vdd 0

* STATIC CONTROLS
* Monitor powered down (MSEL = 00), prescaler held at divide by 4.
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Ven en_vco 0 {vdd}
Vlow low 0 0

* BIAS
* The pump's input mirror device is the load of the IBCP output.
xbias vdd 0 en_vco ibcp ibvco bias
XMpump ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR
xvco outp outn vctrl b0 b1 b2 b3 ibvco en_vco vdd 0 vco
xcoil outp outn 0 coil
xvcobuf outp outn corp corn ckp ckn ckpre vdd_vcobuf 0 vcobuf

* PRESCALER
xprescaler ckpre low pre vdd 0 prescaler
cload_pre pre 0 5f

* OPERATING POINT
* The tank and the varactor gates are seeded at their running levels, as in the whole deck, so that
* Newton converges at ff without a guess run.
.include vco_seed.spice
.nodeset v(outp)={cm} v(outn)={cm}

* START IN THE RUNNING STATE
* The tank starts at a rising zero crossing of OUTP with the coil at its peak current, which the two
* sides, held apart by .ic, drive through the coil's 4.67 ohm in the operating point.
.param coil_current={swing/(2*3.14159265*4e9*2e-9)}
.ic v(outp)={cm-coil_current*4.67/2} v(outn)={cm+coil_current*4.67/2}

.option method=trap

