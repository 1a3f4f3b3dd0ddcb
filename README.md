# sokclk

sokclk is a 4.0 GHz integer-N LC charge-pump PLL on SKY130 that gives four-phase 2.0 GHz clocks (I, Q, IB, QB) to four 4 Gb/s half-rate SerDes receive lanes. It multiplies a 125 MHz reference by 32, runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C, and carries a monitor that reports quadrature error and duty cycle as differential DC voltages on a test pair. Every block is a hand-written transistor subcircuit on the kit's devices; only the coil is a pi model, kept outside the drawn cells. The clock path cells qdiv and lanebuf are drawn, and every bench simulates their extracted netlists.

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

Every figure below is from the whole `signoff run` of both configurations for commit 5879ecb in a clean clone (`.ci/run`, empty HOME); the commits after it change only `signoff/pending` and the documents. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high res and cap) and ff (1.89 V, -40 C, low res and cap). "schematic" is a simulation of the hand-written netlists with estimated wire loads between blocks, "extracted" means that the drawn qdiv and lanebuf are simulated from their extracted netlists (capacitance only), and "model" is the loop model on block runs of the same corner. "pending" means the row stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| bank_low, lowest frequency of the bank | at most 3.90 GHz | 3.601 GHz | 3.477 GHz | 3.709 GHz | vco | schematic, qdiv extracted |
| bank_high, highest frequency of the bank | at least 4.10 GHz | 4.451 GHz | 4.353 GHz | 4.524 GHz | vco | schematic, qdiv extracted |
| bank_overlap, smallest overlap of adjacent codes | at least 5 MHz | 87.52 MHz | 60.54 MHz | 111.5 MHz | vco | schematic, qdiv extracted |
| divider_range, division errors at both ends of the bank | 0 | 0 | 0 | 0 | vco | schematic, qdiv extracted |
| prescaler_division, division errors, lowest and 1.1 times highest frequency (own row) | 0 | 0 periods | 0 periods | 0 periods | divider | schematic, qdiv extracted |
| prescaler_clock_swing, CKPRE swing (own row) | at least 1.5 V | 1.928 V | 1.709 V | 2.036 V | divider | schematic, qdiv extracted |
| prescaler_clock_duty, CKPRE duty (own row) | 45 to 55 % | 52.07 % | 53.2 % | 51.12 % | divider | schematic, qdiv extracted |
| prescaler_clock_edge, CKPRE 20 to 80 % edge (own row) | at most 52 ps | 33.51 ps | 38.23 ps | 27.64 ps | divider | schematic, qdiv extracted |
| drift_vctrl, VCTRL margin after a -40 to 125 C move (own row) | at least 0 V | 0.3179 V | 0.3192 V | 0.3121 V | drift | schematic, qdiv extracted |
| drift_kvco_low, lower Kvco after the move (own row) | at least 128 MHz/V | 147.6 MHz/V | 129.7 MHz/V | 160.3 MHz/V | drift | schematic, qdiv extracted |
| drift_kvco_high, higher Kvco after the move (own row) | at most 172 MHz/V | 149.1 MHz/V | 144.5 MHz/V | 168.1 MHz/V | drift | schematic, qdiv extracted |
| lock_settle, hold error over the last 2 us | at most 20 ps | 2.476 ps | 3.361 ps | 6.433 ps | settle | schematic, qdiv extracted |
| offset_goal, static phase offset (stretch) | -8 to 8 ps | -0.7526 ps | -2.109 ps | -4.526 ps | settle | schematic, qdiv extracted |
| lock_time_goal, lock time (stretch) | at most 5 us | 0.922 us | 1.73 us | 1.202 us | settle | schematic, qdiv extracted |
| spur, reference spur | at most -40 dBc | -86.04 dBc | -86.9 dBc | -84.83 dBc | settle | schematic, qdiv extracted |
| lock_count, oscillator edges between FB edges, ten cycles | 32 | 32 | 32 | 32 | cycles | schematic, qdiv and lanebuf extracted |
| lock_correction, correction of a 30 ps lead and lag | 1 | 1 | 1 | 1 | cycles | schematic, qdiv and lanebuf extracted |
| cycles_drift, drift of the run with no error (own row) (pending) | -5 to 5 ps | -6.182 ps | -2.53 ps | -9.519 ps | cycles | schematic, qdiv and lanebuf extracted |
| power, monitor off (tt only) | at most 39.5 mW | 37.28 mW |  |  | cycles | schematic, qdiv and lanebuf extracted |
| bandwidth, unity-gain frequency | 1.4 to 2.6 MHz | 1.86 MHz | 1.86 MHz | 2.045 MHz | model | model, qdiv extracted in its block runs |
| phase_margin, phase margin | at least 55 deg | 65.04 deg | 64.14 deg | 64.22 deg | model | model |
| cold_start, reset to lock | at most 500 us | 337.8 us | 337.8 us | 337.8 us | model | model |
| model_agreement, model against transistors, phase step | at most 20 % | 14.45 % | 16.33 % | 15.24 % | agree | model and schematic, qdiv and lanebuf extracted |
| logic_bench, failed checks of the logic bench | 0 | 0 |  |  | logic | model |
| logic_cases, cases of the logic bench | at least 5 | 16 |  |  | logic | model |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | logic | Icarus |
| quadrature_corners, quadrature error of the lane outputs, no mismatch (pending) | -3 to 3 deg | 1.962 deg | 4.487 deg | -1.565 deg | quad | schematic, qdiv and lanebuf extracted |
| duty_corners, duty of the lane outputs, no mismatch (pending) | 48 to 52 % | 48.51 % | 53.89 % | 48.12 % | quad | schematic, qdiv and lanebuf extracted |
| quadrature, quadrature error under mismatch, worst of 20 samples at tt (pending) | -3 to 3 deg | 10.43 deg (sample 19) |  |  | quad | schematic, qdiv and lanebuf extracted |
| duty, duty under mismatch, worst of 20 samples at tt (pending) | 48 to 52 % | 45.45 % (sample 5) |  |  | quad | schematic, qdiv and lanebuf extracted |
| monitor, monitor reading error over -8 to +8 degrees | at most 1.5 deg | 0.2068 deg | 0.5506 deg | 0.0756 deg | monitor | schematic |
| monitor_duty, monitor duty reading error, duty shared by both phases of a pair (own row) (pending) | at most 0.5 % | 0.8931 % | 1.216 % | 1.408 % | monitor | schematic |
| quadrature_drawn, quadrature of the drawn clock path (clkgen configuration) | -3 to 3 deg | 0.7748 deg | 2.101 deg | -0.627 deg | clkpath | extracted |
| qdiv_speed, highest clock that the drawn qdiv divides (clkgen, own row) | at least 4.4 GHz | 6.7 GHz | 5 GHz | 8.8 GHz | clkpath | extracted |
| jitter, integrated jitter at ss (pending) | at most 2.0 ps |  |  |  | model | not estimated |

Other figures of the same run: Kvco at both ends of the landing range is 145 to 158 MHz/V (vco bench); the model takes code 7, 5 and 9 at tt, ss and ff, with Kvco of 143.8, 146.8 and 157.1 MHz/V and a pump of 200, 166 and 240 uA (model bench). In the settle bench's lock run the up and down charges per cycle are 8.5 and -8.5 fC at tt, and the UP against DN skew at the reset edge is 4.1 ps at tt and -6.7 ps at ss. The cycles runs bring a 30 ps lead to 9.8 ps and a 30 ps lag to -13.2 ps over ten cycles at tt. The drawn qdiv divides up to 5.0 GHz at ss, 4 % above 1.1 times the bank top there (stretch row met), and the drawn clock path's quadrature at ss, 2.10 degrees, misses the 1 degree goal (stretch). qdiv is 335.0 um2 and lanebuf 198.1 um2.

The settling run is a schematic run with transistor bias, PFD, pump and filter around an event-driven oscillator and divider fitted to the vco deck at the same corner. The reference cycles, the agreement runs and the quad bench are on transistors alone. Random jitter and phase noise are not estimated yet, so no jitter figure is given.

Supply power of each block in the cycles run with no error at tt (schematic, qdiv and lanebuf extracted), averaged over eight reference cycles:

| Block | mA | mW |
|---|---|---|
| lanes (16 chains into 200 fF) | 15.25 | 27.45 |
| qdiv with its phase drivers | 2.043 | 3.677 |
| vco | 1.475 | 2.654 |
| vcobuf | 1.079 | 1.942 |
| counters | 0.282 | 0.508 |
| cp | 0.222 | 0.400 |
| prescaler | 0.150 | 0.271 |
| pfd | 0.117 | 0.211 |
| bias | 0.089 | 0.161 |
| refdiv | 0.007 | 0.012 |
| monitor (off) | 0.000 | 0.000 |
| total | | 37.28 |

vcobuf is over its 1.2 mW budget because of the third stage that the prescaler clock needs at ss, and qdiv with its two-stage phase drivers is over the 3.3 mW of qdiv and drivers. The deck stays within its limit.

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase-step response at tt, model over transistors](doc/step_tt.png)

The plots are drawn by `make plots` (`bench/plots`) from the whole run named above. The step plot is VCTRL averaged over each reference period, with a 100 ps REF step less the run with no step: the whole transistor deck (schematic) against the loop model on the same corner's block runs.

## Running it

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | the main job: builds the measurement tool and the model, then runs the settling run and the ten reference cycles on transistors at tt (`CORNER=ss` or `ff` for another). It shows each run as it starts and each figure as it comes, and ends with the rows met and missed. It exits non-zero only when a run fails. At tt the settling run takes about 14 CPU minutes and the reference cycles about 40, three runs side by side, so `make` takes about 35 minutes on an idle machine with 4 cores or more. |
| `make model` | the loop model alone at tt, with its block runs (about 8 CPU minutes) |
| `make test` | builds the tools and the two drawn layouts, runs the ctest tests of the measurement tool and the model, then `signoff run` whole on both configurations in `signoff/` side by side (`sokclk.toml`, the whole IP, and `clkgen.toml`, the drawn clock path), and prints the open items; `.ci/run` installs what it needs and calls this |

Other targets: `make layout` (the GDS of qdiv and lanebuf in `build/layout/`), `make layout-png` (their figures), `make rtl-check` (Verilator lint and Yosys synthesis of the logic to sky130_fd_sc_hd cells), `make reset-test` (Icarus reset test), `make logic-check` (self-check of the logic in Icarus and Verilator), `make logic-gates` (the same on the synthesised netlist), `make logic-fault` (the self-check with the watchdog fault), `make logic-bench` (the logic bench through signoff), `make model-tables` (the model bench at the three corners, whose tables the logic bench reads), and `make plots`.

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.
- ngspice with the SKY130 kit under `$PDK_ROOT`.
- Verilator, Icarus Verilog and Yosys with read_slang for the logic.
- Python with the klayout module (`$PYTHON_EXE`) for the layout scripts, and Magic and netgen, which signoff uses for DRC, LVS and extraction.
- cmake and g++ for the measurement tool and the model, and gnuplot for `make plots`.

The whole CI run of 5879ecb in a clean clone (`.ci/run`, empty HOME, 8 cores) took 64.3 minutes of wall time. The rows of `sokclk.toml` took 48.0 minutes and its three planted faults 15.6 minutes after them, while `clkgen.toml` ran alongside in 6.4 minutes. That is over the 60 minutes that the budget table plans, and under the 120 that CI allows. The lpf fault reruns the model bench at every corner, and that bench then ran its 38 short oscillator runs one after another, so the faults' wall time was the model bench's. The model bench now runs them four at a time (commit dbaa141, its tables and figures unchanged at tt, ss and ff). At tt, beside two other runs, it then took under 4 minutes of wall time for 7.4 CPU minutes. Its effect on the whole run is not yet measured. CPU minutes of each bench in that run, summed over its ngspice runs (longest run in brackets), with 8 to 14 processes on the 8 cores:

| Bench | tt | ss | ff | Plan a corner |
|---|---|---|---|---|
| vco | 12.6 (1.9) | 11.6 (1.9) | 14.3 (2.1) | 12 |
| settle | 6.6 (2.5) | 6.0 (2.4) | 7.2 (2.9) | 10 |
| divider | 2.0 (0.8) | 1.9 (0.8) | 2.4 (0.9) | 10 with drift and monitor |
| drift | 3.4 (0.2) | 3.2 (0.2) | 3.4 (0.2) | |
| monitor | 6.8 (0.9) | 6.5 (0.8) | 6.9 (1.1) | |
| model | 7.3 (0.2) | 6.9 (0.2) | 9.0 (0.2) | 8 |
| cycles | 32.9 (9.4) | 32.7 (9.2) | 38.3 (10.1) | 38 |
| agree (with the model bench's block runs) | 25.8 (7.5) | 24.7 (7.0) | 29.4 (7.4) | 30 |
| quad, corner | 1.6 (0.5) | 2.3 (0.4) | 2.3 (0.4) | 35 for the corners and samples |
| quad, 20 samples at tt | 30.7 (0.5) | | | |
| clkpath (clkgen configuration) | 2.7 (0.3) | 1.9 (0.2) | 4.0 (0.3) | 10 for the configuration |
| logic (no corners) | under 0.2 | | | |

In all the rows took 347 CPU minutes and the faults 27 more. The cycles and agree benches are 53 % of it. Their whole-deck runs take about 0.10 CPU minutes a simulated nanosecond, since the repeated units of the pump, the bias and the C2 bank became single kit devices with their multiplier (a ten-cycle run at tt fell from 6.7 to 5.1 CPU minutes with the same figures). DRC, LVS and extraction of the two drawn cells take about 15 seconds. The gating bench (`signoff sim signoff/sokclk.toml gating --corner tt`) has no row and does not run in CI.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for each device size beside it. `spice/clkgen.spice` (qdiv with its phase drivers, four lanes, monitor, and the estimated wires between them) and `spice/pll.spice` (the whole IP, each block on its own supply pin so that its current can be read) are levels that the decks include.

| Block | Function | Ports |
|---|---|---|
| bias | V_REF/R_B reference from a V_BE plus PTAT sum on the vertical pnp, with start-up; sources 20 uA (IBCP) and 50 uA (IBVCO) | VDD VSS EN IBCP IBVCO |
| pfd | tri-state PFD of two resettable flip-flops, starved reset gate for a 200 to 250 ps reset pulse; the up half drives four times harder, because the up switches are four times the down ones; a 4 um keeper on each armed node lets the arming pair win at ss and -40 C | REF FB UP UPB DN DNB VDD VSS |
| cp | 200 uA current-steering pump, cascoded sources steered between VCP and a dummy node held at VCP by a unity-gain amplifier; UP and DN reach the switches through transmission gates, so with EN low or HOLD high both sources stay on the dummy; HOLD ties VCP to VDD/2 | UP UPB DN DNB IBCP EN HOLD VCP VDD VSS |
| lpf | R2 13.6 k, C2 47.6 pF, C1 0.73 pF, R3 8.8 k, C3 with the oscillator port | VCP VCTRL VSS |
| vco | complementary cross-coupled LC oscillator, 1.5 mA tail whose gate is low-passed near 500 kHz against the bias chain's noise, three varactor sections on offset biases, 4-bit binary MIM bank (code 0 highest) | OUTP OUTN VCTRL B0 B1 B2 B3 IBVCO EN VDD VSS |
| coil | 2 nH differential pi model, Q = 10 at 4 GHz | P N VSS |
| vcobuf | AC-coupled self-biased inverter chains of three stages, CKP/CKN for qdiv and a CKPRE driver as strong as the CKN driver for the prescaler | INP INN CKP CKN CKPRE VDD VSS |
| prescaler | 4/5 dual-modulus prescaler of TSPC flip-flops with the modulus gating merged into the latch | CK MC OUT VDD VSS |
| counters | pulse-swallow counters at 1 GHz, N = 4M + A, FB and FB8 = FB/8 | CK MC FB FB8 M0 M1 M2 M3 A0 A1 A2 RSTN VDD VSS |
| refdiv | toggle flip-flop, CLK62 = REF/2 | REF CLK62 VDD VSS |
| qdiv | master-slave divide-by-two of two symmetric latches in a ring, with a shared clock switch on each rail, and four two-stage phase drivers whose quarter-size first stage keeps the latch nets light | CKP CKN I IB Q QB VDD VSS |
| lanebuf | one lane: four two-stage inverter chains into 200 fF | I IB Q QB LI LIB LQ LQB VDD VSS |
| monitor | each phase squared by a gated NAND and an inverter; four tri-state NAND products (I.QB and IB.Q against Q.I and QB.IB) averaged by RC filters for quadrature; I and Q through tri-state inverter units against a matched VDD/2 reference for duty; powered down at MSEL = 00 | I IB Q QB MSEL0 MSEL1 TESTP TESTN VDD VSS |

The prescaler uses the D-latch that merges the OR gate of the 4/5 loop into the first stage of a TSPC flip-flop (Xu Yong et al., "Design of Down Scalers in Mixed-Signal GHz Frequency Synthesizer", Chinese Journal of Semiconductors, 2005, section 3), which saves a gate delay in the 4 GHz loop.

## Layout

qdiv and lanebuf are drawn by one short klayout.db script each (`layout/qdiv.py`, `layout/lanebuf.py`), which `make layout` runs into `build/layout/`. Each script places its own devices and wires, ties its wells and substrate inside the cell and labels every port on metal. signoff checks both with the kit's KLayout deck and Magic's full rules, matches them with netgen and extracts them with capacitance only. The other blocks are not drawn, so the wires between blocks in `spice/clkgen.spice` and `spice/pll.spice` stay estimated.

| Cell | Area | Extracted wiring | Layout |
|---|---|---|---|
| qdiv | 335 um2 | 73.2 fF | two latches mirrored about their shared clock switches, the latch nets on four equal minimum-width tracks, clocks on met3 at the gate rows, a phase driver at each end |
| lanebuf | 198.1 um2 | 67.6 fF | four identical two-stage chains at a 4.9 um pitch in the order I, Q, IB, QB, outputs on 0.6 um met2, a VDD met2 line beside each input stub so that the four inputs load alike within 0.011 fF |

![qdiv layout](doc/layout_qdiv.png)

![lanebuf layout](doc/layout_lanebuf.png)

`make layout-png` draws the two figures (`bench/layout_png.py`) from the built layouts.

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
| model | block runs at the corner (tuning of every code, control port, pump DC curves, HOLD resistance, AC fit of lpf, PFD reset and skew), the noise runs of the jitter estimate (below), then the model | bw_mhz pm_deg cold_lock_us jitter_ps, the loop values and the noise sources |
| agree | the model bench's block runs, then the whole deck started in lock as in cycles, with and without a 100 ps REF step, VCTRL averaged over each reference period against the model's response | step_error_pct |
| pfd | bias, pfd and cp with equal REF and FB, 12 reference cycles at -40 C and 125 C and at 1.71 V and 1.89 V, at the corner's process and passives | missing_pulses, reset and skew of each condition |
| logic | the logic bench around the model and the Icarus reset test | failures cases unknown_outputs |
| flow | the control logic through the stock OpenROAD flow on sky130hd (`flow/run.sh`), then OpenSTA on the routed design at the slow and fast Liberty corners, each in its own session with a 5 % derate, and power at the typical one (no corners) | setup_slack_ns hold_slack_ns route_violations power_mw |
| quad | bias, vco, coil, vcobuf and the prescaler, then clkgen (extracted qdiv and lanebuf, the monitor off) with 200 fF on each of the sixteen outputs; the code nearest 4.0 GHz from short runs in the same deck, VCTRL solved for 4.0 GHz, eight output periods measured after 5 ns; the corners and 20 fixed-seed mismatch samples at tt | quad_error_deg duty_pct, and the same on the driven phases |
| monitor | the monitor fed by four phases through inverters like the phase drivers, Q and QB skewed by -8, -4, 0, 4 and 8 degrees, then I and IB both at 46 % and both at 54 % read through the duty selections | error_deg duty_error_pct |
| clkpath (clkgen configuration) | extracted qdiv and lanebuf in clkgen, clocked at 4.0 GHz through kit inverters, 200 fF loads, no mismatch; then the clock raised until the extracted qdiv no longer divides by two | quad_error_deg qdiv_fmax_ghz qdiv_fmax_ratio |

Notes on what the benches leave out:

- The vco bench's tuning runs leave the counters out to stay within the CPU budget. The counters load only the prescaler's output, which the tank does not see through vcobuf. The division runs carry them.
- The settling run holds no tank. Its divider is an XSPICE oscillator at the divided frequency, whose edges are breakpoints, so a 1 ns maximum step resolves every FB edge. A 5 ps run at tt moved the hold error, offset and spur by 0.7 %, 2.6 % and 0.11 dB.
- The whole-deck runs start from a hand-written `.nodeset` of the tank, the varactor gates and the clock nodes, with no guess run. At ff the operating point needs gmin stepping, during which ngspice reports overflows of the varactor model. The bench lets those reports pass only before the transient starts and only when gmin stepping completes.
- Random jitter and phase noise are estimates from `.noise` runs and impulse sensitivities, shaped by the model (below). No transient run here carries device noise.

## Documents

- `doc/design_review.rst`: the faults found in the plan, with the test or run that covers each.
- `doc/failures.md`: the design failures met while the blocks were built, with cause and fix.
- `doc/control_logic.md`: the control logic, its registers and its checks.
- `doc/tuning_tt.png`, `doc/lock_tt.png` and `doc/step_tt.png`: tuning curves, the lock transient and the phase-step response of the model over the transistor deck at tt, drawn by `make plots` (`bench/plots`) from a whole run.
- `doc/layout_qdiv.png` and `doc/layout_lanebuf.png`: the drawn cells, drawn by `make layout-png` (`bench/layout_png.py`) from the built layouts.
