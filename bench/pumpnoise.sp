* sokclk pump noise bench: bias and cp with UP and DN both held on, the output current noise at VCP
.include header.spice
.include cells.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* BLOCKS
xbias vdd 0 en ibcp ibvco bias
xcp high low high low ibcp en low vcp vdd 0 cp
XMtail ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ oscillator tail mirror as the IBVCO load

* OUTPUT
* The coil holds VCP at VDD/2 and takes the up and down mismatch at DC, and it adds no noise. The noise is
* referred to the current source Iprobe at VCP, so the figure is the pump's own output current noise.
Vmiddle middle 0 {vdd/2}
Lhold middle vcp 1e3
Iprobe 0 vcp dc 0 ac 1
cwire_vcp vcp 0 5f

.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
op
print v(vcp) i(vmiddle)
noise v(vcp) iprobe dec 20 1e3 1e11
setplot previous
wrdata wave.txt inoise_spectrum onoise_spectrum
.endc
.end
