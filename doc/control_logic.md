# Control logic

The control logic is not built yet. This note holds the rules that its RTL and its self-checking bench must keep, so that the cases found against the plan are not lost before the code exists.

## Clocks and reset

The logic runs on CLK62 (REF/2, 62.5 MHz) with an asynchronous active-low reset that is released synchronously. FB8 (FB/8, 15.6 MHz in lock) is asynchronous and enters through a two-stage synchroniser and an edge detector.

## Calibration and lock

- A window of 2048 CLK62 cycles counts 512 FB8 edges at exactly 4.0 GHz, so one count is 0.2 %.
- Start-up enables the bias, waits 10 us, enables the oscillator with HOLD asserted, searches the bank, releases HOLD, enables the pump and waits for lock.
- The bank search is a binary search on the falling count against code, then the better of the two codes around the target over four windows. Where no code brackets the target, CAL_FAIL is set, the nearest code is kept and lock is never reported.
- Lock is two windows in a row within one count of 512. After lock a running sum of (count - 512) is kept, and loss of lock is one window three counts or more away or a running sum of magnitude 2 or more. `lost` is sticky.

## Reference watchdog

A small counter clocked by FB8, which keeps running with the oscillator, is cleared by a toggle from the CLK62 domain. Four FB8 cycles with no clear mean the reference has stopped.

We found that the first version of this rule cannot work, and the RTL must keep the following instead:

- The watchdog clears `locked` and sets `ref_lost` and `lost` asynchronously. When REF stops, CLK62 stops too, so flags that are synchronised into CLK62 would never change during the outage while DN drives VCTRL to the rail. Only the release of these flags is synchronised into CLK62.
- The clearing toggle flips once every eight CLK62 cycles. In lock CLK62 is exactly four FB8 periods, so a toggle that flips every CLK62 cycle is sampled at the same level every time and looks like a dead reference.
- The logic bench reads the flags while REF is still stopped, not only after it returns.

## Registers

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | enable, restart, manual bank, MSEL[1:0] |
| 1 | BANK | manual code; read: applied code |
| 2 | DIV | M[3:0], A[2:0] (reset 8 and 0) |
| 3 | STATUS | locked, lost and ref_lost (sticky, write 1 to clear), cal_done, cal_fail, state |
| 4, 5 | COUNT | last window count |
