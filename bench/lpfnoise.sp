* sokclk loop filter noise bench: lpf driven from a high impedance at VCP, the oscillator's control port at VCTRL
.include header.spice
.include cells.spice
.include run.spice

* The return to VDD/2 only gives VCP an operating point, so it is made noiseless. At 1 kHz it is still
* over a thousand times the filter's impedance.
Vmiddle middle 0 {vdd/2}
Rreturn middle vcp 1e12 noisy=0
Ipump 0 vcp dc 0 ac 1

* FILTER AND PORT
xlpf vcp vctrl 0 lpf
cwire_vcp vcp 0 5f
Cport vctrl 0 {cport} $ oscillator control port, measured while it oscillates at this corner

.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
noise v(vctrl) ipump dec 20 1e3 1e9
setplot previous
wrdata wave.txt onoise_spectrum
.endc
.end
