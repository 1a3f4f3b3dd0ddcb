* sokclk quadrature bench, tank runs: the quad deck without the clock path
.include header.spice
.include cells.spice
.include run.spice
.include quad_core.spice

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
