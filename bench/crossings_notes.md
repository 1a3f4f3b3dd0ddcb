## What the waveforms show

The present run is of commit df52330, the code of the last whole CI run.

The first run of `make crossings` found the PFD stalling at ss_cold (ss, 1.71 V, -40 C): UP and DN pulsed on the first REF and FB edges and never again, because the 0.42/1 um keeper held each armed node at 0.7 to 0.9 V against the series pmos pair that re-arms it. The keeper is now 4 um long, and the pfd bench runs the PFD at both ends of the temperature and supply ranges at every corner in CI (row pfd_pulses). In the present run the PFD pulses on every edge at ss_cold (model/pfd/wave.txt), with a reset overlap of 454 ps and an UP to DN skew of -14 ps there, against 296 ps and -8 ps at ss. The model bench therefore runs through at every crossing.

**The oscillator starts slowly at the high codes at ss_cold, and the vco and divider benches stop there.** In the first run of make crossings, the operating point of the vco deck at code 15, the tail of the vco sits in triode 17 mV above ground and carries 0.30 mA, against 1.12 mA at ss and 1.28 mA at tt from the same 45 to 50 uA reference. The gate drives of the pmos and nmos-lvt pairs take up nearly all of the 1.71 V when both thresholds are high. Code 4, which holds 4.0 GHz, reaches its full 1.2 V differential peak after about 5 ns and code 10 after about 10 ns. Codes 13 to 15 have not started by the end of their 14 ns tuning runs, and codes 0 to 7, which hold all of 3.90 to 4.10 GHz, reach at least 1.0 V. In the division run at code 15 and 0.4 V (divide_code15) the differential peak grows only from 50 to 90 mV in 38 ns, so vcobuf never switches CKPRE and the counters give no FB edge. The vco bench stops there, and the frequencies that it printed before are those of the growing oscillation. The divider bench stops for the same reason, since its tank_low run at code 15 measures a peak of 25 mV on each side and drives vcobuf with it. A scratch run of the same tuning deck over 150 ns shows that code 15 at 0.4 V does start, after about 75 ns, and settles at a 0.69 V peak and 3.484 GHz, so the bank still reaches below 3.90 GHz. Against the 32.77 us counting window of the bank search such a start is short, but it is longer than the 14 and 38 ns runs of the benches.

At ss_passives_low (ss, 1.71 V, 125 C, low resistors and capacitors) the divider bench misses the prescaler_division row (30 periods). The low capacitors put the bank top at 4.556 GHz, so the fast run clocks vcobuf at 1.1 times that, 5.01 GHz. In the first run CKP and CKN were 0.4 to 1.6 V sines with 57.5 % duty there, and qdiv stopped after 2 ns with I low and Q high (divider_fast/wave.txt), while the prescaler and the counters still divided by 4 and 32. Clocked by the sharper inverter edges of the clkpath bench, the extracted qdiv divides up to 5.0 GHz at this crossing, which misses the stretch row qdiv_speed_margin by 0.2 %. In lock qdiv runs at 4.0 GHz.

The jitter estimate misses its 2.0 ps at ff_hot (2.32 ps) and at ss_passives_low (2.26 ps), while it reads 1.11 ps at ss_cold and 1.38 ps at ff_passives_high. The row is held at the ss corner, where it reads 0.96 ps. At both misses the oscillator's share dominates (2.29 and 2.23 ps), with L(1 MHz) of -88.0 and -88.9 dBc/Hz against -97.6 at ss. That share is an upper estimate, because the fit of the oscillator's noise near DC is applied at every offset and the tail filter's roll-off above 500 kHz is not credited.

The quad bench misses quadrature_corners and duty_corners at two crossings:

- At ss_cold the lane duty is 40.8 % and the quadrature error -4.15 deg. In the first run the lane outputs reached only 1.50 V of the 1.71 V supply and rose in 104 ps against a 70 ps fall (quad/wave.txt), and the qdiv phases already rose in 87 ps against a 65 ps fall and sat at 45.4 %, while CKP and CKN from vcobuf were at 49.8 and 49.4 %. The pull-ups of the phase drivers and the lane buffers are too weak for their loads at slow, cold and low supply. The clkpath bench shows the same with clean clocks, and judges only its quadrature, which stays at -1.79 deg there.
- At ss_passives_low the figures are near those of the ss corner, 4.15 deg and 53.5 % (4.51 deg and 53.9 % at ss), and have the cause already listed for ss.

The gating bench has no row. With the pump stopped by EN or by HOLD, VCTRL moves by 0.9 mV or less at every crossing. In the running part VCTRL falls by 208 to 631 mV in 40 ns, far more than the DN pulses would move it at 200 uA (about 10 mV). The same bench at tt gives about -525 mV, so this does not come from the crossings, and it is not traced yet.

As at tt, ss and ff, the duty reading of the monitor misses its own row at every crossing.
