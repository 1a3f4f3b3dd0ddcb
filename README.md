# sokclk

sokclk is a 4.0 GHz integer-N LC charge-pump PLL on SKY130 that gives four-phase 2.0 GHz clocks (I, Q, IB, QB) to four 4 Gb/s half-rate SerDes receive lanes. It multiplies a 125 MHz reference by 32, runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C, and carries a monitor that reports quadrature error and duty cycle as differential DC voltages on a test pair. Every block is a hand-written transistor subcircuit on the kit's devices; only the coil is a pi model, kept outside the drawn cells.

```
 REF 125M ─┬──────────────► PFD ─UP/DN─► CP ─► LPF (R2 C2 C1, R3 C3) ─VCTRL─► VCO ◄─► coil (pi, Q 10)
           │                  ▲            ▲                                   │ BANK[3:0]
           └► REFDIV ─CLK62─┐ │ FB 125M    │ IBCP        BIAS ─IBVCO───────────┘
                            ▼ │            │                                   ▼
   register bus ─► CTRL (SystemVerilog) ◄─FB8── COUNTERS ◄─1G─ PRESCALER 4/5 ◄─ VCOBUF ─► QDIV ÷2 ─► LANEBUF x4 ─► 16 outputs, 200 fF each
                   BANK, HOLD, EN, M, A, MSEL                  (M, A, MC)                        └─► MONITOR ─► TESTP/TESTN
```

The control logic (CTRL) and the C++ loop model are not built yet; the transistor decks hold the bank code, enables, HOLD, M = 8, A = 0 and MSEL = 00 as static levels.

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads, no extracted layout), from the whole `signoff run` of this commit in a clean clone (`.ci/run`). The bench that made each figure is named in its row; "pending" means the row stands in `signoff/pending`.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) | Bench |
|---|---|---|---|---|---|
| bank_low, lowest frequency | at most 3.90 GHz | 3.601 GHz | 3.477 GHz | 3.709 GHz | vco |
| bank_high, highest frequency | at least 4.10 GHz | 4.451 GHz | 4.353 GHz | 4.524 GHz | vco |
| bank_overlap | at least 5 MHz | 87.5 MHz | 60.5 MHz | 111.5 MHz | vco |
| Kvco at the ends of the landing range (no row) | 128 to 172 MHz/V | 157.9 / 156.0 | 145.3 / 156.1 | 154.7 / 157.6 | vco |
| divider_range, division errors | 0 | 0 | 2 (pending) | 0 | vco |
| lock_settle, hold error over the last 2 us | at most 20 ps | 15.1 ps | 196 ps (pending) | 4.4 ps | settle |
| static phase offset (stretch, 8 ps) | | -14.8 ps | -6.3 ps | -4.4 ps | settle |
| spur | at most -40 dBc | -84.4 dBc | -77.5 dBc | -87.5 dBc | settle |
| lock_tt_count and lock_count | 32 every cycle | 32 in all 10 cycles | no run (pending) | no run (pending) | cycles |
| lock_tt_correction and lock_correction | 1 | 1 (lead 30.0 to 11.4 ps, lag -30.0 to -12.1 ps, VCTRL +6.7 and -6.5 mV) | no run (pending) | no run (pending) | cycles |
| cycles_drift (own row, design-review fault 6) | within 5 ps | -39.5 ps (pending) | no run | no run | cycles |
| power, monitor off | at most 39.5 mW | 35.0 mW | | | cycles |

The settling run is a schematic run with transistor bias, PFD, pump and filter around a behavioural oscillator and divider fitted to the vco bench at the same corner; the reference cycles are on transistors alone. Random jitter and phase noise are not estimated yet, so no jitter figure is given. At ss the prescaler and counters miscount when driven through vcobuf (they divide by 32 from clean edges in their own bench), so the reference cycles cannot be placed; at ff the whole deck finds no operating point. Both stand in `signoff/pending` with the other open rows.

Supply current of each block in the cycles run with no error at tt, averaged over eight reference cycles:

| Block | mA | mW |
|---|---|---|
| lanes (16 chains into 200 fF) | 14.62 | 26.32 |
| vco | 1.476 | 2.657 |
| phase drivers | 1.203 | 2.165 |
| vcobuf | 0.741 | 1.333 |
| qdiv | 0.605 | 1.090 |
| counters | 0.284 | 0.512 |
| cp | 0.222 | 0.400 |
| prescaler | 0.135 | 0.244 |
| bias | 0.089 | 0.161 |
| pfd | 0.064 | 0.116 |
| refdiv | 0.007 | 0.012 |
| monitor (off) | 0.000 | 0.000 |
| total | | 35.01 |

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

## Running it

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | builds the measurement tool, then runs the main job: the settling run and the ten reference cycles on transistors at the typical corner (`CORNER=ss` or `ff` for another), printing their figures |
| `make test` | builds, runs the measurement tests (ctest), then `signoff run` whole on every configuration in `signoff/`, and prints the open items; `.ci/run` installs what it needs and calls this |

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.
- ngspice with the SKY130 kit under `$PDK_ROOT`.
- cmake and g++ for the measurement tool, and gnuplot for `make plots`.

The last `.ci/run` in a clean clone, with an empty HOME, took 24.8 minutes of wall time on 8 cores and 141 CPU minutes in all, and ended `SIGNOFF OPEN`. Its longest single ngspice run was the cycles run with no error at tt, about 11 minutes (wall time under full load, so at most 11 CPU minutes). The cycles bench takes about 45 CPU minutes a corner, well over its planned 8, because the whole deck holds about 1,000 kit transistors and every run that passes an edge time keeps the 5 ps step.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for each device size beside it. `spice/clkgen.spice` (qdiv, four phase drivers, four lanes, monitor) and `spice/pll.spice` (the whole IP, each block on its own supply pin so that its current can be read) are levels that the decks include.

| Block | Function | Ports |
|---|---|---|
| bias | V_REF/R_B reference from a V_BE plus PTAT sum on the vertical pnp, with start-up; sources 20 uA (IBCP) and 50 uA (IBVCO) | VDD VSS EN IBCP IBVCO |
| pfd | tri-state PFD of two resettable flip-flops, starved reset gate for a 180 to 220 ps reset pulse | REF FB UP UPB DN DNB VDD VSS |
| cp | 200 uA current-steering pump, cascoded sources steered between VCP and a dummy node held at VCP by a unity-gain amplifier; HOLD ties VCP to VDD/2 | UP UPB DN DNB IBCP EN HOLD VCP VDD VSS |
| lpf | R2 13.6 k, C2 47.6 pF, C1 0.73 pF, R3 8.8 k, C3 with the oscillator port | VCP VCTRL VSS |
| vco | complementary cross-coupled LC oscillator, 1.5 mA tail, three varactor sections on offset biases, 4-bit binary MIM bank (code 0 highest) | OUTP OUTN VCTRL B0 B1 B2 B3 IBVCO EN VDD VSS |
| coil | 2 nH differential pi model, Q = 10 at 4 GHz | P N VSS |
| vcobuf | AC-coupled self-biased inverter chains, CKP/CKN for qdiv and CKPRE for the prescaler | INP INN CKP CKN CKPRE VDD VSS |
| prescaler | 4/5 dual-modulus prescaler of TSPC flip-flops with the modulus gating merged into the latch | CK MC OUT VDD VSS |
| counters | pulse-swallow counters at 1 GHz, N = 4M + A, FB and FB8 = FB/8 | CK MC FB FB8 M0 M1 M2 M3 A0 A1 A2 RSTN VDD VSS |
| refdiv | toggle flip-flop, CLK62 = REF/2 | REF CLK62 VDD VSS |
| qdiv | master-slave divide-by-two of two C2MOS latches in a ring | CKP CKN I IB Q QB VDD VSS |
| lanebuf | one lane: four two-stage inverter chains into 200 fF | I IB Q QB LI LIB LQ LQB VDD VSS |
| monitor | pass-gate XOR(I,Q) against XOR(QB,I) for quadrature, I and Q each against a matched VDD/2 reference for duty, powered down at MSEL = 00 | I IB Q QB MSEL0 MSEL1 TESTP TESTN VDD VSS |

The prescaler uses the D-latch that merges the OR gate of the 4/5 loop into the first stage of a TSPC flip-flop (Xu Yong et al., "Design of Down Scalers in Mixed-Signal GHz Frequency Synthesizer", Chinese Journal of Semiconductors, 2005, section 3), which saves a gate delay in the 4 GHz loop.

## Benches

One script, `bench/sokbench`, runs every bench through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and the C++ tool `sokmeas` (in `measure/`, tested under `tests/measure/`) turns the waveforms into figures. Benches share no results. Every run that passes a voltage, a table or an edge time to another run uses one maximum step of 5 ps (50 steps of a 4 GHz cycle), with crossings interpolated.

| Bench | What it runs | Figures |
|---|---|---|
| vco | bias, vco and coil loaded by vcobuf, qdiv and the prescaler, all 16 codes at 0.4 V, VDD/2 and VDD - 0.4 V, the searched code every 0.1 V; then the counters added at the bank's lowest and highest frequency | fmin_ghz fmax_ghz overlap_mhz kvco_low_mhz_v kvco_high_mhz_v divide_errors |
| settle | transistor bias, pfd, cp and lpf around a behavioural oscillator and divider fitted to the vco deck's searched code, from VCTRL = VDD/2 with a 1 ns phase error, 20 us | hold_error_ps offset_ps lock_us spur_dbc |
| cycles | the whole transistor deck: code search, VCTRL for 4.0 GHz from two tuning runs, FB edges from a run with the pump off, then ten reference cycles with REF on those edges, 30 ps early and 30 ps late | count correction drift_ps power_mw and each block's current |
| drift | the typical process moved between -40 C at 1.89 V and 125 C at 1.71 V: the code searched at one extreme and kept at the other (written in `bench/sokbench`, not yet declared in the configuration, listed in `signoff/pending`) | vctrl_margin_v kvco_min_mhz_v kvco_max_mhz_v |

Notes on what the benches leave out:

- The vco bench's tuning runs leave the counters out to stay within the CPU budget. The counters load only the prescaler's output, which the tank does not see through vcobuf; the division runs carry them.
- The settling run holds no tank and passes nothing on, so its maximum step is 1 ns and the step control follows the pump edges. Its oscillator presents the vco's measured control-port capacitance (0.47 pF at VDD/2).
- Random jitter and phase noise are not estimated yet; no figure here is a noise figure.

## Documents

- `doc/design_review.rst`: the faults found in the plan, with the test or run that covers each.
- `doc/failures.md`: the design failures met while the blocks were built, with cause and fix.
- `doc/control_logic.md`: the rules that the control logic must keep once it is built.
- `doc/tuning_tt.png` and `doc/lock_tt.png`: tuning curves and the lock transient at tt, drawn by `make plots` (`bench/plots`).
