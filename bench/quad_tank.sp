* sokclk quadrature bench, tank runs: the quad deck without the clock path
.include header.spice
.include cells.spice
.include run.spice
.include quad_core.spice

* SERVO OUTPUTS AT MID-SCALE
Vcorp corp 0 {vdd/2}
Vcorn corn 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn)
run
wrdata wave.txt v(outp) v(outn)
.endc
.end
