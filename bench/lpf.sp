* sokclk loop filter bench: lpf driven by a current at VCP, the oscillator's control port at VCTRL
.include header.spice
.include cells.spice
.include run.spice

* A 1 Tohm return to VDD/2 gives VCP an operating point and is far above the filter's
* impedance over the sweep.
Vmiddle middle 0 {vdd/2}
Rreturn middle vcp 1e12
Ipump 0 vcp dc 0 ac 1

* FILTER AND PORT
xlpf vcp vctrl 0 lpf
cwire_vcp vcp 0 5f
Cport vctrl 0 {cport} $ oscillator control port, measured while it oscillates at this corner

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
let frequency_hz = real(frequency)
let vcp_re = real(v(vcp))
let vcp_im = imag(v(vcp))
let vctrl_re = real(v(vctrl))
let vctrl_im = imag(v(vctrl))
wrdata wave.txt frequency_hz vcp_re vcp_im vctrl_re vctrl_im
.endc
.end
