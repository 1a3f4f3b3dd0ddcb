Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time
of the longest run). Every fault below was shown by a failing case, and the plan was changed
before design work started. No limit was eased. The last column names the test or run that
covers each fault in this project, or says that the part is not yet built.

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
     - ``cycles.power_mw`` at tt with the supply current of each block (row ``power``)
   * - 2
     - A pump current of (VDD - V_GS)/R_B moves about 10 % with supply, and with Kvco allowed
       from 120 to 190 MHz/V the bandwidth leaves 1.4 to 2.6 MHz at ss and ff. Lock half a step
       from the VDD/2 point loses part of the varactor slope.
     - high
     - V_REF/R_B bias with V_REF held within 8 %, Icp R2 within 10 %, Kvco held within 128 to
       172 MHz/V wherever lock can land (split varactors on offset biases), final code chosen over
       four windows.
     - ``vco.kvco_low_mhz_v`` and ``vco.kvco_high_mhz_v`` at every corner; ``model.bw_mhz``
       not yet built
   * - 3
     - Because Icp follows 1/R_B, the crossing stays put while the zero and poles move with R C.
       Fast transistors with high passives and the 4 ns sampling delay leave 50 to 56 degrees.
     - high
     - Filter resized for R C from x0.73 to x1.33 and loop gain from x0.77 to x1.27 with the
       sampling delay counted: C2 47.6 pF, C1 0.73 pF, R2 13.6 k, third pole at 40 MHz,
       res_high_po for its small temperature coefficient.
     - ``model.pm_deg`` not yet built; the lpf values are in the netlist
   * - 4
     - One count of the lock detector is 7.8 MHz, so a loop 4 MHz short with VCTRL at its rail
       stays "locked" while the PFD slips a cycle every 8 us.
     - high
     - After lock, a running sum of (count - 512) with loss of lock at a magnitude of 2, which
       resolves 1 MHz in eight windows.
     - not yet built (logic bench cases with the tuning table moved 4 MHz and 12 MHz out of reach)
   * - 5
     - When REF stops, the logic clocked by REF/2 freezes with ``locked`` high while DN drives
       VCTRL to the rail.
     - high
     - A watchdog clocked by FB8 clears ``locked`` and sets ``ref_lost`` and ``lost`` after four
       FB8 cycles with no reference.
     - not yet built; see case 14 for a fault in this fix
   * - 6
     - Trap slows an LC tank by 0.13 % at 50 steps a cycle and 0.008 % at 200. A lock voltage found
       at one step and used at the other starts the run about 5 MHz off, which turns a 30 ps lead
       into -86 ps in ten cycles.
     - high
     - One maximum step (5 ps, 50 a cycle) with interpolated crossings for every run that passes a
       voltage, table or edge time to another, and the lock voltage found in the same deck.
     - ``cycles.drift_ps``, the baseline drift over ten cycles, judged by the project row
       ``cycles_drift`` (unmet at -39.5 ps at tt, open); the agreement run is not yet built
   * - 7
     - At ss the bank top is about 4.27 GHz, and a heavily loaded qdiv latch or a three-high
       merged TSPC stage takes longer than the half period.
     - high
     - Phase drivers so that each latch sees a fanout of about two, LVT devices in clocked stages,
       division checked at the bank's ends at each corner and designed for 1.1 times the top.
     - ``vco.divide_errors`` at the lowest and highest bank frequency at every corner
       (row ``divider_range``)
   * - 8
     - With I on pin A of both XOR(I,Q) and XOR(I,QB), the reading carries the gate's own A to B
       arc difference, -3.6 to -7.3 degrees for a kit-like XOR.
     - high
     - XOR(I,Q) against XOR(QB,I), the leading phase on the same pin in both gates.
     - monitor bench not yet built; the pairing is in the monitor netlist
   * - 9
     - The Q against I spacing carries the CKP duty and the CKP to CKN skew, which a quadrature
       bench driven by ideal clocks never sees.
     - medium
     - The quadrature bench runs the oscillator at its locked code and vcobuf ahead of clkgen.
     - quad bench not yet built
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
     - ``settle.offset_ps`` beside ``settle.hold_error_ps``
   * - 12
     - The CI budget summed to 29.6 minutes only with perfect packing, and left out the build,
       layout checks, the clkgen configuration and the settle bench's own fit.
     - medium
     - Budget of about 32 minutes with those parts, fits of the searched code only, longest runs
       first, no run over 20 CPU minutes.
     - CPU time of each run in the README, from the logs of one whole CI run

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
     - oscillator runs at the typical process; the drift bench in ``bench/sokbench`` is not yet
       in the configuration and stands in the open items
   * - 14
     - When REF stops, CLK62 stops too, so watchdog flags synchronised into CLK62 never change
       during the outage. In lock CLK62 is exactly four FB8 periods, so a toggle that flips every
       CLK62 cycle is sampled at one level and looks like a dead reference.
     - high
     - The watchdog clears ``locked`` and sets ``ref_lost`` and ``lost`` asynchronously and only
       their release is synchronised. The toggle flips every eight CLK62 cycles. The logic bench
       reads the flags while REF is still stopped.
     - not yet built; the rule stands in the control logic notes and in the open items
   * - 15
     - Duty read as the average of I against the average of IB cannot see an error shared by both
       phases. With both at 46 %, the averages were 0.828008 and 0.828002 V at tt and the reading
       was 50.00 %.
     - high
     - I and Q are each compared with a matched VDD/2 reference of the same resistors and switch
       units. The same case reads 45.95 %.
     - monitor netlist; the monitor bench's duty figure is not yet built
