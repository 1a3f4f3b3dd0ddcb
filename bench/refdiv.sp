* sokclk reference divider: refdiv toggled by the 125 MHz reference through 50 ohm
.include header.spice
.include cells.spice
.include run.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref vdd 0

* REFERENCE THROUGH 50 OHM
Vrefsource refsource 0 pulse(0 {vdd} 2n 30p 30p {4n-30p} 8n)
Rref refsource ref 50

* LOADS
* The wire to pfd and refdiv as in the whole deck, and one logic clock input on CLK62
cwire_ref ref 0 6f
cclk62 clk62 0 10f

xrefdiv ref clk62 vdd_ref 0 refdiv

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(ref) v(clk62) i(vdd_ref)
run
wrdata wave.txt v(ref) v(clk62) i(vdd_ref)
.endc
.end
