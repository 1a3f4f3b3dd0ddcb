# sokclk datasheet

sokclk is a 4.0 GHz integer-N LC charge-pump PLL on SKY130 for four SerDes receive lanes. It multiplies a 125 MHz reference by 32 and divides the 4.0 GHz oscillator by two into four phases at 2.0 GHz (I, Q, IB, QB), each buffered to every lane. A control block clocked at REF/2 starts the IP, calibrates the 4-bit capacitor bank, detects lock and watches the reference. A monitor reports the quadrature error and the duty cycle of the phases as a differential DC voltage on a test pair.

```
 REF 125M ─┬──────────────► PFD ─UP/DN─► CP ─► LPF ─VCTRL─► VCO (LC, 4-bit bank) ◄─► coil
           └► REFDIV ─CLK62─► CTRL ◄─FB8── COUNTERS ◄─ PRESCALER 4/5 ◄─ VCOBUF ─► QDIV ÷2 ─► LANEBUF x4 ─► 16 outputs
                               BANK, HOLD, EN, M, A, MSEL                                  └─► MONITOR ─► TESTP/TESTN
```

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD (every block's supply pin) | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference frequency | | 125 | | MHz |
| Oscillator frequency (N = 32) | | 4.0 | | GHz |
| Output frequency, four phases | | 2.0 | | GHz |
| Load on each of the 16 outputs | | 200 | | fF |
| Reference edges (20 to 80 %), source impedance | | 30, 50 | | ps, ohm |

EN_BIAS must rise only after every supply pin is within 1.71 to 1.89 V, so the reset of `ctrl` is released only then (`ctrl` raises `en_bias` on the third CLK62 edge after its reset pin rises). With EN_BIAS high while the supply ramps slowly, the bias can settle in a low-current state that its start-up does not leave; a 100 us ramp fails this way with slow transistors and high res and cap at 1.71 V and -40 C.

In that failing case IBCP settles at 6.4 uA and IBVCO at 15.9 uA, about a third of the 18.1 and 45 uA that the same corner gives from a fast ramp, and IBCP stays within 6.35 to 6.9 uA for the 400 us after the ramp, longer than the calibration takes, so the pump and the oscillator tail would run at a third of their current through the bank search. EN_BIAS raised at 30, 60 or 75 % of the ramp (0.51 to 1.28 V) fails the same way; raised at 88 % of it or 1 us after its end, the bias starts. The core nodes rest at 0.42 V, below the pnp's turn-on, where both R1 strings carry equal currents at any level and the amplifier has nothing to correct, and the start-up node rests at 0.67 V, below the nmos threshold at that corner, so the long start-up devices pull too little to lift the core. Enabled at full supply, the start-up node first rises to the supply and starts the core. At tt, ss and ff and at every other crossing of the supply and temperature ranges that was run, the bias had started 20 us after the ramp in both orders. These figures come from schematic runs of the bias alone as wired in `pll`, VDD_BIAS ramped from 0 in 100 us with no initial conditions, IBCP and IBVCO each into a 0.6 V load. They are not a bench and CI does not repeat them: every bench takes the bias from an operating point at full supply.

The corners of the results are tt (1.80 V, 27 C, typical res and cap), ss (1.71 V, 125 C, slow transistors with high res and cap) and ff (1.89 V, -40 C, fast transistors with low res and cap).

## Ports

The analog top level is the subcircuit `pll` in `spice/pll.spice`; the control block is the module `ctrl` in `rtl/`.

| Port | Direction | Description |
|---|---|---|
| REF | in | 125 MHz reference |
| LI0..3, LIB0..3, LQ0..3, LQB0..3 | out | 2.0 GHz phases I, IB, Q, QB of lanes 0 to 3 |
| B0..B3 | in | bank code from `ctrl.bank` (code 0 is the highest frequency) |
| EN_BIAS, EN_VCO, EN_CP | in | block enables from `ctrl` |
| HOLD | in | ties VCP to VDD/2 while the bank is searched |
| RSTN | in | counter reset from `ctrl.div_rstn` |
| M0..M3, A0..A2 | in | pulse-swallow division N = 4M + A (M = 8, A = 0 gives 32) |
| MSEL0, MSEL1 | in | monitor select: 00 off, 01 quadrature, 10 duty of I, 11 duty of Q |
| TESTP, TESTN | out | monitor output pair |
| FB8, CLK62 | out | FB/8 and REF/2 to `ctrl` |
| VCTRL | out | oscillator control voltage, for test only |
| VDD_BIAS, VDD_PFD, VDD_CP, VDD_VCO, VDD_VCOBUF, VDD_PRE, VDD_CNT, VDD_REF, VDD_QDIV, VDD_LANE, VDD_MON | supply | 1.8 V, one pin a block |
| VSS | supply | ground |

| `ctrl` port | Direction | Description |
|---|---|---|
| clk62 | in | REF/2 |
| rst_n | in | asynchronous reset, released synchronously inside |
| fb8 | in | FB/8, asynchronous to clk62 |
| addr[3:0], wdata[7:0], write | in | register bus in the clk62 domain |
| rdata[7:0] | out | read data, combinational in addr and the register state |
| bank[3:0], en_bias, en_vco, en_cp, hold, div_rstn, m[3:0], a[2:0], msel[1:0] | out | controls of the analog top level |
| locked, lost, ref_lost, cal_done, cal_fail | out | status flags, also in STATUS |

## Registers

The register bus runs in the CLK62 domain. Read data is combinational in the address and the register state, so STATUS can be read while the reference is stopped. Bit 7 of every register is reserved and reads 0, and unused addresses read 0.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (write 1, reads 0), 2 manual bank, 4:3 MSEL | 0x01 |
| 1 | BANK | 3:0 manual code on write, applied code on read | 0x00 |
| 2 | DIV | 3:0 M, 6:4 A | 0x08 |
| 3 | STATUS | 0 locked, 1 lost (W1C), 2 ref_lost (W1C), 3 cal_done, 4 cal_fail, 5 div_refused (W1C), 7:6 state | 0x00 |
| 4 | COUNT | 7:0 of the last window count | 0x00 |
| 5 | COUNT | 10:8 of the last window count | 0x00 |

A DIV write with M below 4 or A not below M is refused, DIV keeps its value and STATUS.div_refused is set. After reset the IP starts on its own: the bias is enabled, the oscillator follows 10 us later with VCTRL held at VDD/2, the bank is searched over windows of 2048 CLK62 cycles, HOLD is released and the pump enabled, and `locked` is set after two windows in a row within one count of 512. The control logic note describes the sequence, the loss-of-lock rules and the reference watchdog.

When EN of the oscillator rises, a switch bypasses the tail filter for about 140 ns, so the tank reaches 90 % of its swing 42, 59 and 33 ns after EN at tt, ss and ff (start bench, code 8 at VDD/2, schematic with qdiv and lanebuf extracted). The clock path needs no reset. Every lane divides the tank by two from 20 ns after that, after power-up and after EN has been low for 20 ns while running. While the tank is still, qdiv runs free at 0.8 to 1.2 GHz, so the lanes are not quiet while the oscillator is off.

## Monitor

MSEL selects what the test pair shows. The monitor is powered down at MSEL = 00.

| MSEL | Reading |
|---|---|
| 00 | off, TESTP and TESTN held low by weak pull-downs that a tester can override |
| 01 | skew of Q behind I = 180 deg x (TESTP - TESTN) / VDD |
| 10 | duty of I = 50 % + 100 % x (TESTP - TESTN) / VDD |
| 11 | duty of Q, as for I |

## Quadrature servo

The servo is a continuous circuit with no stored code, so every figure below is taken before any trim. It squares each driven phase, forms four products from one phase's rising edge to the next one's, and integrates the I to Q and IB to QB spacings against the other two. Its outputs CORP and CORN move the input bias of vcobuf's CKP and CKN paths apart, about 32 degrees of I to Q a volt of CORP against CORN at tt, and their common level is held at VDD/2. CKPRE has its own input chain ahead of the correction, so the prescaler clock does not move with it. While the oscillator's EN is low every current of the servo is off and both outputs sit at mid-scale.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| settling from mid-scale after the tank reaches 90 % of its swing | 19.3 ns | 34.5 ns | 19.5 ns | start bench, schematic, qdiv and lanebuf extracted |
| balance left at the driven phases, no mismatch | 0.050 deg | 0.076 deg | 0.042 deg | quad bench, same |
| balance left at the driven phases, 20 samples at tt | -3.51 to +2.95 deg | | | quad bench, same (pending) |
| supply power | 0.99 mW | | | quad bench, same |

The servo corrects the I to Q spacing only. SKI and SKQ, with which it is to hold the complementary pairs, are held at mid-scale and not yet used. The figures come from single bench runs made when the servo was added.

## Performance

The figures are from the whole `signoff run` of commit ee9df11 in a clean clone, the same run as the README's, except the jitter estimates at tt and ff (`make jitter` of df52330). "schematic" is a simulation of the hand-written netlists with estimated wire loads between blocks, "extracted" means that qdiv and lanebuf are simulated from their extracted layouts (capacitance only), "model" is the loop model on block runs of the same corner, and "routed logic" is the control logic after the OpenROAD flow. Rows marked pending are not met and stand in `signoff/pending` with their attempts. Rows marked stretch are goals beyond the specification.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| bank_low, lowest frequency of the bank | at most 3.90 GHz | 3.595 GHz | 3.473 GHz | 3.697 GHz | vco | schematic, qdiv extracted |
| bank_high, highest frequency of the bank | at least 4.10 GHz | 4.432 GHz | 4.339 GHz | 4.503 GHz | vco | schematic, qdiv extracted |
| bank_overlap, smallest overlap of adjacent codes | at least 5 MHz | 85.43 MHz | 60.3 MHz | 108.8 MHz | vco | schematic, qdiv extracted |
| divider_range, division errors at both ends of the bank | 0 | 0 | 0 | 0 | vco | schematic, qdiv extracted |
| prescaler_division, division errors, lowest and 1.1 times highest frequency (own row) | 0 | 0 periods | 0 periods | 0 periods | divider | schematic, qdiv extracted |
| prescaler_clock_swing, CKPRE swing between the rails (own row) | at least 1.5 V | 1.8 V | 1.71 V | 1.89 V | divider | schematic, qdiv extracted |
| prescaler_clock_duty, CKPRE duty (own row) | 45 to 55 % | 52.09 % | 54.03 % | 51.21 % | divider | schematic, qdiv extracted |
| prescaler_clock_edge, CKPRE 20 to 80 % edge (own row) | at most 52 ps | 32.39 ps | 38.96 ps | 26.67 ps | divider | schematic, qdiv extracted |
| drift_vctrl, VCTRL margin after a -40 to 125 C move (own row) | at least 0 V | 0.2575 V | 0.2677 V | 0.2663 V | drift | schematic, qdiv extracted |
| drift_kvco_low, lower Kvco after the move (own row) | at least 128 MHz/V | 148.6 MHz/V | 130.2 MHz/V | 156.6 MHz/V | drift | schematic, qdiv extracted |
| drift_kvco_high, higher Kvco after the move (own row) | at most 172 MHz/V | 157.9 MHz/V | 138.8 MHz/V | 170.7 MHz/V | drift | schematic, qdiv extracted |
| lock_settle, hold error over the last 2 us | at most 20 ps | 6.342 ps | 6.313 ps | 7.842 ps | settle | schematic, qdiv extracted |
| offset_goal, static phase offset (stretch) | -8 to 8 ps | -4.799 ps | -5.234 ps | -7.66 ps | settle | schematic, qdiv extracted |
| lock_time_goal, lock time (stretch) | at most 5 us | 1.53 us | 2.09 us | 1.45 us | settle | schematic, qdiv extracted |
| spur, reference spur | at most -40 dBc | -83.99 dBc | -85.37 dBc | -82.89 dBc | settle | schematic, qdiv extracted |
| lock_count, oscillator edges between FB edges, ten cycles | 32 | 32 cycles | 32 cycles | 32 cycles | cycles | schematic, qdiv and lanebuf extracted |
| lock_correction, correction of a 30 ps lead and lag | 1 | 1 | 1 | 1 | cycles | schematic, qdiv and lanebuf extracted |
| cycles_drift, drift of the run with no error (own row) (pending) | -5 to 5 ps | -10.19 ps | -6.635 ps | -11.24 ps | cycles | schematic, qdiv and lanebuf extracted |
| power, supply power, monitor off (tt only) | at most 39.5 mW | 38.71 mW |  |  | cycles | schematic, qdiv and lanebuf extracted |
| bandwidth, unity-gain frequency | 1.4 to 2.6 MHz | 1.898 MHz | 1.92 MHz | 2.034 MHz | model | model, qdiv extracted in its block runs |
| phase_margin, phase margin | at least 55 deg | 64.85 deg | 63.75 deg | 64.17 deg | model | model |
| cold_start, reset to lock | at most 500 us | 337.8 us | 337.8 us | 337.8 us | model | model |
| model_agreement, model against transistors, phase step | at most 20 % | 4.937 % | 4.431 % | 5.139 % | cycles | model and schematic, qdiv and lanebuf extracted |
| logic_bench, failed checks of the logic bench | 0 | 0 |  |  | logic | model |
| logic_cases, cases of the logic bench | at least 5 | 16 |  |  | logic | model |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | logic | Icarus |
| quadrature_corners, quadrature error of the lane outputs, no mismatch (pending) | -3 to 3 deg | 0.6112 deg | 1.79 deg | -0.6269 deg | quad | schematic, qdiv and lanebuf extracted |
| duty_corners, duty of the lane outputs, no mismatch (pending) | 48 to 52 % | 48.88 % | 53.21 % | 48.55 % | quad | schematic, qdiv and lanebuf extracted |
| quadrature, quadrature error under mismatch, worst of 20 samples at tt (pending) | -3 to 3 deg | -8.925 deg (sample tt sample 2) |  |  | quad | schematic, qdiv and lanebuf extracted |
| duty, duty under mismatch, worst of 20 samples at tt (pending) | 48 to 52 % | 46.67 % (sample tt sample 18) |  |  | quad | schematic, qdiv and lanebuf extracted |
| clock_start, lane periods not spanning two tank periods, clock path started from rest and restarted | 0 | 0 periods | 0 periods | 0 periods | start | schematic, qdiv and lanebuf extracted |
| monitor, monitor reading error over -8 to +8 degrees | at most 1.5 deg | 0.2068 deg | 0.5506 deg | 0.0756 deg | monitor | schematic |
| monitor_duty, monitor duty reading error, duty shared by both phases of a pair (own row) (pending) | at most 0.5 % | 0.8931 % | 1.216 % | 1.408 % | monitor | schematic |
| quadrature_drawn, quadrature of the drawn clock path (clkgen configuration) | -3 to 3 deg | 0.7959 deg | 2.143 deg | -0.6566 deg | clkpath | extracted |
| qdiv_speed, highest clock that the drawn qdiv divides (clkgen, own row) | at least 4.4 GHz | 6.7 GHz | 5.2 GHz | 8.8 GHz | clkpath | extracted |
| jitter, integrated jitter at ss, estimate | at most 2.0 ps |  | 0.9218 ps |  | model | model on schematic noise runs, estimate |
| jitter_goal, integrated jitter, estimate (stretch) | at most 0.5 ps | 1.872 ps | 0.9607 ps | 2.332 ps | model | model on schematic noise runs, estimate |
| pfd_pulses, cycles without an UP or DN pulse, -40 and 125 C, 1.71 and 1.89 V (own row) | 0 | 0 cycles | 0 cycles | 0 cycles | pfd | schematic |
| setup_slack, worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 1.372 ns |  |  | flow | routed logic |
| hold_slack, worst hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.1093 ns |  |  | flow | routed logic |
| route_violations, detailed-route and antenna violations | 0 | 0 |  |  | flow | routed logic |
| logic_power_goal, logic power at 62.5 MHz, tt Liberty (stretch) | at most 0.5 mW | 0.7213 mW |  |  | flow | routed logic |

The loop is judged in two parts, because a whole closed-loop transistor run from a phase error to lock would take far longer than a CI run allows. The settle bench locks bias, PFD, pump and filter on transistors around an event-driven oscillator and divider fitted to the vco bench at the same corner. The cycles bench runs ten reference cycles of the whole transistor deck, started in lock, and counts every division and the correction of a 30 ps lead and lag. Cold start, calibration and long runs use the model. The same bench steps REF by 100 ps in a fourth whole-deck run, and the model's response stays within 4.9 / 4.4 / 5.1 % of the transistor deck's peak at tt / ss / ff. The model takes each pump source's current for short pulses from two trains of 100 ps errors, because with one source on alone the pump carries less than in its DC sweep (169 uA for DN and 187 uA for UP at tt, against about 200 uA).

## Power

Supply power of each block at tt in the cycles run with no error of the whole CI run of 77d0826 in a clean clone, monitor off, sixteen outputs loaded with 200 fF (schematic, qdiv and lanebuf extracted), averaged over the last eight of its ten reference cycles. Its total is the power row's 38.71 mW, which the whole run of ee9df11 gave to the same digits.

| Block | mA | mW |
|---|---|---|
| lanes (16 chains into 200 fF) | 15.25 | 27.46 |
| qdiv with its phase drivers | 2.085 | 3.753 |
| vco | 1.475 | 2.655 |
| vcobuf | 1.269 | 2.285 |
| qservo | 0.549 | 0.988 |
| counters | 0.283 | 0.509 |
| cp | 0.222 | 0.400 |
| prescaler | 0.151 | 0.272 |
| pfd | 0.120 | 0.215 |
| bias | 0.089 | 0.161 |
| refdiv | 0.007 | 0.012 |
| monitor (off) | 0.000 | 0.000 |
| total | | 38.71 |

The control logic adds an estimated 0.72 mW (flow bench, routed logic, tt Liberty, inputs toggling 0.1 times a CLK62 cycle).

## Jitter

The jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench builds each noise source from short runs at the corner, and the loop model shapes them with the loop at its locked operating point and integrates them from 10 kHz to 62.5 MHz on the 2 GHz outputs. The reference is taken as noiseless.

- Oscillator: the impulse sensitivity function from 20 charge kicks of 12 fC in one transient at 200 steps a cycle, against a run without kicks, and `.noise` of the held tank at 16 points of the cycle (Hajimiri and Lee's time-variant model).
- Pump and bias: `.noise` with both currents on, carried through the pulse train of the reset pulse.
- Filter resistors: `.noise` of the filter alone at VCTRL, with the oscillator's control port as its load.
- Divider chain and PFD, and the clock path from the tank to a lane output: each stage's noise current with its output held at VDD/2, over its node capacitance and edge slope.

| Source (ps rms) | Budget at ss | tt | ss | ff |
|---|---|---|---|---|
| oscillator | 0.6 | 1.842 | 0.862 | 2.312 |
| pump and bias | 0.8 | 0.309 | 0.383 | 0.279 |
| divider chain and PFD | 0.5 | 0.068 | 0.102 | 0.077 |
| filter resistors | 0.3 | 0.107 | 0.139 | 0.089 |
| vcobuf, qdiv, phase drivers and a lane buffer | 0.4 | 0.045 | 0.070 | 0.049 |
| total (root sum of squares) | 1.2, limit 2.0 | 1.872 | 0.961 | 2.332 |

The row is held at ss, where the estimate is 0.96 ps against 2.0 ps. The oscillator's share is over its budget at every corner. Its noise near DC comes from the bias chain through the tail current, and the tail gate is low-passed near 500 kHz against it. The estimate applies the noise fitted from 10 kHz to 1 MHz at every offset, so it does not credit that filter above 500 kHz and overstates the oscillator's share.

At the crossings of the specification's ranges the estimate reads 1.11 ps at ss, 1.71 V and -40 C, 2.32 ps at ff, 1.71 V and 125 C, 2.26 ps at ss with low res and cap and 1.38 ps at ff with high res and cap (`make crossings` of df52330). The two readings over 2.0 ps are again the oscillator's share.

![Phase noise by source at ss](phase_noise_ss.png)

## Control logic

The control logic (`ctrl`, 783 cells after synthesis) is placed and routed through the stock OpenROAD flow on sky130hd, 993 cells besides taps and fill on a 146.5 um square. It meets setup by 1.37 ns at the slow Liberty corner (ss, 100 C, 1.60 V, the slowest view the kit has) and hold by 0.11 ns at the fast one (ff, -40 C, 1.95 V), both with a 5 % derate, with no routing or antenna violation.

![Routed control logic](layout_ctrl.png)

## Layout

qdiv (335.0 um2) and lanebuf (198.1 um2) are drawn, clean in KLayout's and Magic's DRC and matched by LVS. Every bench simulates their extracted netlists. The other blocks are schematics.

![qdiv layout](layout_qdiv.png)

![lanebuf layout](layout_lanebuf.png)

## Figures

![Tuning curves at tt](tuning_tt.png)

![Lock transient at tt](lock_tt.png)

![Phase-step response at tt, model over transistors](step_tt.png)

The tuning curves and the lock transient come from the vco and settle benches at tt, the step response from the cycles bench at tt, and the phase noise from the model bench at ss, all of the same whole run (`make plots`).
