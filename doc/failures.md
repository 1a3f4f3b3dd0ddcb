# Design failures

Each entry is a failure met while the first-cut blocks and benches were built, with its cause and the fix that was kept. Figures are from schematic simulations at the named corner.

## pfd

- **Reset delay from an inverter chain or a poly and MIM RC would not stay within 150 to 250 ps.** The ss to ff ratio was 1.73 for inverters and 1.86 for the RC product, because the passives move with the transistor corner. The delay now comes from a starved reset gate whose bleeders fight the pull-up until the flip-flops clear, with a ratio of 1.21 (182 to 220 ps over the corners).
- **A bleeder tied to VDD left reset high at only 1.1 to 1.3 V, and a stronger one stalled reset at ff with UP and DN stuck high.** The bleeders are now gated by each side's armed node, and their length sits well away from the stall region.
- **A keeper of 0.42/0.5 um held the armed node at about 0.7 V so it never recharged.** Its length is now 1 um.
- **The side whose edge came second had not settled when reset arrived, so the gain near zero phase was about 1.2 at tt.** Faster keeper inverters, a 0.5 um set-node keeper, a stronger set stack and a doubled output chain brought it to 1.03 at tt and 1.07 at ss.
- **A cross-coupled pair between true and complement outputs slowed them without aligning their crossings.** It was removed, and the pass gate and driver widths were trimmed instead.
- **The two bleeders were left at different lengths (0.45 and 0.40 um) after an edit, giving 0.35 ps of UP to DN skew.** Both are 0.42 um.
- **With only a .nodeset, the detector started at ff with DN set and stayed on that branch.** Every deck now starts the PFD cleared with .ic on both set and armed nodes.
- **At ss, 1.71 V and -40 C the PFD pulsed on the first edges and never again** (`make crossings`). The 0.42/1 um keeper held armed at 0.7 to 0.9 V against the series pmos pair, whose threshold is highest there, so the flip-flops could not capture. The keeper is now 4 um long. The pfd bench runs the PFD at both ends of the temperature and supply ranges at every corner (row `pfd_pulses`). With the 1 um keeper it finds 12 of 12 cycles missing at ss, -40 C and 1.71 V, and none with the 4 um keeper.

## vco, coil and vcobuf

- **A varactor drawn as one wide device (w = 30 um) had a Q below 1 in accumulation at 4 GHz, so the frequency fell as VCTRL rose.** The model's gate and well resistance grows with w/l. The varactors are now units of 2 x 0.25 um counted with the varactor's own vm parameter, with a Q of at least 5.6.
- **A two-stage vcobuf did not swing fully at ss and 4.5 GHz (CKP 0.29 to 1.06 V).** The stage gain is near one at 125 C, and the stages' trip points differed. It now has three stages with a uniform 1:3 ratio and a fan-out near one.
- **The tail read 1.56 to 1.60 mA in 14 ns runs.** A 1 um pass gate and a 200 fF MIM let the tail gate settle with a time constant near 25 ns. The MIM was removed and the pass gates widened to 6 um, which gives 1.50 mA.
- **The loop gain at start-up was 2.20 at ss with the first sizing.** The pair output conductance and the varactor loss were too high. The pairs are now PMOS 96/0.18 um regular-Vt and NMOS 80/0.18 um LVT, giving 2.88.
- **The first complete design drifted -74 MHz between -40 C at 1.89 V and 125 C at 1.71 V, so a code chosen cold needed VCTRL above the window when hot.** The large-signal capacitance of the big LVT PMOS pair moved with temperature. A regular-Vt PMOS pair at L = 0.18 um brought the drift to -32 MHz, and both directions now land inside the window (1.04 V and 0.61 V).
- **With off plates at VDD, a bank switch saw about 2.3 V from gate to drain.** Off plates now sit at the 0.43 VDD tap. The first 8 um LSB switch gave a branch Q of 19, and doubling the switches gives about 36.
- **Runs that started the oscillator with a kick at VDD/2 measured frequencies 10 to 40 MHz off in 14 ns.** The common mode in oscillation is about 1.0 V at tt, and the varactor gates recover from the step with a time constant near 100 ns. Every bench now calibrates the common mode first and starts the kick there.

- **The oscillator's phase noise was set by the bias chain, -93.0 / -86.0 / -84.4 dBc/Hz at 1 MHz at ss / tt / ff** (model bench, estimate). The tail mirror copies the bias core's noise 30 times, white up to the 4 pF tail gate's pole near 20 MHz, and a step of the tail current pulls the frequency by -41 to -95 MHz/mA. The tail gate is now fed through 80 kOhm, a pole near 500 kHz with a time constant of 0.32 us (computed, not simulated from EN), and the estimate reads -97.6 / -90.8 / -88.5 dBc/Hz (jitter 0.96 ps at ss, from 1.44). The estimate does not credit the filter above 500 kHz, and the oscillator's share stays over its budget.

- **Enabled from its disabled state, the oscillator took about 0.45 us to start and 0.8 us to reach 90 % of its swing at tt,** because the tail gate charged through the 80 kOhm filter with its 0.32 us time constant (a 1.5 us run of vco and vcobuf from rest). One start then cost over 15 CPU minutes in the start bench. A switch now bypasses the filter for about 140 ns after EN rises, and a disable empties its delay, so a restart gets the same bypass. The tail gate charges from the 50 uA reference in about 40 ns, and the tank reaches 90 % of its swing 42 ns after EN in the start bench at tt. The filter and its noise in lock are unchanged, because the switch is off there.

## qdiv, phase drivers and lanebuf

- **A stacked latch with a separate clock device in each half did not divide at 4 GHz at ss.** The two-device stacks drove a heavy self-load. One shared clock switch per rail halved the clock load.
- **A 4/10 um lane output stage swung only 0.26 to 1.30 V at ss.** The ss drive had been overestimated (about 320 uA/um for the NMOS). The output stage is now an LVT NMOS of 8.6 um and a PMOS of 18.5 um in four fingers, with a stronger input stage.
- **Lane duty spread 46.2, 50.8 and 52.8 % over ss, tt and ff.** Incomplete swing at ss magnified every rise and fall imbalance. Every node now swings nearly fully at ss, and the PMOS ratios were trimmed.
- **With the monitor on the qdiv outputs, the divider stopped at 4.7 GHz at ss.** The monitor pins load about 15 fF each. The monitor now sits on the phase driver outputs.
- **Without initial conditions the divider sat at its symmetric mid-rail point for the whole run.** One keeper NMOS was made 0.43 um instead of 0.42 um as a simulation aid. The latch is symmetric again now, and the decks started its four latch nets with .ic until the start from rest was shown (below).
- **Stronger keepers meant to correct duty broke division at 4.7 GHz at ss,** so they were not kept.
- **With both clocks high at the start, both sides of each latch were pulled low alike and the divider never divided.** At its operating point vcobuf rests with CKP and CKN both near 1.77 V, and the shared clock switch then drives both halves of the symmetric latch alike. The decks now also start vcobuf's last stages by .ic with CKP and CKN apart, as the tank's starting crossing has them. The quad deck no longer does. From rest, with only the tank started at its running state, the divider leaves the equal-output state by itself at tt, ss and ff (phases toggling from about 0.5, 0.8 and 0.9 ns), and the start bench shows the same for the oscillator's own start and a restart.
- **With its clocks at rest qdiv runs free and the lanes carry it.** In the start bench the phases toggle at 1.17 GHz while CKP and CKN both rest high with EN low, and at 0.77 GHz while both sit low as the tank's common mode falls at tt. The divider takes up the tank within a few cycles once the tank swings, and every lane period of both starts spans two tank periods at tt, ss and ff. The lanes are therefore not quiet while the oscillator is off, which no row judges yet.
- **Lane stages all on regular-threshold devices, which case 30 asks for, moved the nominal lane duty out of its window at tt and ff** (47.89 / 52.28 / 47.85 % at tt / ss / ff in the quad bench, against 48.54 / 53.91 / 48.15 %) and drew 1.8 mW more at tt. Behind clean clocks those lanes hold 48.4 to 48.6 % at every corner, so the spread is the phases' (50.5 / 53.0 / 49.4 % behind vcobuf), which no fixed lane offset fits within 4 %. At ss, 1.71 V and -40 C they read 41.35 % (40.81 % before), because the phases themselves arrive at 45.3 %. These stages were left out of the design until the phases are centred upstream.
- **The first drawn lanebuf had 2,432 off-grid errors on licon, li and mcon.** Contact rows were centred by integer halving and landed on 1 nm steps. Every cut is now snapped to the 5 nm grid.
- **Each lane input stub coupled 0.20 fF to the output of the chain on its left, which switches with the next phase, and the first chain had no neighbour.** A VDD met2 line beside every input stub brings the coupling to 0.02 fF and the four inputs within 0.011 fF of each other.
- **The first drawn qdiv added 16 fF to each latch net and divided only to 3.0 to 3.5 GHz at ss.** Eight full-width met2 tracks with shields, wide met1 columns across them and separate keepers made the load. The clocks moved to met3 at the gate rows, the four latch tracks became minimum width and trimmed to their taps, and the keepers share the drivers' gate bars (7.2 fF a net, 3.9 GHz at ss).
- **The extracted qdiv still fell into a common-mode state at 4.0 GHz at ss** (master nets both near 0.3 V, slave nets both near 1.4 V). Each latch net carried the 4/8.8 um phase driver gate, about 16 fF with Miller, on top of its wiring. The phase drivers are now two stages with a quarter-size first stage, and the extracted qdiv divides to 5.0 GHz at ss.
- **After that change the lane duty fell to 33 % at ss.** The drivers no longer invert, so the latch nets' 46 % high time reached the phases, and the lanes at ss roughly double a phase duty error. The first driver stage is skewed (nmos 1.24 um, pmos 1.98 um), which brings the extracted lanes to 48.8 to 51.1 % in the clkpath bench.
- **Quadrature readings of 30 and 3.1 degrees with vcobuf in the deck came from measuring before the oscillator settled,** which takes up to 12 ns at ss. The clock benches measure from 20 ns.
- **The quad bench measured from 5 ns, inside the start of the clock path.** Started from rest at ss, the lane spacings read 23 degrees at 2.4 ns and still 4.44 degrees at 5.4 ns, against 4.21 once settled. The bench now reads its figures from the time at which every spacing and high time of every lane stays within 0.2 degrees of the run's last period, prints that time (settle_ns), and fails with fewer than eight output periods after it. The spacings still drift by about 0.01 degrees a nanosecond at tt and ff after that, while the tank's swing falls by about 0.2 mV a nanosecond, so the tank is not quite at its running state yet.
- **Under mismatch the lane quadrature reaches 10.43 degrees and the duty 45.45 % at tt** (20 fixed-seed samples of the quad bench). vcobuf (its coupling capacitors and first two stages), qdiv and the lanebuf input stage each reach 5 to 8 degrees alone, because the edges after qdiv take 150 to 200 ps and every 10 mV of trip offset costs 1.2 to 1.5 ps. Wider vcobuf stages, cross-coupling between its two paths and a self-biased second stage did not bring it within 3 degrees. This is open.
- **At ss the extracted clock path reads 4.49 degrees and 53.89 % behind the real vcobuf**, against 2.26 degrees behind the clkpath bench's inverters. vcobuf gives CKP a duty of 52.0 % and 1.58 V of swing at ss. Stronger vcobuf drivers moved CKP towards 50 % but the lanes further out (58.1 %), because the qdiv driver skew was trimmed against the old CKP duty. This is open.
- **A hold with all four latch nets low drew 2.3 mW at tt with both clocks resting low.** The clocks rest at either rail, and a latch whose pmos switch is on then pulls its held nets up through its data pmos (they sat at 0.34 V). Even with both clocks high the keepers fought the hold devices (1.3 mW). The hold now sets the master nets low and the slave nets high, which is what each latch's data pair drives at any clock level, and the keepers' supply and return are cut while held. Held, qdiv draws 21 to 34 uW (the mid-scale divider) with the clocks at any of the four rail pairs at ss, ss -40 C and ff. Nodes I and IB rest high and Q and QB low, so lanes LQ and LQB rest high.
- **Released from that equal state, the schematic divider kept it at ss for all of a 12 ns run** (master nets 0.1 to 0.5 V, slave nets 1.35 to 1.6 V). Neither a 1 fF imbalance nor releasing the n side two gate delays late broke it. A timed pull-down on slave_n did at ss, but at ss, 1.71 V and -40 C it went on to flip a legal state into the mirror equal state. The kick is now an extra keeper that pulls slave_n down only while slave_p is high, for 1.5 to 3 ns after the release, so it cannot act against a legal state.
- **The first kick devices skewed I to Q by 10 degrees at tt**, because they loaded only the slave nets (about 3 fF on 15 fF). A disabled twin on slave_p and a disabled pair on the master nets give all four latch nets the same load, and 0.42 um hold devices keep the nmos and pmos hold drains close; the nodes' falling edges now sit within 0.6 degrees of quadrature at tt, ss and ff.
- **A start on weak clocks left the divider in the other equal state** (master nets high, slave nets low) about 4 ns after the release at tt, once the kick window had closed, and it stayed there with both clocks swinging fully. A second kick pulls master_n down while master_p is high, in the same window. A kick that stayed on bent the legal edges by up to 10 degrees, and a window closed by a long nmos alone left a tail of the same size, so the window is squared by two inverters. Sharing one source node, the two kicks (and their twins) joined master_n to slave_n through two devices, which also cost 10 degrees; each has a node of its own.
- **A swing detector coupled through 8 fF MIM capacitors did not release within 10 ns at ss** behind the clkpath deck's inverter drivers. A resistor to ground makes each pulse node a high-pass of its clock, so it swings about +-0.7 V around ground and the counting devices barely conduct. A larger detector of the same kind with a clamp on each pulse node released 8.2 ns after EN behind ideal clocks with 12 ps edges at tt, but had not released 40 ns after EN behind the 38 ps edges of the vcobuf-type drivers. The detector now has a count for each clock, discharged through a stack that each rising edge of that clock opens for three gate delays. It releases 1.1 to 1.4 ns after EN there at tt, ss and ss -40 C, and flips of both clocks every 3 ns leave each count above 1.4 V at ff.
- **With today's qservo the clock path does not start reliably.** While qdiv is held, the servo runs CORP and CORN to the rails (1.65 and 0 V at tt), and vcobuf then swings CKP only from 0 to 1.1 V and CKN from 1.2 to 1.9 V at tt, and not at all at ss, 1.71 V and -40 C in two 400 ns spans. A detector that counts either clock released on CKP alone at tt, and the divider then fell into the other equal state; the detector now waits for both clocks, and with this servo it never releases at tt. With CORP and CORN held at mid-scale in a copy of the start deck, it releases as the tank's clocks swing in both starts and the lanes stay quiet until then. The servo must hold CORP and CORN at mid-scale until the nodes toggle.
- **A regular-threshold pair trim device gave a one-sided range** (+4.8 / -10.7 ps at ss and +4.0 / -6.4 ps at ff for -0.3 / +0.3 V), because it nearly turns off 0.3 V below mid-scale. The trim device is lvt. Putting the trim device on the node side of the branch instead of the ground side doubled the movement of the rising edges and was dropped.
- **The swing detector's chain of three minimum inverters did not follow a 5.5 GHz clock behind the extracted drivers,** so its count stopped near 1.35 V and qdiv stayed held: the drawn clock path read qdiv_speed 4.4 GHz at tt and the divider bench counted 51 errors at 1.1 times the bank top at tt. One inverter a clock now sets the pulse; a scratch deck with the clkpath bench's drivers released after 2.6 to 5.6 ns at tt, ss and ff from 3.5 to 8 GHz (not at ss and 125 C at 8 GHz, where CKP swings only 0.66 to 1.53 V) and held through single flips of both clocks every nanosecond.
- **The clkpath bench tied EN to the monitor's select, which is low, so the new qdiv stayed held,** and it counted division from 3 ns, inside the detector's release (about 4.5 ns at tt) and start kick. EN is high, SKI and SKQ are held at mid-scale with the servo as a load, and division is judged from 9 ns.
- **The first drawn qdiv with the detector at the far end put 11.4 fF of wiring on each clock (2.2 fF before) and did not divide at ss even at 3.5 to 4.0 GHz,** where the schematic divides at 5 GHz. The detector's clock inputs now sit beside the clock switches at the centre.

## qservo and the correction in vcobuf

- **Injectors with a regular pmos shifted every phase's duty at mid-scale.** A long regular pmos has a threshold near 1 V, so the first 1.26/2 um injector tripped at about 0.7 V and, held at VDD/2, pulled in_p and in_n down by 39 mV. That moved the phases' duty from 50.6 to 52.2 % at tt. The injectors' pmos is lvt, which puts their trip point near 0.9 V.
- **The first lvt injectors moved I to Q by 143 degrees a volt of CORP against CORN,** so a millivolt of ripple or offset on the servo's outputs was 0.14 degrees. They are now 0.42/2 um lvt pmos against a 0.42/4 um nmos, about 32 degrees a volt at tt.
- **Products of I and QB, as in the monitor, made a weak and duty-dependent sensor.** A NAND of I and QB is low from I rising to QB falling, so each product mixes rising and falling edges, and the sums moved 2.3 mV a degree against 10 expected. Each product is now a NOR of the leading phase inverted and the lagging phase squared, low-to-high on rising edges alone.
- **An nmos integrator on NAND sums near 1.35 V had no headroom once the outputs fell to 0.66 V,** so the servo stopped with 5 mV at its input. The NOR sums sit near VDD/4 and the pair is pmos.
- **A duty loop through the common level of CORP and CORN rang and crashed at start-up.** A higher common level lengthens every phase's high time (about 9 % a volt at tt), so the loop set the phases to 50.3 %. But while the phases rest before the tank starts, the duty sum sat at 1.28 V, the common level fell to 0.17 V, and it overshot to 0.98 V before settling about 70 ns after EN. The common level is now held at VDD/2 by a common-mode loop, and the lanes' duty is left as it was.
- **With EN low the running integrator pushed 20 uA into the mid-scale divider,** which rose by 0.56 V, and CORP and CORN followed to 1.78 V. Every current of the servo is now off while EN is low.
- **A regular pmos tail at L = 1 to 2 um sat in triode** (tail node at 1.6 V with the gate at 0.34 V), so the tail current followed the products and the outputs' common level wandered by 30 mV over 10 ns. The tail, the pair and the mirrors are lvt pmos.
- **Operating points solved from two open-loop levels missed by up to a factor of two.** The quad bench first held CORP and CORN at two differences for 6 ns each and solved a straight line through the servo's error, read from the phases and then from its own sums. Both were still settling from the divider's start and the input bias of vcobuf (about 1.6 ns), and the closed runs then took more than 20 ns to settle in 9 of 20 samples. The quad bench now holds the servo at mid-scale until 7 ns and runs closed to 32 ns, where the lanes settle within 12.8 to 24.3 ns.
- **The whole CI run of 67ed90f failed lock_settle at ss (99.35 ps against 20), so the servo was not taken into the design until this was mended.** In the settle bench at ss, lock took 2.106 us against 1.882 us on 3daec7f, and the hold window that starts at 2 us held the end of the acquisition. Code 5 at ss and VDD/2 tunes to 3.9727 GHz against 3.9778 GHz before, so the loop starts 27.3 MHz from 4.0 GHz instead of 22.2. Coupling capacitors of 32 fF instead of 72 fF for the CKPRE chain and its balance left it at 3.9729 GHz and 93.8 ps (settle bench at ss alone), so the shift comes from vcobuf's inputs as a whole (the injectors and the first stages' operating point), not from the new coupling alone. An offset of half a bank step can also occur without the servo, so the acquisition at ss has little margin in itself. Fix: the settling run is the lock plus its hold window, and the worst landing (half a bank step, 27.3 MHz here) locks in 2.11 us at ss, so the run is now 5 us, with the window from 3 to 5 us. Single settle benches of 2821331 with the 5 us run gave hold_error_ps 6.03 / 6.64 / 7.45 at tt / ss / ff, with lock_us 1.514 / 2.106 / 1.306 unchanged; VCTRL at ss is still within 0.1 mV of its final 1.045 V from 2.5 us on.
- **The servo's own offset under mismatch reaches -3.51 and +2.95 degrees over the 20 samples at tt,** against 0.5 (0.05 degrees without mismatch). Each squarer's threshold moves the rising edge of its phase by about 0.7 ps against the phases' 120 ps edges (the NAND's devices are 1 and 1.5 um), and each NOR adds its own delay mismatch. This is open (servo_offset in signoff/pending).

## monitor

- **The plan compared the average of I with the average of IB for duty, which cannot see a duty error shared by both phases.** With I and IB both high 46 % of the period, the two averages were 0.828008 and 0.828002 V at tt, so the reading was 50.00 %. Each of I and Q is now compared with a VDD/2 reference built from the same resistors and switch units, and the same case reads 45.95 %.
- **A static CMOS XOR driving the averaging resistor read 9.90 degrees for an 8 degree skew at tt.** Its output (about 50 ps delay and 100 ps edges) does not settle within the 114 to 136 ps pulses, so the average is not linear in pulse width. Wider devices and an output inverter made it worse. The XORs are now pass-gate XORs driven directly by the phases.
- **A switch on the capacitor side of the averaging resistor left TESTN 7.8 mV (about 0.4 degree) low.** Sitting at mid-rail it was only weakly on and rectified the ripple current. Every switch now sits on the phase side of the resistor, at a rail.
- **Small enable and XOR switches gave +0.37 degree at +8 degrees at tt,** because the data edge through two pass gates in series was too slow. The enable switches are now N4/P8 and the XOR switches N2/P4, giving +0.16 degree.
- **Reference halves made of two unit switches in series gave duty errors of -0.22 % at ss and +0.22 % at ff,** because the duty switch carried twice the current of a reference switch. The duty path now has two parallel units and each reference half one, so current density and drain voltage match.
- **Switch units at P/N = 2 left +0.24 % of duty error at tt and +0.35 % at ff,** because rising and falling edges pass the switch unequally. The ratio is now 3, chosen from a sweep of 1.5, 2 and 3 at ss and ff.
- **Driven by phase drivers with 70 to 100 ps edges, the pass-gate XORs read -14.6 degrees for -8 at tt, and the duty readings were 2.0 to 2.3 % low.** The 114 to 136 ps XOR pulses never reached a rail, and the pass gates tied the phases together at each select change. Each phase is now squared by a NAND gated by the monitor enable and an inverter.
- **Buffered phases into the same XORs still read 10.1 degrees for 8 at tt.** Each XOR output had to settle within its pulse, so wide pulses grew wider. The two XORs are now four tri-state NANDs (I.QB and IB.Q against Q.I and QB.IB), each low for a quarter period with three quarters to recover, giving 0.21, 0.55 and 0.08 degrees at tt, ss and ff.
- **The duty reading follows the first buffer stage's threshold against the phases' slow edges.** The error moves by about 1.35 % for each um of that stage's pmos at tt, and ss reads about 2.5 % lower than ff. With the pmos at 6.2 um the error is +0.89, -1.22 and +1.41 % against the 0.5 % of the own row. This is open.
- **A servo that held the monitor's first buffer stages at a static trip point of 7/15 of VDD, through a trim branch beside each nmos stack, made the duty reading worse: 1.69 % at tt and 4.29 % at ss** (monitor bench; ff not run in the bench, -1.97 % for I at 46 % in a run by hand). The old stage trips near 0.85 V at every corner and its edges balance only by switching speed, which a trim set for a static target changes, and the servo hit its limit at ss. Split with I at 46 %, the first stage gives -0.13 / -0.80 / +0.13 % at tt / ss / ff and the duty units against the static reference +0.71 / -0.42 / +1.06 %, so the averaging path is the larger part at tt and ff. The servo was not kept. A reference path through replicas of the same stages is the next step.

## bias, cp and lpf

- **The bias amplifier's PMOS inputs sat in triode when they drove LVT mirror gates.** pfet_01v8 has a threshold near 1.0 V at L of 0.5 um and more, so the PMOS gate voltages were far from the expected place. The mirrors are now regular-threshold devices with the gate line near 0.6 V, and LVT devices are kept for cascodes and amplifier inputs.
- **The bias drew 58 uA with EN low,** because the mirror gate line, clamped to VDD, fed the amplifier load through the reverse-conducting input pair. An NMOS foot switch gated by EN now sits under the load.
- **At ss, -40 C and 1.71 V the bias amplifier tail had only 0.09 V across it, giving 2 mV of offset.** The input pair is now a wide, long LVT pair in weak inversion.
- **A 4 um PMOS steering switch dropped 0.47 V at 200 uA and pushed the up cascode into triode** (up current -4 % mid-window and -23 % at the top). The switches are 24 um.
- **With LVT mirror devices, the wide-swing reference cascode fell into triode at ss.** The mirror devices are regular-threshold.
- **Multi-finger devices skewed the mirror ratios by up to 2.6 % at ss and ff,** because the kit's corner shifts are computed from the total width, not the finger width. Every ratioed device and cascode in bias and cp is a repeated single-finger unit.
- **A single-stage dummy buffer left the dummy node 5 to 9 mV below VCP,** since its output resistance is about 1/gm while it absorbs the up and down mismatch, which gave -2.9 ps of static offset. A two-stage buffer brings the DC offset to 0.01 mV.
- **With a 10 k nulling resistor the dummy buffer overshot by 44 %.** It is 40 k.
- **Repeated cascode units with their full junction areas doubled the common-node capacitance and grew the offset to -3.4 ps.** The PMOS cascode units were halved to w = 4, bringing it back to about -1.2 ps.
- **HOLD settled 1 % below VDD/2** because of the on-resistance of the divider's header. The header is w = 4.
- **The vco's control port turned out to be 0.39 to 0.54 pF while oscillating, more than the 0.45 pF that C3 and the port share.** C3 is cut from 0.20 to 0.10 pF, which keeps the ripple at twice the oscillation frequency off VCTRL and moves the third pole from 40 MHz to about 30 to 40 MHz.

- **The pump disabled by EN still switched VCP on every DN edge.** In the pump-off placement run DN stayed set after the first FB edge and VCTRL fell 46 mV in 7 ns (112 mV in 72 ns in a gating deck at tt), because the steering switches were not gated. UP and DN now reach the four switch gates through transmission gates, with clamps that hold both sources on the dummy node while EN is low or HOLD is high. VCTRL then moves 0.02 mV or less in 40 ns with EN low while the PFD runs.
- **The settled static offset was -21 ps at tt in a 5 ps run, with UP 40 to 60 ps late once the pump gating was in.** Three things added up. Each switch pair changed over at mid-rail, where both switches are off, so the common nodes floated and then dumped their charge. The up switches and their gates load UP and UPB four times more than the down ones load DN and DNB, yet both PFD halves were equal. The PMOS and NMOS switches change over at different gate levels. The up half of the PFD now drives four times harder, each output pair crosses toward the level at which both of its switches conduct, the up switches sit in their own n-well tied to up_common, and the down switches are low-threshold. The offset is -0.8, -2.1 and -4.5 ps at tt, ss and ff (three attempts, the first two missed at ff with -9.05 and -8.6 ps).
- **The UP against DN skew stays above the planned 3 ps** (4.1 ps at tt and -6.7 ps at ss at the reset edge), and the up pulse is 253 ps at ss. The offset is now held by charge balance rather than by matched timing. This is open.
- **After EN rises, the pump's up mirror gate recharges from 5 uA for 25 ns to over 100 ns,** and DN pulses move VCTRL through the unbiased dummy in that time. This is open.

## prescaler and counters

- **The first prescaler divided by 6 instead of 5 at ss and 4.9 GHz.** The first flop's front node was still at 0.9 V on the clock edge, because the slow path ran through the second flop's output PMOS, the state inverter and the merged NAND's pull-up. Those devices were widened and the NMOS stacks on the front nodes narrowed, which moved the ss limit from 4.8 to 5.8 GHz.
- **The counters counted 36 instead of 32 (M = 8) and 24 instead of 19 (M = 4, A = 3) at ss and 4.8 GHz.** The prescaler's output buffer drove every flop clock directly with edges near 280 ps, and the terminal-count NOR3 with three series PMOS took about 400 ps, so the reload was missed. The counters now have their own clock buffer, and the terminal count is a NAND3 on the raw complement outputs.
- **MC fell too late at ss and 5.3 GHz (M = 4, A = 3 gave 20).** The NOR3 and NOR2 decode was replaced by a NAND3 on the complement outputs, a NAND with RSTN and an inverter.
- **The FB edge moved by about 10 ps from one period to the next at ss** (counts from 31.95 to 32.04), because the FB flop also drove the FB8 logic, whose load changes with its count. The FB flop now has its own clock branch and output gates, and a copy flop feeds FB8.
- **There was no FB at all at ss and 5.5 GHz with M = 8,** because the NOR zero-detects missed the step from 4 to 3. NANDs with an inverter on the complement outputs fixed it.
- **FB rose in 140 ps at ss into 20 fF with a 3x driver.** A 9x driver and a wider gating NAND give 61 ps.
- **Driven through vcobuf, the divider counted 40 at ss at the bank's lowest frequency, and the whole deck's feedback period was near 17.7 ns at ss.** A 1.8/0.6 um prescaler driver on the second vcobuf stage could not drive about 18 fF of TSPC clock gates, and the two-stage chain had too little gain at 125 C. CKPRE swung only 0.44 to 1.65 V with a 64 % duty, the prescaler's clocked LVT devices never turned off, and it divided by 5 in every cycle. vcobuf now has a third inverter stage on each side and a prescaler driver as strong as the CKN driver, with an equal dummy on the other side. The divider bench gives CKPRE 1.81 V of swing and 51.7 % duty at 3.48 GHz at ss, and no division error at any corner.
- **The first repair took CKPRE from CKN through two small inverters.** It reached the rails at 3.48 GHz but gave 44.9 % duty, and at 4.79 GHz at ss it did not toggle, because CKN itself swung only 0.22 to 1.60 V there. One step of inverter ratio moved the tt duty from 43.7 to 58.7 %. The third stage replaced it.
- **vcobuf now draws about 1.7 mW at 4 GHz at tt, over its 1.2 mW budget.** Without the third stage it does not work at 1.1 times the ss bank top. The deck stays under its power limit.

## benches

- **A tuning run of the vco deck with the counters took 40 to 70 s, so the vco bench would have taken about an hour a corner.** The counters hold about 400 transistors that the tank does not see. The tuning runs leave them out, and the two division runs carry them.
- **A settling run of 20 us at a 5 ps maximum step did not finish in 20 minutes** (4 million time points of about 260 kit devices). The settling run holds no tank and passes nothing on, so its step is left to the error control (1 ns maximum).
- **With that 1 ns maximum step the settling run jumped over FB edges.** Its behavioural divider made no breakpoints, so at ss FB rose from 0 to 0.995 V in one 0.82 ns step and was read as -131 ps. Every ss hold-error spike and the tt glitches that held lock_us at 8.9 us were this. A slow behavioural edge sharpened by two kit inverters did not cure it, because the step control still took a 595 ps step across a whole edge. The divider is now an XSPICE oscillator at the divided frequency, whose edges are events, turned into a ramp that ends on a breakpoint and driven into the PFD by kit inverters. A 5 ps run at tt moved the hold error, offset and spur by 0.7 %, 2.6 % and 0.11 dB.
- **The settled offset depended on the step control** (-37 ps with a truncation tolerance of 7 against -21 ps at 5 ps, before the pump repair). ngspice lowers the tolerance to 1 when XSPICE devices are present, and the bench keeps that.
- **At ss a 3.2 us settling run still had acquisition inside its hold window (306 ps).** VCTRL ramps for 1.4 us before lock there. The run is 4 us.
- **The fine-step lock run restarts from the settled state and kicks FB by 1 to 3 ps,** settling within about 200 ns. That transient is inside the mean of its 40 cycles.
- **Every whole-deck run started with VCTRL jumping (86 mV in 0.1 ns at first, about 17 mV later) and the oscillator drifting 7 MHz over 14 ns.** The oscillator was kicked at VDD/2, and the tail, the varactor gates and the VCTRL ripple started away from their running state. The deck now starts the tank at a zero crossing with the coil at its peak current, with the common mode, varactor gates, tail, mirror and vcobuf inputs measured in two 6 ns free runs of the same deck, and a 1.5 ns check run corrects the VCTRL start once.
- **With that start the run with no error still drifted -17.6 ps at tt.** This was the loop walking to the pump's static offset (about -18 ps before the pump repair). REF is now placed on the FB edges of the placement run less the static offset that a short pfd, cp and lpf run measures.
- **Held by .ic, the qdiv latches stuck half-way at ss,** so the lanes drew almost nothing and the deck read 5.5 mW. The latches now start from the operating point.
- **The whole-deck operating point at ff overflowed the varactor model's cosh.** Newton pushed the AC-coupled varactor gates far out. The deck now starts from a hand-written .nodeset of the tank, taps, gates and plates, and gmin stepping converges. ngspice reports the overflows during gmin stepping, so the bench lets those reports pass only before the transient starts and only when gmin stepping completes.
- **The run with no error drifts -9.35 ps over ten cycles at ff with VCTRL flat** (-12.77 ps before the start check). The oscillator speeds up by about 0.7 MHz over 60 ns, from a slow state that the start does not set (varactor gates with a time constant near 60 ns, or the off bank plates). With the repaired pump and PFD the whole run gives -6.25 ps at tt, -2.56 ps at ss and -9.62 ps at ff. This is open.
- **At ff the deck's operating point failed gmin and source stepping and fell back to a transient operating point, in which the divider rang and the run never ended.** More source steps helped the plain operating point but broke the one with the oscillator's kick held by .ic. Every run now starts from a guess: the same deck's operating point without its initial conditions, found with finer source stepping, given as .nodeset.
- **The first settling deck stopped with a non-monotonic PWL,** because the awk that writes the oscillator's tuning curve dropped its first point. The curve now keeps every point, with both ends extended to 0 V and VDD.
- **The settling measure stopped with an error when the last phase error was outside the 20 ps band,** which hid the hold error itself. It now gives every figure and leaves out only the lock time.
- **The oscillator deck's guess hung at ff.** Source stepping with 100 steps fell back to a transient operating point that ran for minutes or never settled. The guess now ties every node to ground through 1 GOhm (rshunt) and sets the tank and the varactor gates by .nodeset, and it converges in about 3 s at every corner. The division runs start from the tuning deck's operating point.
- **The drift bench found no operating point at -40 C and 1.89 V.** The bias stopped Newton from the guess made at the corner's own conditions and reused cold. Each condition now gets its own guess.
- **An awk line of the drift bench redirected its output to a file named 0**, because a bare `>` inside printf is a redirection in awk. The conditional is in parentheses.
- **After the qdiv change the oscillator deck's guess at ff fell into a transient operating point again** and ran for over 15 CPU minutes in the vco, divider and model benches. The symmetric qdiv latches were left free in the guess, and Newton overflowed the varactor model's cosh. The guess now seeds the latch nets and the bank plates, as the whole deck does, and converges by source stepping in seconds.
- **The settle bench's hold error and lock time move by about 0.3 ps and one reference cycle when a netlist changes only at roundoff level** (the pump's repeated units made one device with its multiplier). The 1 ns acquisition run then takes another step sequence and carries 1 to 1.5 ps of step noise a cycle. The lock run's offset and charges agree to eight digits, so this is noise of the acquisition run and is left as it is.
- **The quadrature at the start of the extracted clock path at ss read 22.8 degrees at 3 ns and 3.2 at 7 ns.** The drawn qdiv leaves its start slowly at ss, so the clkpath bench measures from 8 ns and counts its speed runs from 3 ns.
- **No bench showed the clock path leaving its resting state** (design review case 28). The vco, divider and clkpath decks set the qdiv latches by .ic, and the oscillator deck's guess seeded them too, while at rest vcobuf holds CKP and CKN near 1.77 V and every latch net sits at 0.73 V with equal outputs at tt. These decks now set nothing on vcobuf, qdiv or the lanes. The guesses converge by gmin stepping at tt, ss and ff, and the extracted qdiv divides within about 1 ns of the first full clock edges (the symmetric schematic qdiv within about 2 ns at tt in the clkpath deck).
- **prescaler_clock_swing was read peak to peak, so CKPRE's overshoot counted** (1.93 V at a 1.8 V supply, case 37) and a clock 0.2 V short of one rail could pass. Each cycle's highest and lowest values are now taken no further than the rails (`sokmeas clock --vdd`, figure rail_swing_v).
- **clkpath divided qdiv's speed by bank tops typed in from an old run** (4.451, 4.353 and 4.524 GHz, case 38). The bench now runs the vco deck at code 0 and the top of the window itself.
- **Started from set latches, the extracted qdiv fell into its common-mode state at 5.1 GHz at ss** (master nets both near 0.36 V, slave nets both near 1.3 V, for the whole run), so clkpath read 5.0 GHz. Started from rest it divides to 5.2 GHz there. Which starts or restarts lead into that state below 5.1 GHz is not known, so this is open for the start bench.
- **The model bench wrote its own .spiceinit into each run folder to hold ngspice to one thread.** That file took the place of the one the sign-off command provides, which already holds one thread and also sets the kit's compatibility mode and switches off the model parameter check. Without them one bias device (XMKP, l = 20 um) failed the check at ss, and it looked like a kit fault. The bench now keeps the sign-off's settings, and the tables were made again.

## CI time

- **A clean clone's CI failed on an 8-core machine with a 2.0 GHz processor,** because the cycles bench at ff had not finished within its 50 minutes. The whole run took 103 minutes and 674 CPU minutes there, against 59.8 minutes and about 415 CPU minutes on the machine of the recorded run. Benches that ran ngspice side by side had 8 to 23 processes on the 8 cores.
- **The CPU time of a run grows with the load of the machine, not only its wall time.** The same 14 ns oscillator run took 13.5 s of CPU with four runs on the machine, 16.4 s with six, 20.9 s with thirteen and 23.3 s with twenty-one. A ten-cycle whole-deck run at tt took 13.4 to 13.7 CPU minutes with five to eight runs of all kinds on the machine and 17.3 to 18.9 minutes with seven whole-deck runs among eight. Every ngspice run now first takes one of the machine's slots, one a core.
- **The first run with slots ran one ngspice process at a time,** because signoff sets OMP_NUM_THREADS=1 for its tools and nproc counts that as the cores. The slots are counted with that variable unset.
- **Serving the whole-deck runs first made the run slower.** With signoff starting sixteen benches and the cycles and agree runs taking every free slot first, eight whole-deck runs ran together for about an hour. Each holds about 750 MB against 150 MB for an oscillator run, so together they are held up by the memory. The ten-cycle runs then took 24 to 29 CPU minutes each, the agree runs 20 to 22, and the other benches waited, so that run was stopped after 60 minutes with 496 CPU minutes spent. The slots serve every run alike again, and signoff starts twelve benches, so that the agree benches start while the cycles benches run.
- **Whole-deck runs held to half the slots kept their CPU time and waited behind the smaller runs.** The run of 598e787 let at most four of the eight slots hold whole-deck runs. Its ten-cycle runs at tt still took 16.5 to 17.4 CPU minutes (16.2 in the whole run of bc086fa, about 13 with three whole-deck runs and a few small runs beside them), so the smaller runs slow a whole-deck run about as much as other whole-deck runs do. 56 minutes into signoff the agree bench at tt waited for a slot while three heavy slots were in use and the other five held quad samples and monitor runs, and the whole-deck runs of agree at ss and ff had not reached their placement runs. That run was stopped 66 minutes into signoff. A whole-deck run that waits now goes before the smaller runs, and at most six of the eight slots hold whole-deck runs.
- **The whole CI run of 727def8 failed on the model bench at ss.** The oscillator runs of the vco deck had become 8 ns long, read from 4 ns, but the noise runs (bench/loopnoise.sh) still read the searched code's tuning run from 7 to 14 ns for the tank's swing and common mode, and sokmeas stopped on a window outside the run. The grep for the old window had found those lines and they were left as the noise runs' own. They now read the same window as every other oscillator run.
- **With signoff starting eight benches, the agree benches started only 35 minutes into the run,** behind the settle, cycles and model benches, and their whole-deck runs made the run's tail.
- **The agree bench's two whole-deck runs were not shortened.** At tt the transistors' response to the 100 ps step peaks 51.9 ns after the step, in the last of the seven periods that the nine REF edges give, so a shorter run moves step_error_pct. The bench now runs its own bank search and the searched code's curve around lock (five to seven tuning runs against 43 from the model bench). At tt it gives the same step_error_pct (15.638 %) and model VCTRL (1.0168 V) as before, in 31.1 CPU minutes against 41.3 for the same bench of aa0fb73 on the same machine.
- **The model bench ran 13 tuning runs at the window end of codes that the loop never takes.** It now runs every code at VDD/2 only, and the searched code and its two neighbours across the window. At tt bandwidth, phase margin and cold start stay at 1.9094 MHz, 64.791 degrees and 337.82 us, and the bench takes 6.5 CPU minutes without the noise runs, which CI now makes at ss only.
- **The first cycles bench that took the phase step stopped on its model tables at tt.** Its block runs started beside the lock start before the searched code's curve was written, and the pump's pulse trains read their lock point from that curve. The block runs now follow the curve in one background job.
- **The CPU time of a run started in the foreground counted the background runs that ended while it ran.** bash's `time` reports what the timing shell reaps meanwhile, so in the cycles bench the start check read 61.8 CPU seconds at tt where a copy run alone took 8.5, because the model's block runs ended during it, and the placement run counted the seed run beside it. Each ngspice run is now timed in a subshell of its own. Older CPU figures of benches with background jobs may hold the same error. They were not checked run by run.
- **A nodeset of every node from a run with the pump off did not help a run with the pump on.** Newton went back into about 2600 iterations of dynamic gmin stepping, and a seed without the pump's nodes took 3300. The runs in lock are seeded from a 5 ps run with the pump on that runs beside the placement run, and every seeded run found the same operating point (FB edges within 1e-16 s, VCTRL within 0.6 uV at tt and ff).

## control logic and model

- **read_slang does not build a flop with both an asynchronous set and reset.** The watchdog's flags are instead combined with an alarm that is held until the CLK62 side has taken it, so `ref_stop` always releases on a CLK62 edge.
- **The first self-check saw `lost` one cycle after `locked` fell**, because the loss pulse was registered. The loss condition is now combinational.
- **abc mapped parts of the logic onto the kit's isolation cells** (lpflow). They are kept out of the mapping, as the stock flow does.
- **Cold start takes 337.8 us in the model, not the planned 370 us.** The first window after HOLD is released already counts within one of 512, so lock takes 10 us plus ten windows. The plan's eleven windows is the worst case.
- **VCP goes to the rail for about 0.4 us when HOLD is released.** The PFD restarts at an arbitrary phase, and with R2 of 13.6 k an average of about 100 uA reaches the rail. It settles within 3 us, inside the first window, and no count is lost.
- **A burst of ten cycle slips is not always flagged.** Ten slips are 1.25 FB8 counts, so the running sum reaches 2 only when they straddle two windows, about one phase in four. Sixteen slips are always caught. The logic bench checks the logic against the lock rule applied to the counts that it reports.
- **One count of the running sum does not resolve 1 MHz in eight windows as planned.** 1 MHz at 4.0 GHz is 0.128 counts a window, so the sum reaches 2 after about 16 windows (12 in the self-check). Eight windows hold for 2 MHz.
- **The routed logic failed check_setup on rst_n,** because a false path alone leaves the port without an input delay. It has an input delay of 0 under its false path.
- **The clock tree took 43 % of the logic's 0.90 mW,** because the flow builds it from clkbuf_16 by default. It is built from clkbuf_2 and clkbuf_4, and the logic draws 0.72 mW.
- **Detailed routing at 50 % utilisation needed extra passes** (10.5 CPU minutes for the whole flow). The floorplan is at 45 % with a placement density of 0.6.
- **The self-check failed 2 of 54 checks on the flow's netlists** because it read the applied code at the instant `cal_done` rose, while on a gate netlist `bank` settles a few cell delays later. It now reads the code 1 ns later, and `make flow-gates` passes.
- **The model's response to the 100 ps phase step was 16.7 / 19.0 / 18.1 % off the transistors' at tt / ss / ff,** peaking at -26.0 mV after 43.9 ns where the whole deck peaks at -23.5 mV after 51.9 ns at tt. The model took each pump source's current from the DC sweep (about 200 uA at tt), but with one source on alone for 100 ps pulses the pump carries less: 169 uA with DN and 187 uA with UP at tt, 137 and 162 uA at ss. The step delays REF, so DN works alone through the whole response. The model bench and the cycles bench now run a train of seven 100 ps errors each way on the pump deck at the model's lock point, and the event model uses those currents while one source is on alone (the linear model and the model's bandwidth still use the DC currents). The model's Kvco, the filter fit and the sampling delay were traced and left as they were, because correcting each moved the share by less than one point.

## noise estimate

- **The trip-point method found no crossing for the precharged and latch stages,** which have no device opposing the output at DC. Each stage's timing noise now comes from its noise current with the inputs at their final levels and the output held at VDD/2, over its node capacitance and edge slope.
- **The stage noise runs on the whole divider chain took about 40 s each for an operating point,** and two at ff were found only by a transient, because the qdiv, prescaler and counter loops have no settled DC point with their clocks at mid-rail. The stages now run in four groups with the nodes off the edge path held, and a noise run fails on a transient operating point.
- **The noise current at CKN at ff showed a 700 MHz peak that doubled its white level.** The other side of vcobuf sat at its trip point and its amplified noise coupled through qdiv. That side is held at a rail.
- **The pump's on-state noise times the duty gave 1.7 ps of jitter at ss, over the 0.8 ps budget.** Most of that noise lies below 1/t_on, where the pulsed output carries it at the duty squared. The pump figure for the model is now the pulsed output's, from the on-state spectrum through the pulse train's coefficients, and gives about 0.4 ps.
- **The ISF was refused at ss with a gap of 1.06 rad between kicks,** because the kicks covered only 0.89 of a cycle at the ss period. The kicks now step by 0.085 of a cycle beyond nine cycles each and cover 1.7 cycles.
- **The oscillator's noise deck at ff fell back to a transient operating point** and gave another spectrum at the crossing point. It now starts from the vco deck's operating point, and the bench fails on a transient operating point.

## qservo on the distribution nodes (falling edges, three loops)

- **CORP against CORN moves the falling node edges with the same sign as the rising ones.** The injectors in vcobuf change each clock's high time, not its delay, so a higher CORP makes CKP rise later and fall earlier. In the quad deck with the servo held, CORP - CORN at +0.2 V and -0.2 V gave a falling-edge balance of -4.59 and +4.28 deg (rising edges -5.35 and +5.78), which is -22.2 deg a volt, and a 0.2 V step settles with a time constant near 1.7 ns. The balance loop keeps the old sign, and the scratch model of vcobuf is 31 ps a volt with a 1.7 ns lag.
- **Regular pmos mirrors left the integrators' nmos input pairs without headroom.** A pfet_01v8 diode at L = 2 to 8 um needs over 1.5 V at a few uA, so the mirror node sat near 0.3 to 0.6 V, below the pairs' tail. The mirrors and the second stages are lvt, 4/2 um and 8/1 um at the same current density.
- **An output stage that sinks less than the first stage's tail current stalls the Miller integrator.** With a 10 uA tail and a 5 uA load, CORN stayed 0.4 V from its target while the first stage pushed its whole current through the capacitor. The load carries twice the tail current.
- **A second stage with a large gate put the integrators' second pole near 20 to 40 MHz,** and every loop rang with a period of 35 to 45 ns. The second stage is 8/1 um at 20 uA, which moves the pole near 150 MHz, and the balance loop settles without overshoot.
- **A follower for CORN built from split gates in weak inversion locked at the wrong point.** The pair adds the exponentials of its gate voltages, so with CORP 50 mV above half it balanced only with CORN far below half. CORN is now tied to half, and the balance moves CKP alone (22.2 deg a volt of CORP at tt).
- **While qdiv holds, the products rest at VDD and the integrators' input pairs do not work,** so the Miller nodes and the outputs drifted and the weak mid-scale divider sagged by up to 0.5 V before release. The products are floated by a header and a footer, the averages are held at a tap near their running level, each Miller node is held at a replica of its output stage's gate level, and the outputs at half.
- **The products' start kicked every integrator by 0.3 to 1.5 deg.** Each product starts at its own point of the cycle, and the averages take about 10 ns to forget it. The products now start when the nodes toggle and the integrators about 6 ns later.
- **qdiv holds I and IB high and Q and QB low, not every node high.** An activity detector on the levels would have released the loops while qdiv held. It now needs I or IB low and Q or QB high within the last few nanoseconds.
- **The servo's own offset is 0.40 / 0.44 / 0.38 deg sigma (balance / pair I / pair Q) over 20 mismatch samples at tt, worst -0.70 / -1.16 / +0.79 deg,** against 0.4 deg sigma and 0.5 deg worst. The squarers' first stage takes the 10 fF allowed on each node. Removing the mismatch of all but one part at a time (12 samples, with an earlier sizing) gave 0.34 / 0.28 / 0.20 deg for the first squarer stage, 0.21 / 0.09 / 0.18 for the second, 0.23 / 0.24 / 0.23 for the products and 0.23 / 0.19 / 0.25 for the integrators, so no single part can be sized to close it. This is open; chopped sensing is the next step.
- **Scratch decks run by hand without signoff's start-up file (ngbehavior=hsa, ng_nomodcheck) gave offsets that do not hold.** The figures of the two entries above come from such runs. With the start-up file, and the sizes below, the 20 samples at tt give 0.47 / 0.32 / 0.41 deg sigma (balance / pair I / pair Q), mean +0.34 / +0.03 / -0.04 deg, worst +1.12 / +0.64 / -0.91 deg. This is open.
- **qdiv's 0.1 pF on SKI and SKQ put the pair integrators' second pole near 40 MHz,** and the pair loops rang with a 25 to 30 ns period in the quad deck at tt. Each integrator drives SKI or SKQ through 10 kOhm, so that the capacitor lies outside its loop, and its Miller capacitor is 50 fF.
- **qdiv's trims move one node each, so the pair loops drove the balance, and the loops' transients ran into each other.** In the quad deck at tt with the servo open, SKI 0.1 V above mid-scale gave +1.04 deg of pair I and +1.02 deg of balance, and SKQ 0.1 V below gave -1.16 deg of pair Q and +1.1 deg of balance, so the trims are near 29 ps/V rather than 20. After a step the balance overshot by 0.5 deg and settled in about 45 ns. SKI and SKQ now reach the balance integrator through 112 fF each, so that CORP moves by 0.47 of each trim step at once and the step settles within about 25 ns in the scratch deck. The pair integrators have 98 fF for the higher trim gain.
- **At ss the balance loop overshot from -1.3 to +0.8 deg in the quad deck with its zero at 2.2 ns.** The zero resistor is 20 kOhm (a zero near 5 ns), which leaves -1.05 to +0.30 deg at ss and +0.13 deg of overshoot at tt.
- **The loops do not settle within 30 ns of release.** In quad decks run by hand to 60 ns, the servo releases near 12 ns; without mismatch every figure is within 0.1 deg from about 45 ns at tt and 50 ns at ff, and still moves by 0.1 deg at 60 ns at ss. With mismatch at tt, samples with 1 to 2 deg to correct are still moving at 60 ns. The scratch offset of the final sizes is 0.48 / 0.37 / 0.50 deg sigma (balance / pair I / pair Q), mean +0.34 / -0.01 / -0.04 deg, worst +1.13 / +0.74 / +1.11 deg over 20 samples at tt. This is open.
- **In the quad deck under mismatch the servo's own offset is larger than in the scratch deck.** Five samples at tt (seeds 201 to 205, run by hand to 120 ns, the search of the nominal run) settle by about 80 ns to a balance at the nodes of +0.79, -1.61, +0.12, -0.84 deg and pair figures up to 0.6 deg. The real nodes' falling edges differ from one another by up to 6 ps of 20-80 % time (71 to 77 ps in seed 202), and each squarer, like a lane, turns a different slope into a different delay. This is open.
- **Enabled while the nodes already toggle, the servo releases before its bias and Miller nodes have settled,** and in the scratch deck the balance ran to +13 deg before it recovered 40 ns later. In the chip EN rises 30 to 120 ns before the tank swings and qdiv holds until then, which leaves about 20 ns for the servo. A hold through a pair in each integrator, in place of the switched Miller nodes, let the outputs drift by 0.1 V before release and was not kept. This is open.
- **With EN high in the edge noise deck, today's qservo ran CORP to 1.56 V and CORN to 0 V from the operating point on**, and vcobuf's CKN stopped, so qdiv was never released. The deck holds CORP and CORN at mid-scale through 1 mOhm, as EN held them before.
- **The two qdiv driver stages first named clock_first and clock_second clashed with vcobuf's clock stages** of the same names, and the edge noise measurement refused the path. They are clock_phase_first and clock_phase_second.
- **At ss the extracted qdiv is not released in the edge noise deck within 12 ns.** Behind the tank's 0.41 V swing vcobuf's clocks reach only 0.38 to 1.56 V (0.14 to 1.70 V with the previous qdiv), and the swing detector's minimum delay inverters do not follow them, so its counts fall by about 0.2 V and stop. The drawn qdiv puts 11.9 fF of wiring on each clock against 2.2 fF before. With the schematic qdiv the detector releases at 2.3 ns and the path divides from 3.5 ns, and with 10 fF more on each clock it releases at 3.7 ns. The edge run is now 8 ns with the clock path read from 6 ns. This is open, and the jitter row is not measured at ss until qdiv divides there.
- **The pair loops rang with a period near 40 ns even with the balance loop open.** The output stage drives qdiv's 0.1 pF on SKI and SKQ, and 10 kOhm does not isolate it below about 140 MHz, so with the large 8/1 um output gate the integrator's second pole sat near 4 ns. In the scratch deck the output moved about 5 ns after its input. The output stages are 4/0.5 um at the same current (the replica 4.3/0.5 um), and each pair's Miller capacitor (50 fF) has 60 kOhm in series. The pairs now settle within about 15 ns of release at tt, ss and ff in the quad deck.
- **Halving the pair capacitors alone made the pair loops ring harder** (overshoot from -1.8 to +0.9 deg), because the faster integral met the same second pole. A 20 kOhm zero with 25 fF was no better.
- **The balance plant has about 2.5 times the gain at ss that it has at tt.** With CORP held at mid-scale plus and minus 30 mV in the quad deck, the falling-edge balance moved by about 33 deg a volt at tt and 81 at ss (the 22.2 deg a volt above came from 0.2 V steps). Balance integrators fast enough for tt (80 to 120 fF) rang at ss with an overshoot of 40 to 70 %. The balance keeps 0.24 pF with a 30 kOhm zero. The feedforward from SKI and SKQ is 50 fF, about 0.2 of each step, because the 0.47 sized at tt over-corrected the balance at ss.
- **CORN on its own divider kicked the balance at release.** The held outputs push about 2 uA into half, which sat 60 mV above VDD/2 with the short output stages, so CORP started 60 mV from CORN (1.3 deg at tt, 4 deg at ss). The same load made half, and CORN with it, drift by 16 mV for about 20 ns after release. CORN stays on half, the replica is a little wider so that half is held within about 10 mV, and half has 50 fF so that it recovers within about 1.5 ns.
- **Short averages (4.7 kOhm, about 1 ns) helped the scratch deck but the quad deck's operating point failed at ff** (gmin and source stepping, then a transient operating point running for over 10 CPU minutes). The same happened with the larger half capacitor and the longer delay. The averages stay at 9.3 kOhm, with which the operating point converges at ff.
- **The balance still does not settle within 30 ns of release.** In quad decks run by hand to 50 ns (release near 9 ns at tt, 13 ns at ss, 5 ns at ff), the pairs are within 0.1 deg of their final values from about 25, 30 and 18 ns. The balance peaks at -0.84 deg (tt), -1.57 deg (ss) and -0.61 deg (ff) after release, and then leaves a slow wave of about 0.25 deg that has not settled within 0.1 deg by 46 ns at tt and ss. The scratch offset is unchanged, 0.48 / 0.37 / 0.50 deg sigma (balance / pair I / pair Q), mean +0.28 / +0.06 / +0.03 deg, worst +1.07 / +0.80 / +1.17 deg over 20 samples at tt. This is open.
- **With the issue22 qdiv the quad bench's 32 ns span ends before the lanes settle.** At tt the nodes toggle near 9 ns with pair I at +1.4 deg. The balance then runs from -1.6 deg (18 ns) to +1.1 deg (30 ns), and sokmeas finds 2 of the 8 settled periods it needs after 30.6 ns. In the same deck run by hand to 50 ns the balance is within 0.2 deg from 38 ns, but pair I rises again to +0.4 deg near 40 ns and has not settled at 50 ns. The previous sizes in that deck reach +1.24 deg of balance at 42 ns and are still moving at 46 ns. This is open.
- **At ss in the issue22 quad bench the nodes stop toggling near 25 ns while CKP runs on.** The falling-edge balance reads -18 to -44 deg between 14 and 24 ns and CORP swings from 0.80 to 0.94 V. The previous sizes in the same deck run to 32 ns by hand keep the nodes toggling until about 30 ns, with CORP falling to 0.75 V. Whether qdiv or the servo stops the nodes was not found. This is open.
- **Most of the balance wave at tt came from the pair loops, not from the balance loop.** Each trim moves one node, so it moves the balance by as much as its own pair, and with 50 fF the pair integrators overshot (pair I from -0.40 to +0.60 deg and pair Q from +0.50 to -0.29 deg about their final values) while CORP moved by only 10 mV. A faster balance integrator (0.16 pF) made this worse. The pair integrators are 75 fF, with which the pairs settle within about 12 ns of release at tt without overshoot in the quad deck run by hand.
- **The held outputs pushed current into half, and half drifted for about 6 ns after release with CORN on it.** With the 4.3 um replica, CORP, SKI and SKQ were held 20 to 35 mV above the running level of half at tt and ss, and the recovery of half put 0.5 to 1.5 deg into the balance after release. A replica of 4.7 um holds them within 5 mV of it at tt and ss. At 5.0 um they were held 10 to 25 mV low at ss and the balance rang from +1.8 to -0.5 deg. A divider with eight times the current held half but took the servo to 1.42 mW at tt, and a 2 um CORP hold switch kicked CORP by 9 mV at release at ss. Neither was kept.
- **No fixed feedforward from SKI and SKQ suits every corner.** The trims move the balance by about the same amount a volt at tt and at ss, while CORP moves it 2.5 times as much at ss. At 0.31 of each step, exact at tt, the balance at ss overshot by 0.67 deg and then undershot by 0.41 deg. The feedforward is 0.25 of each step.
- **The balance settles within 30 ns of release at every corner, but rings at ss and ff.** In the quad bench (60 ns, ss with the schematic qdiv), reading the nodes' falling edges at VDD/2 from the servo's release (12.8, 15.6 and 10.3 ns at tt, ss and ff in hand copies of the same decks), the figures are these:

| Corner | Balance within 0.1 deg | Pairs within 0.1 deg | Balance about its final value | Lanes settled (bench) |
|---|---|---|---|---|
| tt | 8 ns | 12 ns | -0.47 to +0.13 deg, one overshoot | 35.0 ns |
| ss | 29 ns | 14 ns | -0.36, +0.31, -0.16 deg | 45.4 ns |
| ff | 23 ns | 11 ns | -1.29, +0.22, -0.17 deg | 31.2 ns |

At ss and ff the balance follows pair I's correction, which the fixed feedforward does not cancel there, and then rings with a period near 20 ns. A 0.32 pF balance capacitor, with the feedforward scaled to it, raised the overshoot at tt and ss in hand copies. This is open.

## qdiv speed after the hold and the kicks

- **The extracted issue22 qdiv divided only to 3.9 GHz at ss because the held state is an equal state that the divider keeps.** Around the two latches the common mode passes two inversions, so master nets both low with slave nets both high (the hold) is stable, as is the reverse. The kicks broke it only while their window was open, which at ss lasts about 6 ns after release (in a 4.8 GHz copy of the clkpath deck released at 6.2 ns, kick_open fell near 12 ns), and while open they bent the edges so far that the count from 9 ns failed. With the window made short (l = 2 um) the latch fell back at 7.6 ns into master nets near 0.2 V and slave nets near 1.45 V and stayed there.
- **The keeper supply switches cost more speed than the kick and hold devices.** In copies of the extracted netlist at 4.8 GHz at ss with the kicks and hold devices removed and the latch nets' wiring scaled to 0.7 (about 7 fF), switched keepers failed in every period and keepers tied to the rails divided cleanly. With the full wiring (9.8 to 10.2 fF) and tied keepers, 4 to 6 periods of 10 failed.
- **Holding the phases instead, with the latches free, needs a strong NAND footer.** The first stages became NANDs of the latch net and hold_b, the kicks, hold devices and keeper switches were removed, and a stack on each latch that pulls one net down only while both nets are high breaks the equal state. With a stack of two 1.24 um nmos against the 1.98 um pmos, the extracted latches divided at 4.0 to 4.4 GHz at ss but first never fell and the nodes stayed high. A 3.72 um footer in a copy of that netlist divided at 4.0 GHz and failed at 4.4 GHz, and with the breakers at 0.42 um it failed at 4.4 GHz on I and IB only. The drawn cell now has a 2 um input and a 2 um footer.
- **The latch nets' wiring still sets the speed.** Without the hold and kick slots the drawn tracks are 18.9 um long and carry 9.0 fF each (from 9.8 to 10.2). In netlist copies at ss with 0.42 um breakers, wiring scaled to 0.8 divided at 4.4 GHz and failed at 4.8 GHz, and the case with no breaker, tied keepers, plain inverters and wiring at 0.7 divided at 4.8 GHz. 4.8 GHz at ss needs about 3 fF less on each latch net than the present floorplan gives, which means shorter latch tracks (the four tracks are drawn out to the longest span) or fewer met1 columns crossing them.
- **The NAND's stack moved the node duty.** In the extracted clkpath deck at 4.0 GHz at ss, a 2 um input over a 2 um footer gave nodes 38 % high and lanes 75 % high (lane quadrature error -31 deg), against 56 % and 35 % (-15 deg) for the previous qdiv. 1.8 um for both, checked in a copy of that netlist, gives 47 % at the nodes and 43 % at the lanes (-12.5 deg), and is drawn. It divides at 4.0 GHz and fails at 4.4 GHz there.

## qdiv latch tracks

- **The partner coupling of the latch nets came mostly from their taps, not from the parallel tracks.** With the outer net of each latch moved to the far track beyond its data pair (1.5 um from its partner there instead of 1.0 um), the partner coupling fell only from 1.78 to 1.71 fF. Each keeper's drain stood beside the gate contact of its own first stage, and the breaker's gate contacts stood beside taps of the other net. The keeper's drain is now on the far side of its rail, and the breaker's taps are ordered so that no tap of one net stands beside one of the other, which leaves 1.21 to 1.24 fF. The breaker's gates are nmos only, and their contacts now stop at their tracks instead of running on to the pmos row.
- **A wider track pitch gave nothing.** With 0.6 um between tracks and a channel 0.3 um taller, each latch net carried 8.63 to 8.86 fF against 8.53 to 8.83 fF, because every column across the channel grew with it. Moving the data gate contacts one slot out, away from the other latch's drains, left the coupling between master and slave nets at 1.25 fF and raised the ground part. Neither was kept, so the coupling between the two latches comes from the tracks and crossings where all four tracks run, not from neighbouring columns.
- **A latch track costs about 0.12 fF a micron where only two tracks run.** Drawing the two shorter tracks out to the longest span (2.76 um) added 0.34 fF to each. At that rate the 3 fF asked of each net cannot come from shorter tracks alone, because the whole stretch that a latch has to itself is about 9 um. The drawn tracks now give 8.74, 8.64, 8.66 and 8.69 fF of wiring (master_p, master_n, slave_p, slave_n), against 9.16, 8.97, 9.16 and 9.00 fF before, with the partner at 1.21 to 1.24 fF and each neighbour on the other latch at 1.0 to 1.3 fF. The nets that jog reach their breaker taps from the far track, so the other two are drawn out by 2.3 um more to even the four within 0.1 fF.
- **At the highest speeds the phase drivers fail before the latches.** In the extracted clkpath bench the drawn cell divides to 4.3 GHz at ss, 5.5 GHz at tt and 7.1 GHz at ff, against 4.2, 5.4 and 7.0 GHz with the previous tracks. From 9 ns at 4.4 GHz at ss, every latch net rises 10 times in 20 periods of CKP with a swing of 0.18 to 1.42 V, while I and IB rise only 7 times and Q and QB follow. At 5.6 GHz at tt and 7.2 GHz at ff the latches also divide cleanly, and one or two of the phases stop swinging above 0.9 V. The previous tracks fail the same way at 4.3 GHz at ss, where IB rises 7 times. This is open. The next steps are to place the clock switches beyond the data pairs, so that the data pairs meet at the centre and the stretch with four tracks shrinks to about half, and to look at the first stage's drive on the reduced latch swing.
- **The new floorplan moved the lanes' quadrature.** The worst lane quadrature error is 4.52 / 14.38 / 2.48 deg at tt / ss / ff, against 3.75 / -12.40 / 1.98 deg with the previous tracks, so the 3 deg row is still missed at tt and ss. This is open.
## Balance ringing on the merged clock path

- **With the phase hold merged, the balance rang at every corner, not only at ss and ff.** In the quad bench (60 ns, ss with the schematic qdiv), reading the nodes' falling edges from the servo's own release (11.3, 14.4 and 8.9 ns at tt, ss and ff, read from its run net in hand copies of the same decks), the balance swung about its final value by -0.85, +0.77, -0.10 deg at tt, +0.08, -1.13, +0.31 deg at ss and -0.69, +0.40, -0.16 deg at ff, and was within 0.1 deg after 21.7, 31.6 and 23.1 ns. The pairs start 0.7 to 1.9 deg off and pair I undershot by 0.3 deg at tt. Each trim moves the balance as far as its own pair, so the balance followed the difference of the two pair transients.
- **A balance tail that falls at ss, as the injector's gain rises, did not help.** The tail was the difference of a saturated lvt pmos and a copy of bias, 6.4 uA at tt with 0.51 of that at ss and 1.78 at ff in a DC deck (the tail from bias gives 0.78 and 1.33). At tt and ff the ringing did not change, and at ss the balance took 33.6 ns instead of 31.6 (29.6 instead of 16.6 without the feedforward). The balance loop's own gain at ss is not what limits it on this branch, and the tail stays on bias.
- **The feedforward from SKI and SKQ caused most of the ringing.** Its capacitors load the pair outputs, so that the pairs settled later and the balance followed them longer. Without them the balance is within 0.1 deg after 17.7, 16.6 and 16.1 ns at tt, ss and ff in hand copies. At 30 fF, ss dipped by -0.87 deg and tt rang as at 60 fF. The feedforward is removed.
- **Pair I still undershot at tt and pulled the balance over,** from -0.48 to +0.74 deg. Pair integrators of 0.1 pF (from 75 fF) give a single swing from -0.43 to +0.62 deg, and the pairs settle sooner.

The bench figures of these sizes (qservo 1.22 mW at tt, unchanged) are these:

| Corner | Balance within 0.1 deg | Pairs within 0.1 deg | Balance about its final value | Lanes settled (bench), before |
|---|---|---|---|---|
| tt | 17.7 ns | 7.7 / 10.7 ns | -0.43, +0.62 deg | 29.5 ns, 40.5 ns |
| ss | 9.6 ns | 6.6 / 12.6 ns | +0.13, -0.63, +0.09 deg | 47.1 ns, 45.9 ns |
| ff | 13.1 ns | 2.1 / 8.1 ns | +0.26, -0.11 deg | 25.2 ns, 30.7 ns |

- **The balance moves before the servo's release.** The held outputs follow the integrators through the 0.5 um hold switches. After the bench lets CORP go at 7 ns, CORP runs to 0.874 V against 0.84 V of half at ss (10 ns) and the balance to -0.93 deg (12 ns), and at tt CORP runs from 17 mV above half (8 ns) to 10 mV below it (11 ns) while half itself moves by 20 mV. The feedforward capacitors had slowed this. At ss the pairs then creep by about 0.08 deg between 30 and 55 ns, and the lanes settle at 47.1 ns. This is open, as is the single +0.62 deg swing at tt. The servo's offset under mismatch was not measured again with these sizes.
- **A 40 kOhm balance zero and 0.12 pF pair integrators were no better across corners** (hand copies). The zero brought tt to -0.27, +0.58 deg within 14.7 ns, but ss rang at +0.48, -0.80, +0.23, -0.12 deg for 21.6 ns. The larger pair capacitors left the balance at tt within 16.7 ns (-0.41, +0.56 deg), but pair Q took 19.7 ns. Neither was kept.
