Design review
=============

The plan was worked through concrete cases (headroom, range, stability and start-up at the worst
corner, the logic's sequences, the CPU time of the longest run). Every fault below was shown by a
failing case, and the plan was changed before design work started. No limit was eased. The last
column names the test or run that covers each fault in this project, or says plainly where none
does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Sixteen 200 fF lane loads at 2 GHz take 20.7 mW alone. Three-stage chains with fast edges
       put the transistor deck at 43 to 47 mW against 39.5 mW, and a small last stage does not
       swing fully at ss.
     - high
     - Two-stage chains sized first for full swing at ss with 20 to 80 % edges of at most 150 ps,
       overhead above the load under 30 %. VCO tail of 1.5 mA, monitor powered down in mission
       mode, phase drivers budgeted. Deck budget 36.6 mW.
     - ``cycles.power_mw`` at tt with the supply current of each block (row ``power``). The lane
       edges and swing at ss have no row of their own: the clkpath and quad benches read the lanes
       only for quadrature and duty
   * - 2
     - A pump current of (VDD - V_GS)/R_B moves about 10 % with supply, and with Kvco allowed
       from 120 to 190 MHz/V the bandwidth leaves 1.4 to 2.6 MHz at ss and ff. Lock half a step
       from the VDD/2 point loses part of the varactor slope.
     - high
     - V_REF/R_B bias with V_REF held within 8 %, Icp R2 within 10 %, Kvco held within 128 to
       172 MHz/V wherever lock can land (split varactors on offset biases), final code chosen over
       four windows.
     - ``drift.kvco_min_mhz_v`` and ``drift.kvco_max_mhz_v`` at every corner (rows
       ``drift_kvco_low`` and ``drift_kvco_high``); ``model.bw_mhz`` at every corner (row
       ``bandwidth``). The vco bench runs only the window ends and prints no gain
   * - 3
     - Because Icp follows 1/R_B, the crossing stays put while the zero and poles move with R C.
       Fast transistors with high passives and the 4 ns sampling delay leave 50 to 56 degrees.
     - high
     - Filter resized for R C from x0.73 to x1.33 and loop gain from x0.77 to x1.27 with the
       sampling delay counted: C2 47.6 pF, C1 0.73 pF, R2 13.6 k, third pole at 40 MHz,
       res_high_po for its small temperature coefficient.
     - ``model.pm_deg`` at every corner (row ``phase_margin``), from filter values fitted to an
       AC run of lpf at each corner; ``make crossings`` (``doc/crossings.md``) gives 60.0 degrees
       for ff transistors with high passives and 66.6 for ss transistors with low passives
   * - 4
     - One count of the lock detector is 7.8 MHz, so a loop 4 MHz short with VCTRL at its rail
       stays "locked" while the PFD slips a cycle every 8 us.
     - high
     - After lock, a running sum of (count - 512) with loss of lock at a magnitude of 2, which
       resolves 1 MHz in eight windows.
     - logic bench cases with the tuning table moved 4 MHz and 12 MHz beyond reach after lock, and
       a burst of ten slips (``logic.failures``); ``make logic-check`` with errors of 31, 12, 4 and
       1 MHz. The running sum resolves 1 MHz in about 16 windows, not eight (0.128 counts a
       window); eight windows hold for 2 MHz
   * - 5
     - When REF stops, the logic clocked by REF/2 freezes with ``locked`` high while DN drives
       VCTRL to the rail.
     - high
     - A watchdog clocked by FB8 clears ``locked`` and sets ``ref_lost`` and ``lost`` after four
       FB8 cycles with no reference.
     - logic bench case with REF stopped for 20 us after lock; reset test with CLK62 and FB8
       stopped (``logic.unknown_outputs``)
   * - 6
     - Trap slows an LC tank by 0.13 % at 50 steps a cycle and 0.008 % at 200. A lock voltage found
       at one step and used at the other starts the run about 5 MHz off, which turns a 30 ps lead
       into -86 ps in ten cycles.
     - high
     - One maximum step (5 ps, 50 a cycle) with interpolated crossings for every run that passes a
       voltage, table or edge time to another, and the lock voltage found in the same deck.
     - ``cycles.drift_ps``, the baseline drift over ten cycles, judged by the project row
       ``cycles_drift`` at every corner (unmet at tt and ff, pending); ``agree.step_error_pct``
       against a run with no step. No test compares one code at 50 and 200 steps a cycle
   * - 7
     - At ss the bank top is about 4.27 GHz, and a heavily loaded qdiv latch or a three-high
       merged TSPC stage takes longer than the half period.
     - high
     - Phase drivers so that each latch sees a fanout of about two, LVT devices in clocked stages,
       division checked at the bank's ends at each corner and designed for 1.1 times the top.
     - ``vco.divide_errors`` at the lowest and highest bank frequency at every corner
       (row ``divider_range``); ``divider.divide_errors`` at 1.1 times the top (row
       ``prescaler_division``); ``clkpath.qdiv_fmax_ghz`` on the extracted qdiv (row
       ``qdiv_speed`` of the clkgen configuration)
   * - 8
     - With I on pin A of both XOR(I,Q) and XOR(I,QB), the reading carries the gate's own A to B
       arc difference, -3.6 to -7.3 degrees for a kit-like XOR.
     - high
     - XOR(I,Q) against XOR(QB,I), the leading phase on the same pin in both gates.
     - ``monitor.error_deg`` over skews of -8 to +8 degrees at every corner (row ``monitor``).
       The monitor now takes four NAND products, each with the leading phase on the top input.
       No planted fault swaps the inputs back.
   * - 9
     - The Q against I spacing carries the CKP duty and the CKP to CKN skew, which a quadrature
       bench driven by ideal clocks never sees.
     - medium
     - The quadrature bench runs the oscillator at its locked code and vcobuf ahead of clkgen.
     - ``quad.quad_error_deg`` and ``quad.duty_pct`` from the oscillator at its searched code
       through vcobuf and the extracted clkgen cells (rows ``quadrature``, ``duty``,
       ``quadrature_corners`` and ``duty_corners``)
   * - 10
     - Counted between reference edges, a correct loop reads 31 or 33 when an oscillator edge lies
       in the few picoseconds that the correction sweeps.
     - medium
     - ``count`` is the number of oscillator rising edges between consecutive FB edges.
     - measurement test with FB edges 1 ps either side of an oscillator edge, both giving 32
   * - 11
     - 5 % pump mismatch with a 300 ps reset gives 15 ps of static offset, and 5 ps of UP to DN
       skew reaches the 20 ps hold-error row before any ripple.
     - medium
     - Offset under 8 ps from 2 % matching near VDD/2, a reset of at most 250 ps and skew under
       3 ps.
     - ``settle.offset_ps`` beside ``settle.hold_error_ps``; the model bench's table of up and
       down current against VCP from 0.4 V to VDD - 0.4 V feeds the model, but no row holds the
       mismatch itself
   * - 12
     - The CI budget summed to 29.6 minutes only with perfect packing, and left out the build,
       layout checks, the clkgen configuration and the settle bench's own fit.
     - medium
     - Budget of about 32 minutes with those parts, fits of the searched code only, longest runs
       first, no run over 20 CPU minutes.
     - CPU time of each bench in the README and the datasheet, from the logs of one whole CI run

Second review
-------------

A second reading of the plan found three more cases. Each held for the plan as written. The
first was checked by simulation of the oscillator, the second by reading the logic rules, and
the third by a short monitor simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The bank is searched once, at start-up. A code found at -40 C and 1.89 V with lock 35 MHz
       from the middle of its curve has little range left, and warming to 125 C at 1.71 V moves
       the tank by more than that. The first oscillator drifted -74 MHz between those conditions,
       so VCTRL left the window.
     - high
     - Regular-Vt PMOS pair at L = 0.18 um in place of the large LVT pair, whose large-signal
       capacitance moved with temperature. The drift is now -32 MHz, and 4.0 GHz is reached at
       1.04 V and 0.61 V after the move in either direction, with Kvco of 152 to 157 MHz/V.
     - drift bench at every corner's process (rows ``drift_vctrl``, ``drift_kvco_low`` and
       ``drift_kvco_high``)
   * - 14
     - When REF stops, CLK62 stops too, so watchdog flags synchronised into CLK62 never change
       during the outage. In lock CLK62 is exactly four FB8 periods, so a toggle that flips every
       CLK62 cycle is sampled at one level and looks like a dead reference.
     - high
     - The watchdog clears ``locked`` and sets ``ref_lost`` and ``lost`` asynchronously and only
       their release is synchronised. The toggle flips every eight CLK62 cycles. The logic bench
       reads the flags while REF is still stopped.
     - ``rtl/ref_watchdog.sv``; logic bench case with REF stopped for 20 us, flags read while it
       is stopped; planted fault ``watchdog_every_cycle``
   * - 15
     - Duty read as the average of I against the average of IB cannot see an error shared by both
       phases. With both at 46 %, the averages were 0.828008 and 0.828002 V at tt and the reading
       was 50.00 %.
     - high
     - I and Q are each compared with a matched VDD/2 reference of the same resistors and switch
       units. The same case reads 45.95 %.
     - ``monitor.duty_error_pct`` with I and IB both at 46 % and both at 54 % (own row
       ``monitor_duty``, unmet and pending)

Review of the first loop on transistors
---------------------------------------

The first landing was read as a designer reads it: the netlists, the whole sign-off run of a clean
clone, the settle and cycles waveforms at tt and ss, and one DC run of cp alone at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The behavioural divider of the settling run made no breakpoints, and with a 1 ns maximum
       step the simulator crossed FB edges in one step. At ss FB rose from 0 to 0.995 V in one
       0.82 ns step and was read as -131 ps. Every ss hold-error spike and the tt glitches that
       held lock_us at 8.9 us came from this.
     - high
     - The settling run's divider is an event-driven oscillator at the divided frequency, fitted to
       the corner's tuning curve, whose edges are breakpoints. Two kit inverters sized like the
       counters' FB driver drive the PFD. The run was 4 us long when this was checked: against a
       5 ps run at tt, the hold error, offset and spur moved by 0.7 %, 2.6 % and 0.11 dB. It is now
       5 us, the lock from half a bank step at ss (2.11 us) plus the 2 us hold window.
     - ``settle.hold_error_ps`` at every corner (row ``lock_settle``)
   * - 17
     - Behind vcobuf the divider chain miscounted at ss (FB every 71 to 72 cycles in the whole
       deck, 40 at the bank's bottom), though it divides by 32 from clean edges. CKPRE swung only
       0.44 to 1.65 V with a 64 % duty at 3.48 GHz, and the prescaler divided by 5 every cycle.
     - high
     - A third inverter stage on each side of vcobuf and a prescaler driver as strong as the CKN
       driver. At 3.48 GHz at ss CKPRE now swings 1.81 V with a 51.7 % duty.
     - divider bench (rows ``prescaler_division``, ``prescaler_clock_swing``,
       ``prescaler_clock_duty``, ``prescaler_clock_edge``); ``vco.divide_errors``
       (``divider_range``); ``cycles.count`` at ss; planted fault ``prescaler_driver_third``
   * - 18
     - The whole deck found no operating point at ff, where Newton drove the AC-coupled varactor
       gates out until the varactor model overflowed. The guess run that found one at tt and ss
       cost 3 CPU minutes a corner.
     - high
     - Every whole-deck run starts from a hand-written .nodeset of the tank, the varactor gates at
       their tap voltages and the clock nodes at the rails, with no guess run. The oscillator
       deck's guess ties every node to ground through 1 GOhm and sets the tank by .nodeset.
     - ``cycles`` and ``agree`` at ff
   * - 19
     - The settling run held -14.8 ps of static offset at tt against the planned 8 ps, while a DC
       run of cp alone matched up and down within 0.4 %.
     - medium
     - The up half of the PFD drives four times harder, because the up switches are four times the
       down ones, and each output pair crosses toward the level at which both of its switches
       conduct. The up switches sit in their own well and the down switches are low-threshold.
       The offset is -0.8, -2.1 and -4.5 ps at tt, ss and ff.
     - ``settle.offset_ps`` (row ``offset_goal``) from the fine-step lock run of the settle bench,
       which also prints the up and down charge and the UP against DN skew
   * - 20
     - With EN low the pump still steered VCP onto its idle node on every DN edge. In the pump-off
       placement run DN stayed set and VCTRL fell 46 mV in 7 ns. Calibration holds the pump while
       the PFD runs, so this was a product fault.
     - high
     - UP and DN pass to the steering switches through transmission gates, which hold both
       sources on the dummy node while EN is low or HOLD is high.
     - gating bench (VCTRL with the pump stopped by EN and by HOLD while the PFD runs);
       ``cycles.drift_ps``
   * - 21
     - Every whole-deck run started with VCTRL 86 mV above its initial value within 0.1 ns,
       because the oscillator was kicked at VDD/2 rather than at its running common mode. With
       case 20 this was the -39.5 ps drift of the run with no error.
     - high
     - The oscillator starts at its running common mode and amplitude, found in the same deck, and
       REF is placed on the feedback edges of a short placement run whose VCTRL follows the run
       with no error, offset by the pump's static phase offset.
     - ``cycles.drift_ps`` within 5 ps at every corner (row ``cycles_drift``)
   * - 22
     - The phase drivers sat in the clkgen level, so a level held devices that no drawn cell would
       contain, and one qdiv keeper was 0.43 um against 0.42 um as a simulation aid.
     - medium
     - The drivers move into the qdiv cell and the latch becomes symmetric, started by .ic in the
       decks.
     - ``spice/qdiv.spice`` and ``layout/qdiv.py`` (the drivers are drawn in the cell, LVS
       matched); every deck starts the latch nets with .ic

Review of the plan for logic, model, corners and layout
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The cycles bench at 42 CPU minutes a corner and an agreement bench started the same way
       would have filled the whole CPU budget before the other benches ran.
     - high
     - A budget table of about 425 CPU minutes and under 60 minutes wall on 8 cores, with no
       guess runs, short placement runs and agreement runs of about 100 ns.
     - CPU minutes of each bench from one whole CI run, in the README
   * - 24
     - After a phase step the output phase peaks about 320 ns later, a run of about 37 CPU
       minutes, past the 20 allowed.
     - high
     - The response is VCTRL averaged over each reference period, which peaks about 40 ns after
       the step, so runs of about 100 ns suffice. The baseline drift is held by the cycles run.
     - ``agree.step_error_pct`` (row ``model_agreement``)
   * - 25
     - The watchdog's flags were still synchronised into the stopped CLK62, its toggle flipped
       every cycle, the model ran the logic on CLK62 edges only, the lock state machine stayed in
       lock after the flags cleared, and STATUS could not be read without CLK62.
     - high
     - Asynchronous clear with synchronised release, a toggle every eight CLK62 cycles, FB8 edges
       as model events, acquisition again on release, combinational read data and the flags as
       outputs.
     - ``rtl/ref_watchdog.sv``; logic bench case with REF stopped, flags read through the register
       bus and the outputs while it is stopped; ``make logic-check``; planted fault
       ``watchdog_every_cycle``
   * - 26
     - Nothing measured the speed of the drawn qdiv. The schematic divides to about 5.0 GHz at ss,
       so the 1.1 times target leaves 4 % for extraction.
     - medium
     - The clkpath bench also sweeps the extracted qdiv for its highest clock, with an own row of
       4.4 GHz at every corner.
     - ``clkpath.qdiv_fmax_ghz`` (row ``qdiv_speed``, 4.4 GHz, and the stretch row
       ``qdiv_speed_margin``). On the first draw the extracted qdiv stopped at 4.0 GHz at ss, so
       the phase drivers became two stages with a quarter-size first stage on each latch net.
   * - 27
     - With four comparison windows for each code and a window that ran through the HOLD release,
       cold start took 502 us against 500 us.
     - medium
     - Four comparison windows in all, and the window restarts at HOLD release (about 370 us).
     - ``model.cold_lock_us`` at every corner (row ``cold_start``)
   * - 28
     - No bench started the clock path from rest. Every deck set vcobuf and qdiv by .ic, and the
       operating point at rest has CKP and CKN both near VDD. Enabled from that state, the
       oscillator needed about 0.8 us to reach 90 % of its swing through the 0.32 us tail filter.
     - high
     - The start bench runs the oscillator, vcobuf and clkgen from the operating point with EN low
       and no initial condition, enables the oscillator, disables it for 20 ns while it runs and
       enables it again. The tail filter is bypassed for about 140 ns after EN, so each start takes
       32 to 59 ns. With its clocks at rest qdiv runs free at 0.8 to 1.2 GHz and follows the tank
       within a few cycles once the tank swings.
     - ``start.phase_errors`` (row ``clock_start``): 0 periods at tt, ss and ff in single-bench
       runs, 90 % of the swing 42.0 / 58.5 / 32.6 ns after EN in the first start
   * - 29
     - The quad bench measured from 5 to 9.1 ns, inside the divider's start, so a start-up residue
       could sit in every quad figure.
     - high
     - The quad deck starts the clock path from rest and is read from the time at which every
       spacing and high time of every lane stays within 0.2 degrees of the last period's, with at
       least eight output periods after it. The bench prints that time.
     - ``quad.settle_ns``: 5.77 / 6.37 / 5.42 ns at tt / ss / ff (quad bench of 3389d21 at each
       corner alone); the figures moved by at most 0.3 degrees
   * - 30
     - The lane output stage pairs an lvt nmos with a regular pmos, so rise and fall drift apart
       with temperature (40.81 % and -4.15 degrees at ss, 1.71 V, -40 C).
     - high
     - Lane stages on one threshold family. Regular-threshold stages hold 48.4 to 48.6 % behind
       clean clocks at every corner, but behind vcobuf they take tt and ff out of the duty window,
       so they are left out of the design until the phases are centred upstream.
     - None yet in the product. ``quad.duty_pct`` and ``crossing_quadrature`` in
       ``signoff/pending`` hold the attempt
   * - 31
     - Quadrature under mismatch is 11.5 degrees worst of 20 against 3 degrees, from vcobuf, qdiv
       with its drivers and the lane input stages in about equal parts.
     - high
     - A continuous quadrature servo ahead of the divider, a shared first stage a phase, and
       faster edges where the spread is set.
     - ``quad.quad_error_deg`` and ``quad.duty_pct`` under mismatch (rows ``quadrature`` and
       ``duty``, pending). With the servo closed the worst of 20 samples at tt is -8.93 degrees and
       46.67 % (quad bench with the servo at tt alone), against 13.31 degrees and 45.14 %
       without it, because the servo's own offset reaches 3.5 degrees (row ``servo_offset``,
       pending). The shared first stage a phase is not built
   * - 32
     - The ss quadrature error was put down to CKP duty without the CKP to CKN skew ever being
       printed.
     - medium
     - The quad bench prints the CKN skew against half a period after CKP, both clock duties and
       the four adjacent spacings.
     - ``quad.ckn_skew_ps`` and the clock duties: CKN 1.44 / 2.24 / 1.13 ps early, CKP at 50.35 /
       51.97 / 49.89 % at tt / ss / ff (quad bench of 3389d21)
   * - 37
     - prescaler_clock_swing was peak to peak with overshoot, so a clock that stops 0.2 V short
       of a rail still passed.
     - medium
     - The swing is the smallest over cycles of the high level held to VDD less the low level held
       to ground.
     - ``divider.ckpre_swing_v``: 1.80 / 1.66 / 1.89 V at tt / ss / ff; the planted fault
       ``prescaler_driver_third`` reads 1.30 V at tt; ``measure.rails``
   * - 38
     - clkpath typed in the bank tops of an old run for its speed ratio.
     - low
     - clkpath measures the bank top in its own vco run at code 0 and VDD - 0.4 V.
     - ``clkpath.qdiv_fmax_ratio``: bank top 4.438 / 4.345 / 4.511 GHz, ratio 1.373 / 1.088 /
       1.774 at tt / ss / ff (clkpath of 850818b)
   * - 40
     - A servo that moves CKN against CKP leaves an error of one phase alone.
     - critical
     - The complementary pairs are held 180 degrees apart too, by SKI and SKQ from the servo or by
       cross-coupled lines, and the lane output stages are sized for their spread.
     - Not built. qservo has SKI and SKQ ports and holds them at mid-scale, and a drawn trim of
       qdiv's phase drivers was tried and not kept in the design (``qservo_pairs`` in
       ``signoff/pending``). The quad bench prints the four adjacent spacings, their I to Q
       balance and the two pair errors (``pair_i_deg``, ``pair_q_deg``)
   * - 41
     - CKPRE is driven after the stage that CORN biases, so the servo would move the prescaler
       clock's duty.
     - medium
     - CKPRE has its own coupling capacitor and chain from INN, ahead of the injectors that CORP
       and CORN drive, and the same coupling and first stage load INP.
     - Divider bench with CORP 0.25 V above CORN at the bank's lowest frequency and 0.25 V below
       it at 1.1 times its highest (rows ``prescaler_division`` and ``prescaler_clock_*``). At ss
       a difference of 0.4 V left CKP at 77 % and qdiv stopped there, so the bench holds the
       0.25 V that the samples at tt stay within (their settled differences), not the servo's
       whole output swing
   * - 44
     - The start bench and a larger quad bench add CPU time, and a quad run that shows a 2 us
       settling would take about 66 CPU minutes.
     - high
     - The tank starts within about 60 ns, so one start bench run holds both starts. The quad
       bench's tank runs leave the clock path out, which brings it to about 28 CPU minutes over its
       corner runs and 20 samples.
     - ``cpu_min`` of the start and quad benches, and the README's CPU summary of the whole run

Review of CI time and the model's agreement
-------------------------------------------

The landing of a0fdefa was read from the run folders and CPU files of one whole CI run of a
clean clone, and from short single-thread runs of a copy of a whole-deck run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 49
     - The cycles and agree benches ran byte-identical calibration, search, tuning, start,
       placement and offset runs at every corner, and agree's run with no step was the first
       73.2 ns of the cycles run with no error, about 36 of 267.5 CPU minutes. Every bench's
       time-out was 300 minutes, past CI's 120, so a hung bench got no verdict.
     - high
     - One preparation in the cycles bench, then four whole-deck runs side by side (no error,
       30 ps lead, 30 ps lag, the 100 ps step); the step's response is read against the first
       nine REF edges of the run with no error, and the locked figure is now
       ``cycles.step_error_pct``. Time-outs of 10 to 100 minutes.
     - The CPU summary of the whole CI run of ee9df11 (AMD EPYC, 2.45 GHz): 213.8 CPU minutes
       and 34.3 minutes against 313.0 and 48.0 for a0fdefa on the same machine, cycles 87.7 CPU
       minutes against 163.7 for cycles and agree. The longest bench took 26.6 minutes, and
       every time-out is at least three times its bench's wall time in that run
   * - 50
     - A whole-deck run's operating point cost 28 of the 48 CPU seconds of a 6 ns run at tt
       (dynamic gmin stepping, 1880 iterations), and each corner made about ten. ``.options klu``
       fails that operating point, and ``bypass=1`` moved the tank's period by 1.7 % in 6 ns.
     - medium
     - Every whole-deck run after the first starts from a nodeset of every node of an earlier
       run's operating point with the pump in the same state (the tuning run at VDD/2 for the
       runs with the pump off, a 5 ps run beside the placement run for the runs in lock), and
       Newton converges in about ten iterations. A seed with the pump in the other state does not
       help. No solver option was taken.
     - The cycles figures at tt, ss and ff of the same run against a0fdefa's: every row the same
       but ``cycles_drift``, which moved by at most 0.0002 ps. At tt a 1.5 ns start check took
       8.5 CPU seconds seeded against 36.2 unseeded
   * - 56
     - The model's agreement with the transistors eroded to 16.74 / 19.03 / 18.06 % at tt / ss /
       ff. At tt the model's response peaked at -26.0 mV after 43.9 ns and the transistors' at
       -23.5 mV after 51.9 ns.
     - medium
     - Traced to the pump. With one source on alone for 100 ps the pump carries 169 uA (DN) and
       187 uA (UP) at tt against about 200 uA in its DC sweep, and the step leaves DN working
       alone. The model now takes the current of each source on alone from two trains of 100 ps
       errors. Kvco at the lock point, the filter fit and the sampling delay each moved the share
       by less than one point and were left as they were.
     - ``cycles.step_error_pct`` 4.94 / 4.43 / 5.14 % at tt / ss / ff in the whole CI run of
       ee9df11 (model against schematic, qdiv and lanebuf extracted)

Review of the clock path under mismatch
---------------------------------------

The quad samples, the start bench at ss and the netlists of qdiv, lanebuf, qservo and vcobuf of
a0fdefa were read against the kit's mismatch slopes. The fixes below were built and drawn as one
clock path and taken out again, so every case is still open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 45
     - Each lane's input stage lies behind the point that the servo senses, and adds about 1.3 ps
       sigma a chain, which alone fails 3 degrees over sixteen outputs and twenty samples.
     - critical
     - One distribution node a phase in qdiv drives all four lanes, each lane one inverter a phase
       (10 / 22 um, 0.30 ps sigma of a rising edge on a 90 ps node edge at tt in a Monte Carlo of
       120 inverters).
     - Open (rows ``quadrature`` and ``duty``): the path reached -0.32 / 0.27 degrees at tt / ff
       without mismatch, but its drawn qdiv divides only to 3.9 GHz at ss (4.2 GHz with the
       phases held instead of the latches), so it was not kept
   * - 46
     - The servo's own offset is 1.5 degrees sigma, mostly from its squarers.
     - high
     - Squarers of one inverter a node, NAND products each averaged on its own node.
     - Open (row ``servo_offset``): 0.48 / 0.37 / 0.50 degrees sigma of balance and pairs over 20
       samples at tt in a scratch deck, against 0.4
   * - 48
     - qdiv runs free on resting clocks, so the lanes carry a clock of the wrong frequency while EN
       is low and before the tank swings.
     - high
     - A swing detector that counts the edges of CKP and CKN holds the latches until both toggle.
     - Open (``idle_lanes``): 2420 lane transitions at tt on the kept path, 0 at tt and ff on the
       path with the detector
   * - 51
     - The servo lines up the nodes' rising edges, but behind one-inverter lanes the lanes' rising
       edges are the nodes' falling edges, which come from the other clock transition.
     - critical
     - The servo senses the nodes' falling edges; the quad bench prints balance and pairs for both
       edges at the nodes and at the lanes.
     - Open with case 45
   * - 52
     - EN rises 32 to 120 ns before the tank swings, so a divider and servo released on EN run
       before the clocks do.
     - high
     - The divider is released by its swing detector and the servo by the nodes' toggling.
     - Open with case 48
   * - 55
     - Counted by capacitance the new path could pass 39.5 mW.
     - high
     - Budget from counted capacitance first: about 217 fF a node, qdiv 7.9 mW and the lanes
       22.0 mW plus short-circuit current, about 38.3 mW for the deck.
     - Open with case 45: the quad bench read 7.95 and 22.71 mW at tt (schematic), and the drawn
       qdiv 9.0 mW in the clkpath bench at tt

Review of the supply ramp
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 57
     - A 100 us supply ramp with EN_BIAS high leaves the bias at a third of its current (ss,
       1.71 V, -40 C).
     - high
     - EN_BIAS only once every supply is in range (datasheet).
     - None: no bench ramps the supply
