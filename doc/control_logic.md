# Control logic

The control logic is the SystemVerilog in rtl/, with `ctrl` as its top module. It runs on CLK62 (REF/2, 62.5 MHz), starts the oscillator, searches the bank with VCTRL held at VDD/2, detects lock and loss of lock on a window count of FB8 edges, watches the reference from the FB8 side, and holds the registers.

| File | Module | Function |
|---|---|---|
| rtl/ctrl.sv | ctrl | top level, FB8 edge detector, registers and flags |
| rtl/sequencer.sv | sequencer | bias wait, oscillator and HOLD, pump, restart |
| rtl/bank_search.sv | bank_search | binary search and final choice of the code |
| rtl/window_counter.sv | window_counter | FB8 edges counted over a window |
| rtl/lock_detect.sv | lock_detect | lock, running sum and loss of lock |
| rtl/ref_watchdog.sv | ref_watchdog | reference watchdog clocked by FB8 |
| rtl/reset_sync.sv | reset_sync | reset asserted asynchronously, released on the second edge |
| rtl/sync_bit.sv | sync_bit | two-stage synchroniser |

## Clocks and reset

Every flop is clocked by CLK62 except the FB8 side of the watchdog. The reset pin is asserted asynchronously and released through a two-flop reset synchroniser, so the whole CLK62 domain is in reset while CLK62 is stopped. FB8 is asynchronous and enters through a two-stage synchroniser and an edge detector, so at most one FB8 rising edge is counted in any two CLK62 cycles.

The FB8 domain has its own reset synchroniser, held in reset while the counters are (`div_rstn` low).

## Start-up and bank search

After reset CTRL.enable is 1, and the sequence runs on its own:

1. `en_bias` is set on the third CLK62 edge after the reset pin rises, and the logic waits BIAS_WAIT cycles (10 us). EN_BIAS must rise only after every supply pin is within 1.71 to 1.89 V, so the reset of `ctrl` is released only then. With EN_BIAS high while the supply ramps slowly, the bias can settle in a low-current state that its start-up does not leave; a 100 us ramp fails this way with slow transistors and high res and cap at 1.71 V and -40 C, where the pump and the oscillator tail then run at about a third of their current through the bank search (the sokclk datasheet gives the runs under Operating conditions).
2. `en_vco`, `div_rstn` and `hold` are set, and the bank search starts with a fresh window.
3. The binary search tries codes 8, then 4 or 12, and so on, one window each, and keeps the largest code c whose count reaches TARGET. The count falls as the code rises.
4. Codes c and c + 1 are counted for two windows each, and the one whose two-window sum is nearer 2 TARGET is applied.
5. `cal_done` is set, `hold` is released, `en_cp` is set and the window restarts.
6. `locked` is set after two windows in a row within one count of TARGET.

With the default parameters this takes 10 us plus ten windows of 32.77 us, about 338 us, when the loop settles within the first window after the HOLD release. A loop whose first window after the release is more than one count off takes one window more (about 370 us).

No code brackets the target when code 0 sums below 2 TARGET, or when the search ends on code 15 and its sum is above 2 TARGET. The logic then sets `cal_fail`, keeps code 0 or 15, closes the loop and never sets `locked`. STATUS shows state 2 in that case.

Writing 1 to CTRL.restart starts again from step 2 without the bias wait. With CTRL.manual set, the code comes from the BANK register and the search is skipped, so the loop is closed directly after the bias wait or a restart, and `cal_done` stays 0. The manual bit selects the applied code at once.

## Lock and loss of lock

In lock, the logic keeps a running sum of (count - TARGET) from the window after lock is declared. Lock is lost when one window is three counts or more away, or when the sum reaches a magnitude of 2. `locked` then falls in the cycle after the window ends, `lost` is set at the same time and stays set, and acquisition needs two good windows again.

A steady error of e Hz at 4.0 GHz adds 512 e / 4e9 counts a window, so the sum reaches 2 after about 2 x 4e9 / (512 e) windows. That is about 16 windows for 1 MHz and 4 windows for 4 MHz. An error of 12 MHz or more is usually caught within two windows.

## Reference watchdog

When REF stops, CLK62 stops with it, so the watchdog is clocked by FB8, which keeps running with the oscillator. Its parts are:

- A toggle in the CLK62 domain that flips once every eight CLK62 cycles. In lock CLK62 is exactly four FB8 periods, so a toggle that flipped every cycle would always be sampled at one level and read as a dead reference.
- A synchroniser and edge detector for the toggle in the FB8 domain, and a counter of FB8 cycles with no toggle edge. The alarm is set when the counter reaches 4.
- The alarm clears `locked` and sets `lost` and `ref_lost` at once, with no CLK62 edge, and holds the window counter and lock detector in reset.
- The release passes through two CLK62 flops (`ref_stop`). The alarm is held until these flops have taken it, as seen back in the FB8 domain, so the release of `ref_stop` always falls on a CLK62 edge.

On release the window restarts and the lock detector is back in acquisition, so `locked` returns only after two good windows. `lost` and `ref_lost` stay set until they are cleared by writing 1. Because read data is combinational, STATUS can be read while CLK62 is stopped.

## Registers

Bit 7 is reserved in every register and reads 0. Unused addresses read 0.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (write 1, reads 0), 2 manual bank, 4:3 MSEL | 0x01 |
| 1 | BANK | 3:0 manual code on write, applied code on read | 0x00 |
| 2 | DIV | 3:0 M, 6:4 A | 0x08 |
| 3 | STATUS | 0 locked, 1 lost (W1C), 2 ref_lost (W1C), 3 cal_done, 4 cal_fail, 5 div_refused (W1C), 7:6 state | 0x00 |
| 4 | COUNT | 7:0 of the last window count | 0x00 |
| 5 | COUNT | 10:8 of the last window count | 0x00 |

A DIV write with M below 4 or A not below M is refused. DIV keeps its value and STATUS.div_refused is set. The state field is 0 during the bias wait, 1 during the search, 2 while acquiring and 3 in lock. A flag that is set and cleared in the same cycle stays set.

## Verification

| Make target | What it runs | Result |
|---|---|---|
| rtl-check | `verilator --lint-only -Wall`, then Yosys (read_slang, synth, dfflibmap and abc on sky130_fd_sc_hd at tt) | no lint warning, no latch, 783 cells |
| reset-test | Icarus reset test, 14 points with CLK62 and FB8 each running or stopped, every register address read | unknown_outputs = 0 |
| logic-check | Icarus self-check with short parameters (WINDOW 512, TARGET 128, BIAS_WAIT 50) and with the real ones, and a Verilated run of cold start, lock hold and a reference outage | 54 checks in Icarus and 5 Verilated, 0 failures; cold start 337.8 us |
| logic-gates | the reset test and the self-check on the netlist of rtl-check with the kit's functional cell models | unknown_outputs = 0, 0 failures |
| logic-fault | the self-check and the Verilated run on a copy with tests/faults/watchdog_every_cycle.patch | ref_lost rises in lock with REF running |

The self-check drives FB8 from a stand-in oscillator in the testbench. Each code gives 4.45 GHz less 55 MHz a step at VDD/2, and with the pump on a code that reaches 4.0 GHz within 60 MHz locks there exactly after 5 us. It is not the loop model. It covers the search, a shifted bank at both ends, `cal_fail` at both ends, lock, loss by one window and by the running sum (12, 4 and 1 MHz), a reference outage of 20 us with the flags read while CLK62 is stopped, restart, manual bank, and the DIV and STATUS registers.

The reset test counts each unknown output bit once at each point, so unknown_outputs is the total number of X or Z bits seen. Its reset pin falls from X at 0.5 ns, as at power-up.
