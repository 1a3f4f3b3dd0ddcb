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

The control logic (CTRL, SystemVerilog in `rtl/`) starts the IP, searches the bank, detects lock and holds the registers. The C++ loop model in `model/` runs around the Verilated logic, and takes every loop value from block runs at the corner being judged. The transistor decks hold the bank code, enables, HOLD, M = 8, A = 0 and MSEL = 00 as static levels, because no logic acts within their runs.

## Results

Every figure below is from the whole `signoff run` of this commit in a clean clone (`.ci/run`), at the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C, high res and cap) and ff (1.89 V, -40 C, low res and cap). "schematic" is a simulation of the hand-written netlists with estimated wire loads, "model" is the loop model on block runs of the same corner. No layout is extracted yet. "pending" means the row stands in `signoff/pending`.

@RESULTS@

The settling run is a schematic run with transistor bias, PFD, pump and filter around an event-driven oscillator and divider fitted to the vco deck at the same corner. The reference cycles and the agreement runs are on transistors alone. Random jitter and phase noise are not estimated yet, so no jitter figure is given.

Supply power of each block in the cycles run with no error at tt (schematic), averaged over eight reference cycles:

@POWER@

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

@STEPPLOT@

## Running it

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | the main job: builds the measurement tool and the model, then runs the settling run and the ten reference cycles on transistors at tt (`CORNER=ss` or `ff` for another). It shows each run as it starts and each figure as it comes, and ends with the rows met and missed. It exits non-zero only when a run fails. @MAKETIME@ |
| `make model` | the loop model alone at tt, with its block runs (about 8 CPU minutes) |
| `make test` | builds, runs the ctest tests of the measurement tool and the model, then `signoff run` whole on every configuration in `signoff/`, and prints the open items; `.ci/run` installs what it needs and calls this |

Other targets: `make rtl-check` (Verilator lint and Yosys synthesis of the logic to sky130_fd_sc_hd cells), `make reset-test` (Icarus reset test), `make logic-check` (self-check of the logic in Icarus and Verilator), `make logic-gates` (the same on the synthesised netlist), `make logic-fault` (the self-check with the watchdog fault), `make logic-bench` (the logic bench through signoff), `make model-tables` (the model bench at the three corners, whose tables the logic bench reads), and `make plots`.

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.
- ngspice with the SKY130 kit under `$PDK_ROOT`.
- Verilator, Icarus Verilog and Yosys with read_slang for the logic.
- cmake and g++ for the measurement tool and the model, and gnuplot for `make plots`.

@CITIME@

## Blocks

Each block is one subcircuit in `spice/`, with the reason for each device size beside it. `spice/clkgen.spice` (qdiv, four phase drivers, four lanes, monitor) and `spice/pll.spice` (the whole IP, each block on its own supply pin so that its current can be read) are levels that the decks include.

| Block | Function | Ports |
|---|---|---|
| bias | V_REF/R_B reference from a V_BE plus PTAT sum on the vertical pnp, with start-up; sources 20 uA (IBCP) and 50 uA (IBVCO) | VDD VSS EN IBCP IBVCO |
| pfd | tri-state PFD of two resettable flip-flops, starved reset gate for a 200 to 250 ps reset pulse; the up half drives four times harder, because the up switches are four times the down ones | REF FB UP UPB DN DNB VDD VSS |
| cp | 200 uA current-steering pump, cascoded sources steered between VCP and a dummy node held at VCP by a unity-gain amplifier; UP and DN reach the switches through transmission gates, so with EN low or HOLD high both sources stay on the dummy; HOLD ties VCP to VDD/2 | UP UPB DN DNB IBCP EN HOLD VCP VDD VSS |
| lpf | R2 13.6 k, C2 47.6 pF, C1 0.73 pF, R3 8.8 k, C3 with the oscillator port | VCP VCTRL VSS |
| vco | complementary cross-coupled LC oscillator, 1.5 mA tail, three varactor sections on offset biases, 4-bit binary MIM bank (code 0 highest) | OUTP OUTN VCTRL B0 B1 B2 B3 IBVCO EN VDD VSS |
| coil | 2 nH differential pi model, Q = 10 at 4 GHz | P N VSS |
| vcobuf | AC-coupled self-biased inverter chains of three stages, CKP/CKN for qdiv and a CKPRE driver as strong as the CKN driver for the prescaler | INP INN CKP CKN CKPRE VDD VSS |
| prescaler | 4/5 dual-modulus prescaler of TSPC flip-flops with the modulus gating merged into the latch | CK MC OUT VDD VSS |
| counters | pulse-swallow counters at 1 GHz, N = 4M + A, FB and FB8 = FB/8 | CK MC FB FB8 M0 M1 M2 M3 A0 A1 A2 RSTN VDD VSS |
| refdiv | toggle flip-flop, CLK62 = REF/2 | REF CLK62 VDD VSS |
| qdiv | master-slave divide-by-two of two C2MOS latches in a ring | CKP CKN I IB Q QB VDD VSS |
| lanebuf | one lane: four two-stage inverter chains into 200 fF | I IB Q QB LI LIB LQ LQB VDD VSS |
| monitor | pass-gate XOR(I,Q) against XOR(QB,I) for quadrature, I and Q each against a matched VDD/2 reference for duty, powered down at MSEL = 00 | I IB Q QB MSEL0 MSEL1 TESTP TESTN VDD VSS |

The prescaler uses the D-latch that merges the OR gate of the 4/5 loop into the first stage of a TSPC flip-flop (Xu Yong et al., "Design of Down Scalers in Mixed-Signal GHz Frequency Synthesizer", Chinese Journal of Semiconductors, 2005, section 3), which saves a gate delay in the 4 GHz loop.

## Control logic and model

The logic is one module a file in `rtl/`, clocked by CLK62 (REF/2) with an asynchronous reset released synchronously. After reset it enables the bias, waits 10 us, enables the oscillator with HOLD asserted, searches the bank by a binary search over four windows of 2048 CLK62 cycles, compares the two codes around 4.0 GHz over four windows in all, releases HOLD, enables the pump and restarts the window. Lock is two windows in a row within one count of 512, and loss of lock is one window three counts away or a running sum of magnitude 2. A watchdog on FB8 clears `locked` and sets `ref_lost` and `lost` asynchronously when the reference stops, and its release is synchronised into CLK62. The registers and the rules are in `doc/control_logic.md`. Synthesis gives 783 sky130_fd_sc_hd cells.

The loop model (`build/sokmodel`) is an event-driven simulator around the Verilated logic. Its events are REF and FB edges, the PFD reset and the CLK62 and FB8 edges, and between events it solves the filter exactly and integrates the oscillator phase along the tuning curve of the applied code. It reads three tables of a corner: the tuning curve of every code, the up and down pump current against VCP, and the filter elements, PFD reset and skew and HOLD resistance.

| Command | Output |
|---|---|
| `sokmodel linear --icp A --kvco HZ_PER_V --n N --r2 OHM --c1 F --c2 F --r3 OHM --c3 F --fref HZ`, or `--corner DIR` | unity-gain frequency and phase margin, the pump's sampling delay of Ts/2 included |
| `sokmodel cold --corner DIR` | time from reset to `locked`, bank search included |
| `sokmodel step --corner DIR --code C --vstart V --step-s S --at-s T --length-s L` | VCTRL averaged over each reference period, with and without a REF step |
| `sokmodel logic --cases DIR` | the logic bench: 16 self-checking cases on the tables of tt, ss and ff |

The logic bench covers cold start at each corner, a target that no code reaches (cal_fail, never locked), the tuning table moved 4 MHz and 12 MHz beyond reach after lock, a burst of ten slips, the reference stopped for 20 us with the flags read while it is stopped, register writes during lock, restart, and refused M and A. Its tables in `tests/cases/model/` are generated by `make model-tables` from the model bench.

## Benches

One script, `bench/sokbench`, runs every bench through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (`bench/common.sh` and one file for each bench), and the C++ tool `sokmeas` (in `measure/`, tested under `tests/measure/`) turns the waveforms into figures. Benches share no results. Every run that passes a voltage, a table or an edge time to another run uses one maximum step of 5 ps (50 steps of a 4 GHz cycle), with crossings interpolated.

| Bench | What it runs | Figures |
|---|---|---|
| vco | bias, vco and coil loaded by vcobuf, qdiv and the prescaler, all 16 codes at 0.4 V, VDD/2 and VDD - 0.4 V, the searched code every 0.1 V; then the counters added at the bank's lowest and highest frequency | fmin_ghz fmax_ghz overlap_mhz kvco_low_mhz_v kvco_high_mhz_v divide_errors |
| divider | vcobuf driven by the tank's swing through 250 ohm a side, with the prescaler, counters and qdiv as its load, at the bank's lowest frequency and at 1.1 times its highest | ckpre_swing_v ckpre_edge_ps ckpre_duty_pct divide_errors |
| drift | the code searched at -40 C and 1.89 V and kept at 125 C and 1.71 V, and the reverse, at the corner's process | vctrl_margin_v kvco_min_mhz_v kvco_max_mhz_v |
| settle | transistor bias, pfd, cp and lpf around an event-driven oscillator and divider fitted to the searched code, from VCTRL = VDD/2 with a 1 ns phase error, 4 us; then 42 reference cycles in lock at 5 ps with an ammeter between cp and lpf | hold_error_ps lock_us offset_ps spur_dbc, up and down charge, skew |
| cycles | the whole transistor deck started in lock: code search, VCTRL for 4.0 GHz from two tuning runs, the oscillator started at its running state, a placement run with the pump off, REF placed on its FB edges less the pump's static offset, then ten reference cycles with no error, 30 ps early and 30 ps late | count correction drift_ps power_mw and each block's current |
| gating | pfd, cp and lpf with the pump stopped by EN and then by HOLD while the PFD runs | VCTRL movement in each part |
| model | block runs at the corner (tuning of every code, control port, pump DC curves, HOLD resistance, AC fit of lpf, PFD reset and skew), then the model | bw_mhz pm_deg cold_lock_us and the loop values |
| agree | the model bench's block runs, then the whole deck started in lock as in cycles, with and without a 100 ps REF step, VCTRL averaged over each reference period against the model's response | step_error_pct |
| logic | the logic bench around the model and the Icarus reset test | failures cases unknown_outputs |

Notes on what the benches leave out:

- The vco bench's tuning runs leave the counters out to stay within the CPU budget. The counters load only the prescaler's output, which the tank does not see through vcobuf. The division runs carry them.
- The settling run holds no tank. Its divider is an XSPICE oscillator at the divided frequency, whose edges are breakpoints, so a 1 ns maximum step resolves every FB edge. A 5 ps run at tt moved the hold error, offset and spur by 0.7 %, 2.6 % and 0.11 dB.
- The whole-deck runs start from a hand-written `.nodeset` of the tank, the varactor gates and the clock nodes, with no guess run. At ff the operating point needs gmin stepping, during which ngspice reports overflows of the varactor model. The bench lets those reports pass only before the transient starts and only when gmin stepping completes.
- Random jitter and phase noise are not estimated yet; no figure here is a noise figure.

## Documents

- `doc/design_review.rst`: the faults found in the plan, with the test or run that covers each.
- `doc/failures.md`: the design failures met while the blocks were built, with cause and fix.
- `doc/control_logic.md`: the control logic, its registers and its checks.
- `doc/tuning_tt.png`, `doc/lock_tt.png` and `doc/step_tt.png`: tuning curves, the lock transient and the phase-step response of the model over the transistor deck at tt, drawn by `make plots` (`bench/plots`) from a whole run.
