# sokclk

sokclk is a 4.0 GHz integer-N LC charge-pump PLL on SKY130 that gives four-phase 2.0 GHz clocks (I, Q, IB, QB) to four 4 Gb/s half-rate SerDes receive lanes. It multiplies a 125 MHz reference by 32, runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C, and carries a monitor that reports quadrature error and duty cycle as differential DC voltages on a test pair. Every block is a hand-written transistor subcircuit on the kit's devices; only the coil is a pi model, kept outside the drawn cells. The clock path cells qdiv and lanebuf are drawn, and every bench simulates their extracted netlists. A continuous quadrature servo (qservo, no stored code) senses the driven phases and moves CKN against CKP in vcobuf.

```
 REF 125M ─┬──────────────► PFD ─UP/DN─► CP ─► LPF (R2 C2 C1, R3 C3) ─VCTRL─► VCO ◄─► coil (pi, Q 10)
           │                  ▲            ▲                                   │ BANK[3:0]
           └► REFDIV ─CLK62─┐ │ FB 125M    │ IBCP        BIAS ─IBVCO───────────┘
                            ▼ │            │                                   ▼
   register bus ─► CTRL (SystemVerilog) ◄─FB8── COUNTERS ◄─1G─ PRESCALER 4/5 ◄─ VCOBUF ─► QDIV ÷2 ─► LANEBUF x4 ─► 16 outputs, 200 fF each
                   BANK, HOLD, EN, M, A, MSEL                  (M, A, MC)          ▲             ├─► MONITOR ─► TESTP/TESTN
                                                                         CORP, CORN└── QSERVO ◄──┘
```

The control logic (CTRL, SystemVerilog in `rtl/`) starts the IP, searches the bank, detects lock and holds the registers. The C++ loop model in `model/` runs around the Verilated logic, and takes every loop value from block runs at the corner being judged. The transistor decks hold the bank code, enables, HOLD, M = 8, A = 0 and MSEL = 00 as static levels, because no logic acts within their runs.

## Results

Every figure below is from the whole `signoff run` of both configurations for commit ee9df11 in a clean clone (`.ci/run`, empty HOME), except the jitter estimates at tt and ff, which come from `make jitter` of df52330 (CI holds the jitter row at ss only). The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high res and cap) and ff (1.89 V, -40 C, low res and cap). "schematic" is a simulation of the hand-written netlists with estimated wire loads between blocks, "extracted" means that the drawn qdiv and lanebuf are simulated from their extracted netlists (capacitance only), "model" is the loop model on block runs of the same corner, and "routed logic" is the control logic after the OpenROAD flow. The jitter is an estimate (see below). "pending" means the row stands in `signoff/pending` with its attempts. sokclk ends SIGNOFF OPEN with 34 of 40 spec items passed and its 3 planted faults caught, and clkgen ends SIGNOFF PASS. Against the whole run of a0fdefa on the same machine, every row reads the same except model_agreement, which was 16.74 / 19.03 / 18.06 % at tt / ss / ff before the model took the pump's pulsed currents, and cycles_drift, which moved by at most 0.0002 ps with the seeded operating points.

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
| quadrature, quadrature error under mismatch, worst of 20 samples at tt (pending) | -3 to 3 deg | -8.925 deg (sample 2) |  |  | quad | schematic, qdiv and lanebuf extracted |
| duty, duty under mismatch, worst of 20 samples at tt (pending) | 48 to 52 % | 46.67 % (sample 18) |  |  | quad | schematic, qdiv and lanebuf extracted |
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

Other figures of the same run: the model takes code 7, 5 and 9 at tt, ss and ff. After the 100 ps phase step VCTRL peaks at -23.47 / -22.13 / -23.62 mV after 51.9 / 51.9 / 43.9 ns in the whole deck and at -22.57 / -21.15 / -22.92 mV in the model (cycles bench). The drawn qdiv divides up to 5.2 GHz at ss, 8.9 % above 1.1 times the bank top that clkpath measures there (4.339 GHz, stretch row met), and the drawn clock path's quadrature at ss, 2.14 degrees, misses the 1 degree goal (stretch). The start bench finds 90 % of the tank's swing 41.3 ns after EN in the first start at tt. The routed logic meets setup by 1.37 ns at the slow Liberty corner and hold by 0.11 ns at the fast one. qdiv is 335.0 um2 and lanebuf 198.1 um2. The settle bench's up and down charges and the PFD skew were last read in the run of a2a3ccf (9.4 and -9.5 fC a cycle at tt, skew 4.2 ps at tt and -6.5 ps at ss).

The quad bench now starts the clock path from rest and reads its figures after the lanes settle. Its single-bench runs (`signoff sim signoff/sokclk.toml quad`, commit 2fd5462, before the vco's start switch) gave the figures below, against the whole run of df52330 in brackets. The whole run of a2a3ccf gave the same nominal figures to every printed digit and drew new mismatch samples (worst 13.31 degrees and 45.14 %, both sample 19, 13 of 20 outside the duty window). The skew is that of CKN's rising crossing against half a period after CKP's, in picoseconds and in degrees of the 4 GHz clock. The spacings are the worst of each adjacent pair over the lanes, as errors from 90 degrees.

| Figure | tt | ss | ff |
|---|---|---|---|
| quad_error_deg, no mismatch | 1.912 (1.96) | 4.211 (4.507) | -1.534 (-1.544) |
| duty_pct, no mismatch | 48.55 (48.54) | 53.90 (53.91) | 48.16 (48.15) |
| settle_ns of the lanes | 5.77 | 6.37 | 5.42 |
| I to Q, Q to IB, IB to QB, QB to I (deg) | 1.12, -1.70, 1.91, -1.33 | 1.21, -2.55, 4.21, -2.88 | 0.97, -1.53, 1.25, -0.70 |
| same on the driven phases (deg) | 0.95, -1.50, 1.73, -1.18 | 0.49, -1.41, 2.65, -1.73 | 0.96, -1.52, 1.24, -0.69 |
| CKN skew (ps, deg) | -1.44, -2.08 | -2.24, -3.22 | -1.13, -1.62 |
| CKP and CKN duty (%) | 50.35, 50.30 | 51.97, 51.99 | 49.89, 49.86 |
| quad_error_deg, worst of 20 samples at tt | 11.45, sample 5 (11.53, sample 5) |  |  |
| duty_pct, worst of 20 samples at tt, 18 outside 48 to 52 % | 45.69, sample 7 (45.67, sample 7) |  |  |
| settle_ns of the lanes, samples at tt | 5.27 to 7.17 |  |  |
| CPU minutes of the bench | 24.9 (20 samples and the corner) | 1.4 | 1.4 |

At every corner CKP and CKN have the same duty within 0.05 %. At ss the IB to QB error grows from 2.65 degrees at the driven phases to 4.21 at the lanes, beside 2.2 ps of CKN skew. Among the samples of 2fd5462, in the worst (5) the four spacings alternate in sign at 8.8 to 11.4 degrees, so Q and QB move together against I and IB, and CKP and CKN duties are 52.2 and 48.9 % with CKN 1.2 ps late. In sample 7, the worst for duty, CKN is 7.5 ps early and the duties are 50.2 and 50.9 %.

The settling run is a schematic run with transistor bias, PFD, pump and filter around an event-driven oscillator and divider fitted to the vco deck at the same corner. The reference cycles with the phase step and the quad bench are on transistors alone.

Supply power of each block in the cycles run with no error at tt of the whole CI run of 77d0826 in a clean clone (schematic, qdiv and lanebuf extracted), averaged over the last eight of its ten reference cycles. Its total is the power row's 38.71 mW, which the whole run of ee9df11 gave to the same digits.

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

The control logic adds an estimated 0.72 mW at tt (flow bench, routed logic, inputs toggling 0.1 times a cycle), inside the 40 mW of the specification with the deck. vcobuf is over its 1.2 mW budget because of the third stage that the prescaler clock needs at ss and CKPRE's own input chain, and qdiv with its two-stage phase drivers is over the 3.3 mW of qdiv and drivers.

### Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate. The model bench builds each source from short runs at the corner, and `sokmodel jitter` shapes them with the loop at its locked operating point and integrates them from 10 kHz to 62.5 MHz on the 2 GHz outputs. The reference is taken as noiseless.

- Oscillator: the impulse sensitivity function from 20 charge kicks of 12 fC in one transient at 200 steps a cycle, against a run without kicks, and `.noise` of the held tank at 16 points of the cycle (Hajimiri and Lee's time-variant model). Noise near DC is counted through each device's own path, and the part that enters through the tail current is scaled by the tail's measured pull on the frequency.
- Pump and bias: `.noise` with both currents on, carried through the pulse train of the reset pulse, so that noise slower than the pulse counts at the duty squared.
- Filter resistors: `.noise` of lpf alone at VCTRL, with the oscillator's control port as its load.
- Divider chain and PFD, and the clock path from the tank to a lane output: each stage's noise current with its output held at VDD/2, over its node capacitance and edge slope, summed along the path.

| Source (ps rms) | Budget at ss | tt | ss | ff |
|---|---|---|---|---|
| oscillator | 0.6 | 1.842 | 0.862 | 2.312 |
| pump and bias | 0.8 | 0.309 | 0.383 | 0.279 |
| divider chain and PFD | 0.5 | 0.068 | 0.102 | 0.077 |
| filter resistors | 0.3 | 0.107 | 0.139 | 0.089 |
| vcobuf, qdiv, phase drivers and a lane buffer | 0.4 | 0.045 | 0.070 | 0.049 |
| total (root sum of squares) | 1.2, limit 2.0 | 1.872 | 0.961 | 2.332 |

The oscillator's free-running phase noise at 1 MHz is -90.8, -97.6 and -88.5 dBc/Hz at tt, ss and ff (4 GHz, white part), with a 1/f^3 corner near 200 to 250 kHz. It is set by the bias chain's noise, which the tail mirror copies 30 times and which the tail current turns into frequency. A step of the tail current pulls the frequency by -41 to -95 MHz/mA over the corners, about twice what the tail's current into the tank explains. The tail gate is therefore low-passed near 500 kHz (80 kOhm against its 4 pF), which moved the ss estimate from 1.44 to 0.96 ps. The estimate fits the noise near DC from 10 kHz to 1 MHz and applies that fit at every offset, so it does not credit the filter's roll-off above 500 kHz, where most of the oscillator's share lies. The oscillator share is thus an upper estimate, and it stands over its budget in `signoff/pending` (key `oscillator_noise`). The row jitter is held at ss only, so CI makes the noise runs at ss only, and `make jitter` makes them at tt, ss and ff outside CI. The tt and ff columns above are from the whole run of df52330, when CI still made them at every corner.

![Phase noise by source at ss](doc/phase_noise_ss.png)

### Crossings

`make crossings` runs each block's shortest bench once, outside CI, at four crossings of the specification's ranges: ss at 1.71 V and -40 C, ff at 1.71 V and 125 C, and the passives against the transistors (ss with low res and cap, ff with high res and cap). It writes `doc/crossings.md` with every figure and verdict. Its first run found the PFD stalling after its first reset at ss and -40 C, because a keeper beat the arming pair there. The keeper is now 4 um long, and the pfd bench holds the PFD at both ends of the temperature and supply ranges at every corner in CI (row `pfd_pulses`). In the run of df52330 the model bench runs through at every crossing, with bandwidth 1.81 to 2.24 MHz and phase margin 60.0 to 66.6 degrees. The misses stand in `signoff/pending`: the bank benches stop at ss and -40 C, where the high codes start only after about 75 ns; qdiv stops at 1.1 times the bank top behind vcobuf at ss with low passives; the lane quadrature and duty miss at ss and -40 C and at ss with low passives; the jitter estimate reads 2.32 ps at ff, 125 C and 1.71 V and 2.26 ps at ss with low passives (oscillator share, an upper estimate); and the monitor's duty reading misses as at the corners. The start bench, added since, was run at ss and -40 C alone (commit a2a3ccf): the tank at code 8 reaches 90 % of its swing 118 and 127 ns after EN, so the bench fell back to 400 ns spans, and every lane divides by two in both starts. `doc/crossings.md` is not yet regenerated with it.

## Running it

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | the main job: builds the measurement tool, the model and the drawn cells, then runs the settling run and the ten reference cycles on transistors at tt (`CORNER=ss` or `ff` for another). It shows each run as it starts and each figure as it comes, and ends with the rows met and missed. It exits non-zero only when a run fails. In a clean clone of ee9df11 with an empty HOME it ran through in 24.1 minutes and 36 CPU minutes of user time on the 2.45 GHz machine, beside a whole CI run, every row of its two benches at tt met except power_goal (stretch) and cycles_drift (pending), with the cycles bench now holding the phase step. |
| `make model` | the loop model alone at tt, with its block runs and the noise runs of the jitter estimate |
| `make test` | builds the tools and the two drawn layouts, runs the ctest tests of the measurement tool and the model, then `signoff run` whole on both configurations in `signoff/` side by side (`sokclk.toml`, the whole IP, and `clkgen.toml`, the drawn clock path), and prints the open items; `.ci/run` installs what it needs and calls this |

Other targets: `make layout` (the GDS of qdiv and lanebuf in `build/layout/`), `make layout-png` (their figures), `make rtl-check` (Verilator lint and Yosys synthesis of the logic to sky130_fd_sc_hd cells), `make reset-test` (Icarus reset test), `make logic-check` (self-check of the logic in Icarus and Verilator), `make logic-gates` (the same on the synthesised netlist), `make logic-fault` (the self-check with the watchdog fault), `make logic-bench` (the logic bench through signoff), `make model-tables` (the model bench at the three corners, whose tables the logic bench reads), `make flow` (the control logic through the OpenROAD flow into `build/flow`, about 3 minutes), `make flow-bench` (the flow bench through signoff), `make flow-gates` (the reset test and the self-check on the routed netlist), `make layout-ctrl-png` (the figure of the routed logic), `make jitter` (the model bench with the noise runs of the jitter estimate at tt, ss and ff into `build/jitter/`, outside CI, which runs them at ss only), `make crossings` (each block's shortest bench at the four crossings, about 140 CPU minutes, outside CI, writes `doc/crossings.md`) and `make plots`.

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.
- ngspice with the SKY130 kit under `$PDK_ROOT`.
- Verilator, Icarus Verilog and Yosys with read_slang for the logic, and OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout for the flow.
- Python with the klayout module (`$PYTHON_EXE`) for the layout scripts, and Magic and netgen, which signoff uses for DRC, LVS and extraction.
- cmake and g++ for the measurement tool and the model, and gnuplot for `make plots`.

### CPU and CI time

The whole CI run of ee9df11 in a clean clone (`.ci/run`, empty HOME) on an 8-core machine with an AMD EPYC processor (family 25 model 1, 2.45 GHz) passed in 34.3 minutes of wall time, with 213.8 CPU minutes in its ngspice runs (230.4 minutes of user time in all): 192.6 in the rows of `sokclk.toml`, 17.4 in its planted faults and 3.7 in `clkgen.toml`. The whole CI run of a0fdefa on the same machine took 48.0 minutes and 313.0 CPU minutes (331.6 of user time), so the run now takes 68 % of its CPU minutes. Other bench runs shared the machine for about the first 25 minutes of the a0fdefa run, which raised its CPU time too: the benches that did not change read 5 to 30 % more there (quad samples 25.3 against 23.6, start 9.5 against 7.2). With a0fdefa's figure taken 10 % lower the share is still 76 %. The run of ee9df11 is within the budget table of the architecture (about 250 CPU minutes and 40 minutes on the faster machine), where that of a0fdefa was not. Machines of this kind differ by up to 2.4 times, so a run of about 82 minutes is to be expected on the slowest.

The whole CI run of ad16b25, which has the same netlists, layouts and benches as ee9df11, was run again in a clean clone with an empty HOME on a machine of the same kind (AMD EPYC, family 25 model 1, 2.45 GHz, 8 cores), with `make` in a second clean clone and other simulations beside it for its first 45 minutes: it passed in 49.8 minutes with 212.9 CPU minutes in its ngspice runs (192.6 in the rows of `sokclk.toml`, 16.5 in its faults, 3.9 in clkgen), with the same verdicts and figures, and `make` ran through in 40.2 minutes beside it.

`make test` ends with the CPU minutes of every bench and corner, summed over its ngspice runs from their cpu.txt files by `sokmeas cpu`. In CPU minutes, with the longest single run in brackets and a0fdefa's figure after the slash:

| Bench | tt | ss | ff |
|---|---|---|---|
| cycles (a0fdefa: cycles and agree) | 29.3 (6.7) / 52.8 | 27.4 (6.0) / 53.5 | 31.0 (7.0) / 57.4 |
| clkpath (clkgen) | 1.2 (0.2) / 3.1 | 1.2 (0.2) / 2.4 | 1.3 (0.2) / 4.7 |
| divider | 1.7 (0.7) / 1.9 | 1.6 (0.7) / 1.6 | 1.6 (0.7) / 1.7 |
| drift | 1.3 (0.1) / 1.4 | 1.4 (0.1) / 1.4 | 1.5 (0.1) / 1.5 |
| model | 3.4 (0.2) / 3.6 | 6.4 (1.1) / 6.6 | 3.9 (0.2) / 3.8 |
| monitor | 5.0 (0.7) / 5.5 | 4.9 (0.7) / 5.2 | 5.1 (0.7) / 5.5 |
| pfd | 1.1 (0.3) / 1.1 | 1.0 (0.3) / 1.1 | 1.1 (0.3) / 1.2 |
| quad | 1.4 (1.2) / 1.3 | 1.0 (0.7) / 1.4 | 1.2 (0.9) / 1.3 |
| quad, 20 samples at tt | 23.6 (1.3) / 25.3 |  |  |
| settle | 4.4 (2.4) / 5.4 | 4.0 (2.2) / 4.8 | 4.7 (2.5) / 5.4 |
| start | 2.2 (2.2) / 3.1 | 2.0 (2.0) / 2.7 | 3.0 (3.0) / 3.7 |
| vco | 5.8 (1.5) / 7.7 | 5.0 (1.3) / 6.7 | 5.7 (1.6) / 7.9 |

The planted faults took 12.8 CPU minutes in the lpf fault's model benches and 4.7 in the prescaler fault's divider benches (13.8 and 5.5 for a0fdefa). The cuts:

- The cycles bench holds the phase step. One preparation (calibration, bank search, the model's curve and block runs, lock start, placement, static offset) serves four whole-deck runs side by side: no error, 30 ps lead, 30 ps lag and the step. The model's curve and block runs run beside the lock start.
- Every whole-deck run after the first starts from a nodeset of every node of an earlier run's operating point with the pump in the same state: the tuning run at VDD/2 for the runs with the pump off, and a 5 ps run beside the placement run for the runs in lock. Newton then converges in about ten iterations instead of 1900 to 3300 of dynamic gmin stepping (a 1.5 ns start check took 8.5 CPU seconds against 36.2 at tt). Every figure of the cycles bench at tt, ss and ff is the same as in the run of a0fdefa, but the drift of the run with no error, which moved by at most 0.0002 ps.
- The vco bench runs only the window ends of every code, four at a time, which is all that its rows read. The tuning plot takes VDD/2 and the searched code's curve from the model bench.
- clkpath bisects qdiv's speed on its 100 MHz grid and ends on a pair of runs one step apart that pass and fail (7 runs at each corner against 15 to 24).
- The settle bench reads its curve point at VDD/2 from the bank search's run of the same code.
- Every ngspice run takes one of the machine's slots, one a core (`bench/common.sh`). A waiting whole-deck run goes first, then a smaller run of the cycles bench, then the rest, and at most six of the eight slots hold whole-deck runs. Each run is timed in a subshell of its own, so that a background run ending meanwhile is not counted twice.

Each bench's time-out (`minutes` in `signoff/sokclk.toml`) is at least three times its longest wall time at one corner in the run of ee9df11 and at most 100 minutes: cycles 16.7 minutes (time-out 100), model 26.6 (100), vco 23.9 (100), settle 22.9 (100), clkpath 15.9 (60), quad 9.2 a sample (60), monitor 8.7 (60), start 8.9 (30), drift 4.3 (30), divider 4.0 (30), flow 4.3 (30), pfd 2.1 (20), logic 0.1 (10). The vco, settle and model benches wait for slots behind the whole-deck runs for most of their time, and a second whole run of 3adbfe9 with `make` beside it for its first 29 minutes (37.5 minutes, 208.4 CPU minutes, the same figures and verdicts) took them to 31.3, 25.1 and 29.6 minutes, so their time-outs are 100. The gating bench (`signoff sim signoff/sokclk.toml gating --corner tt`) has no row and does not run in CI.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for each device size beside it. `spice/clkgen.spice` (qdiv with its phase drivers, four lanes, the monitor, the quadrature servo, and the estimated wires between them) and `spice/pll.spice` (the whole IP, each block on its own supply pin so that its current can be read) are levels that the decks include.

| Block | Function | Ports |
|---|---|---|
| bias | V_REF/R_B reference from a V_BE plus PTAT sum on the vertical pnp, with start-up; sources 20 uA (IBCP) and 50 uA (IBVCO) | VDD VSS EN IBCP IBVCO |
| pfd | tri-state PFD of two resettable flip-flops, starved reset gate for a 200 to 250 ps reset pulse; the up half drives four times harder, because the up switches are four times the down ones; a 4 um keeper on each armed node lets the arming pair win at ss and -40 C | REF FB UP UPB DN DNB VDD VSS |
| cp | 200 uA current-steering pump, cascoded sources steered between VCP and a dummy node held at VCP by a unity-gain amplifier; UP and DN reach the switches through transmission gates, so with EN low or HOLD high both sources stay on the dummy; HOLD ties VCP to VDD/2 | UP UPB DN DNB IBCP EN HOLD VCP VDD VSS |
| lpf | R2 13.6 k, C2 47.6 pF, C1 0.73 pF, R3 8.8 k, C3 with the oscillator port | VCP VCTRL VSS |
| vco | complementary cross-coupled LC oscillator, 1.5 mA tail whose gate is low-passed near 500 kHz against the bias chain's noise and bypassed for about 140 ns after EN rises so that the tank starts within about 40 ns, three varactor sections on offset biases, 4-bit binary MIM bank (code 0 highest) | OUTP OUTN VCTRL B0 B1 B2 B3 IBVCO EN VDD VSS |
| coil | 2 nH differential pi model, Q = 10 at 4 GHz | P N VSS |
| vcobuf | AC-coupled self-biased inverter chains of three stages for CKP and CKN, whose input bias CORP and CORN move through weak injectors; a chain of its own from INN for CKPRE, ahead of the correction, with a matched load on INP | INP INN CORP CORN CKP CKN CKPRE VDD VSS |
| prescaler | 4/5 dual-modulus prescaler of TSPC flip-flops with the modulus gating merged into the latch | CK MC OUT VDD VSS |
| counters | pulse-swallow counters at 1 GHz, N = 4M + A, FB and FB8 = FB/8 | CK MC FB FB8 M0 M1 M2 M3 A0 A1 A2 RSTN VDD VSS |
| refdiv | toggle flip-flop, CLK62 = REF/2 | REF CLK62 VDD VSS |
| qdiv | master-slave divide-by-two of two symmetric latches in a ring, with a shared clock switch on each rail, and four two-stage phase drivers whose quarter-size first stage keeps the latch nets light | CKP CKN I IB Q QB VDD VSS |
| lanebuf | one lane: four two-stage inverter chains into 200 fF | I IB Q QB LI LIB LQ LQB VDD VSS |
| qservo | quadrature servo, a continuous circuit with no stored code: each driven phase squared by a NAND gated by EN, four NOR products low-to-high from one phase's rising edge to the next one's, the I to Q and IB to QB products against the other two through RC sums, a pmos integrator whose outputs CORP and CORN move apart and whose common level a common-mode loop holds at VDD/2; every current off and both outputs at mid-scale while EN is low. SKI and SKQ, which are to trim the complementary pairs in qdiv, are held at mid-scale and not yet used | I IB Q QB EN CORP CORN SKI SKQ VDD VSS |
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

`flow/run.sh` places and routes the logic through the stock OpenROAD flow on sky130hd (`flow/config.mk`, constraints in `flow/ctrl.sdc`): CLK62 at 16 ns, FB8 in an asynchronous clock group, the register bus with 4.8 ns of input and output delay, repair at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, 45 % utilisation and a clock tree of small buffers. The kit has no slow Liberty at 125 C, so 1.60 V and 100 C stand in for it. The flow bench times the routed design with OpenSTA at each corner in its own session with a 5 % derate (`flow/sta.tcl`), counts detailed-route and antenna violations, and estimates power at the typical Liberty with every input toggling 0.1 times a cycle. The routed block holds 993 cells besides taps and fill on a 146.5 um square. Its power of 0.72 mW misses the 0.5 mW goal (stretch): with every input still, the 145 flops' clock pins and the clock tree draw 0.59 mW, so the goal needs clock gating of the registers that change about once a window.

![Routed control logic](doc/layout_ctrl.png)

The loop model (`build/sokmodel`) is an event-driven simulator around the Verilated logic. Its events are REF and FB edges, the PFD reset and the CLK62 and FB8 edges, and between events it solves the filter exactly and integrates the oscillator phase along the tuning curve of the applied code. It reads three tables of a corner: the tuning curve of every code, the up and down pump current against VCP, and the filter elements, PFD reset and skew and HOLD resistance. A code of the tuning table may have only its row at VDD/2, and it then takes the curve of the nearest code with two rows or more (the lower one on a tie), scaled to pass through that row. A code may also be left out. `step` needs only the curve of the code it runs at, while `linear`, `cold`, `logic` and `jitter` need every code, because each of them starts from the code that the bank search takes.

| Command | Output |
|---|---|
| `sokmodel linear --icp A --kvco HZ_PER_V --n N --r2 OHM --c1 F --c2 F --r3 OHM --c3 F --fref HZ`, or `--corner DIR` | unity-gain frequency and phase margin, the pump's sampling delay of Ts/2 included |
| `sokmodel cold --corner DIR` | time from reset to `locked`, bank search included |
| `sokmodel step --corner DIR --code C --vstart V --step-s S --at-s T --length-s L` | VCTRL averaged over each reference period, with and without a REF step |
| `sokmodel logic --cases DIR` | the logic bench: 16 self-checking cases on the tables of tt, ss and ff |
| `sokmodel jitter --corner DIR --spectrum FILE` | the estimated rms jitter of the 2 GHz outputs from 10 kHz to 62.5 MHz, in total and for each source, from `DIR/noise.txt` and `DIR/filter_noise.txt`, and the phase noise of each source and the total in FILE |

The logic bench covers cold start at each corner, a target that no code reaches (cal_fail, never locked), the tuning table moved 4 MHz and 12 MHz beyond reach after lock, a burst of ten slips, the reference stopped for 20 us with the flags read while it is stopped, register writes during lock, restart, and refused M and A. Its tables in `tests/cases/model/` are generated by `make model-tables` from the model bench.

## Benches

One script, `bench/sokbench`, runs every bench through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (`bench/common.sh` and one file for each bench), and the C++ tool `sokmeas` (in `measure/`, tested under `tests/measure/`) turns the waveforms into figures. Benches share no results. Every run that passes a voltage, a table or an edge time to another run uses one maximum step of 5 ps (50 steps of a 4 GHz cycle), with crossings interpolated.

| Bench | What it runs | Figures |
|---|---|---|
| vco | bias, vco and coil loaded by vcobuf, qdiv and the prescaler, all 16 codes at 0.4 V and VDD - 0.4 V, four runs at a time; then the counters added at the bank's lowest and highest frequency | fmin_ghz fmax_ghz overlap_mhz divide_errors |
| divider | vcobuf driven by the tank's swing through 250 ohm a side, with the prescaler, counters and qdiv as its load, at the bank's lowest frequency with CORP 0.4 V above CORN and at 1.1 times its highest with CORP 0.4 V below CORN, the two ends of the servo's correction | ckpre_swing_v (between the rails) ckpre_edge_ps ckpre_duty_pct divide_errors |
| drift | the code searched at -40 C and 1.89 V and kept at 125 C and 1.71 V, and the reverse, at the corner's process | vctrl_margin_v kvco_min_mhz_v kvco_max_mhz_v |
| settle | transistor bias, pfd, cp and lpf around an event-driven oscillator and divider fitted to the searched code, from VCTRL = VDD/2 with a 1 ns phase error, 5 us (the lock from half a bank step plus the 2 us hold window); then 42 reference cycles in lock at 5 ps with an ammeter between cp and lpf | hold_error_ps lock_us offset_ps spur_dbc, up and down charge, skew |
| cycles | the bank search in tuning runs, the searched code's curve from VDD/2 to one grid point past the two around 4.0 GHz and the model bench's block runs at that code, beside them the whole transistor deck started in lock: VCTRL for 4.0 GHz from two tuning runs, the oscillator started at its running state, a placement run with the pump off, REF placed on its FB edges less the pump's static offset; then four runs side by side, ten reference cycles with no error, 30 ps early and 30 ps late, and nine with every REF edge from edge 1 on 100 ps later, whose VCTRL averaged over each reference period is compared with the model's response | count correction drift_ps step_error_pct power_mw and each block's current |
| gating | pfd, cp and lpf with the pump stopped by EN and then by HOLD while the PFD runs | VCTRL movement in each part |
| model | block runs at the corner (every code at VDD/2, where the calibration holds VCTRL, the searched code every 0.1 V across the window and its two neighbours at both ends of it, control port, pump DC curves, two trains of 100 ps errors for the current of each pump source on alone, HOLD resistance, AC fit of lpf, PFD reset and skew), at ss the noise runs of the jitter estimate (below), then the model | bw_mhz pm_deg cold_lock_us, jitter_ps at ss, the loop values and the noise sources |
| pfd | bias, pfd and cp with equal REF and FB, 12 reference cycles at -40 C and 125 C and at 1.71 V and 1.89 V, at the corner's process and passives | missing_pulses, reset and skew of each condition |
| logic | the logic bench around the model and the Icarus reset test | failures cases unknown_outputs |
| flow | the control logic through the stock OpenROAD flow on sky130hd (`flow/run.sh`), then OpenSTA on the routed design at the slow and fast Liberty corners, each in its own session with a 5 % derate, and power at the typical one (no corners) | setup_slack_ns hold_slack_ns route_violations power_mw |
| quad | bias, vco, coil, vcobuf and the prescaler, then clkgen (extracted qdiv and lanebuf, the monitor off) with 200 fF on each of the sixteen outputs; the code nearest 4.0 GHz from short tank runs of the same circuit without clkgen, VCTRL solved for 4.0 GHz; a 32 ns run with the clock path started from rest and the servo held at mid-scale until 7 ns and closed after, read from the time at which every spacing and high time of every lane stays within 0.2 degrees of the last period's, with at least eight output periods after it; the corners and 20 fixed-seed mismatch samples at tt | quad_error_deg duty_pct settle_ns, the four adjacent spacings and their I to Q balance, the same on the driven phases, servo_offset_deg (the balance left at the driven phases), the CKN skew against CKP and both clock duties |
| start | bias, vco, coil, vcobuf, the prescaler and clkgen (extracted qdiv and lanebuf) with 200 fF on each output, from the operating point with EN of the oscillator low and no initial condition; code 8 at VDD/2, as the calibration starts; EN rises at 1 ns, falls 100 ns later and rises again after 20 ns; in each start every lane period of the 10 ns that begin 20 ns after the tank reaches 90 % of its swing is counted against the tank, and the servo, released from mid-scale at each EN rise, is timed from the tank's 90 % swing until CORP - CORN stays within 5 mV of its mean over the span's last 5 ns, at a 10 ps maximum step | phase_errors servo_settle_ns, the time to 90 % of the swing and the lanes' quadrature in each start |
| monitor | the monitor fed by four phases through inverters like the phase drivers, Q and QB skewed by -8, -4, 0, 4 and 8 degrees, then I and IB both at 46 % and both at 54 % read through the duty selections | error_deg duty_error_pct |
| clkpath (clkgen configuration) | extracted qdiv and lanebuf in clkgen, clocked at 4.0 GHz through kit inverters, 200 fF loads, no mismatch; then the bank top from a vco run at code 0 and the top of the window, and the highest clock at which the extracted qdiv still divides by two, bisected on a 100 MHz grid to a pair of runs one step apart that pass and fail | quad_error_deg qdiv_fmax_ghz qdiv_fmax_ratio bank_top_ghz |

Notes on what the benches leave out:

- The quad bench's tank runs leave clkgen out, which costs seven eighths of a run. Its load does not reach the tank through vcobuf: at code 6 at tt and code 9 at ff the tank ran at the same frequency within 0.2 ppm and the same swing within 5 uV with and without it.
- The vco bench's tuning runs leave the counters out to stay within the CPU budget. The counters load only the prescaler's output, which the tank does not see through vcobuf. The division runs carry them.
- The settling run holds no tank. Its divider is an XSPICE oscillator at the divided frequency, whose edges are breakpoints, so a 1 ns maximum step resolves every FB edge. A 5 ps run at tt moved the hold error, offset and spur by 0.7 %, 2.6 % and 0.11 dB.
- The vco, divider and clkpath decks set no initial condition on vcobuf, qdiv or the lanes. At rest vcobuf holds CKP and CKN near 1.77 V and every qdiv latch net sits near 0.73 V at tt, and the extracted qdiv leaves that state within about 1 ns of the first full clock edges at tt, ss and ff. From rest the drawn qdiv divides up to 5.2 GHz at ss in the clkpath bench, where the set latches of the old start sent it into its common-mode state at 5.1 GHz.
- prescaler_clock_swing takes each cycle's highest and lowest CKPRE value no further than the rails. Single divider runs read 1.80, 1.66 and 1.89 V at tt, ss and ff, where the peak-to-peak figures of the table above are 1.93, 1.72 and 2.04 V.
- The whole-deck runs start the servo at mid-scale by `.ic`, the level that it holds while EN is low and from which the start bench shows it settling, not at a settled level found in the same bench. CKPRE is tapped ahead of the correction, so the loop's figures do not depend on it.
- The whole-deck runs start from a hand-written `.nodeset` of the tank, the varactor gates and the clock nodes, with no guess run. At ff the operating point needs gmin stepping, during which ngspice reports overflows of the varactor model. The bench lets those reports pass only before the transient starts and only when gmin stepping completes.
- Random jitter and phase noise are estimates from `.noise` runs and impulse sensitivities, shaped by the model (below). No transient run here carries device noise.

## Documents

- `doc/datasheet.md`: the IP's ports, registers, operating conditions and results.
- `doc/design_review.rst`: the faults found in the plan, with the test or run that covers each.
- `doc/failures.md`: the design failures met while the blocks were built, with cause and fix.
- `doc/control_logic.md`: the control logic, its registers and its checks.
- `doc/crossings.md`: every figure of `make crossings` (generated by `bench/crossings_report.py`).
- `doc/tuning_tt.png`, `doc/lock_tt.png`, `doc/step_tt.png` and `doc/phase_noise_ss.png`: tuning curves, the lock transient, the phase-step response of the model over the transistor deck at tt, and the estimated phase noise by source at ss, drawn by `make plots` (`bench/plots`, `bench/phase_noise_plot`) from a whole run.
- `doc/layout_qdiv.png`, `doc/layout_lanebuf.png` and `doc/layout_ctrl.png`: the drawn cells and the routed logic, drawn by `make layout-png` (`bench/layout_png.py`) and `make layout-ctrl-png` (`flow/layout_png.tcl`).
