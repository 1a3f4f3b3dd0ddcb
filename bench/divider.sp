* sokclk divider bench: vcobuf driven by the tank swing, loaded by the prescaler, counters and qdiv
.include header.spice
.include cells.spice
.include run.spice
.include nodeset.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vdd_vcobuf vdd_vcobuf vdd 0
Vm3 m3 0 {vdd}
Vlow low 0 0
Vrstn rstn 0 pwl(0 0 {treset} 0 {treset+30p} {vdd})
Vcorp corp 0 {vdd/2+correction/2}
Vcorn corn 0 {vdd/2-correction/2}

* TANK SWING
* Each side comes through the tank's own parallel resistance at 4 GHz (2 nH with Q of 10, 500 ohm
* across the pair), so the vcobuf input current loads the sine as it loads the tank.
Vtankp tankp 0 sin({offset} {amplitude} {freq} 0 0 0)
Vtankn tankn 0 sin({offset} {amplitude} {freq} 0 0 180)
Rtankp tankp inp 250
Rtankn tankn inn 250

* DIVIDERS, M = 8, A = 0
xvcobuf inp inn corp corn ckp ckn ckpre vdd_vcobuf 0 vcobuf
xprescaler ckpre mc pre vdd 0 prescaler
xcounters pre mc fb fb8 low low low m3 low low low rstn vdd 0 counters
xqdiv ckp ckn i ib q qb vdd 0 qdiv

* LOADS
* Each driven phase carries four lane inputs, the monitor and 150 um of wire
cload_i i 0 75f
cload_ib ib 0 75f
cload_q q 0 75f
cload_qb qb 0 75f

* PFD and logic inputs
cload_fb fb 0 10f
cload_fb8 fb8 0 10f

.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(inp) v(inn) v(ckp) v(ckn) v(ckpre) v(pre) v(mc) v(fb) v(i) v(q) i(vdd_vcobuf)
run
wrdata wave.txt v(inp) v(inn) v(ckp) v(ckn) v(ckpre) v(pre) v(mc) v(fb) v(i) v(q) i(vdd_vcobuf)
.endc
.end
