* sokclk oscillator control port: the vco deck with a small VCTRL step while it oscillates
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice
.include vco_deck.spice

* Loads as in the tuning runs
cload_pre pre 0 5f
Vmc mc 0 0

.csparam vbefore={vctrl-vstep/2}
.csparam vafter={vctrl+vstep/2}
.csparam tstep={tstep}

.ic v(outp)={cm+0.0025} v(outn)={cm-0.0025}
.option method=trap
* guess: .option srcsteps=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* The deck's Vctrl is a DC source, so the step is laid on it here. A 100 ps ramp keeps the tank
* undisturbed while the charge flows.
let points = vector(6)
let points[0] = 0
let points[1] = vbefore
let points[2] = tstep
let points[3] = vbefore
let points[4] = tstep + 100e-12
let points[5] = vafter
alter @vctrl[pwl] = points

save v(outp) v(outn) v(vctrl) i(vctrl)
run
wrdata wave.txt v(outp) v(outn) v(vctrl) i(vctrl)
.endc
.end
