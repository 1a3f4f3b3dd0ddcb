## What the waveforms show

Two blocks stop working at ss_cold (ss, 1.71 V, -40 C), and neither is mended here.

- **The PFD sets once and then never again.** In the gating run and in the pfd run of the model bench, UP and DN pulse on the first REF and FB edges and then stay low (gating/wave.txt, pfd/wave.txt). After the first reset, up_armed and dn_armed recharge only to 0.7 to 0.9 V during the low clock phase. The series pmos pair of pfd_half (MP1, MP2) that re-arms the latch loses to the long keeper nmos MN2 (0.42/1), which armed_n holds on, and armed stays below the trip of its sense inverter. The flip-flops then cannot capture, so the loop would get no correction at this crossing. In a scratch copy with MN2 four times longer, armed reaches VDD and UP and DN pulse on every edge. That copy only confirms the cause and is not the fix.
- **The oscillator starts slowly at the high codes, and the bank benches stop.** In the operating point of the vco deck at code 15, the tail of the vco sits in triode 17 mV above ground and carries 0.30 mA, against 1.12 mA at ss and 1.28 mA at tt from the same 45 to 50 uA reference. The gate drives of the pmos and nmos-lvt pairs take up nearly all of the 1.71 V when both thresholds are high. Code 4, which holds 4.0 GHz, reaches its full 1.2 V differential peak after about 5 ns and code 10 after about 10 ns. Codes 13 to 15 have not started by the end of their 14 ns tuning runs, and codes 0 to 7, which hold all of 3.90 to 4.10 GHz, reach at least 1.0 V. In the division run at code 15 and 0.4 V (divide_code15) the differential peak grows only from 50 to 90 mV in 38 ns, so vcobuf never switches CKPRE and the counters give no FB edge. The vco bench stops there, and the frequencies that it printed before are those of the growing oscillation. The divider bench stops for the same reason, since its tank_low run at code 15 measures a peak of 25 mV on each side and drives vcobuf with it. A scratch run of the same tuning deck over 150 ns shows that code 15 at 0.4 V does start, after about 75 ns, and settles at a 0.69 V peak and 3.484 GHz, so the bank still reaches below 3.90 GHz. Against the 32.77 us counting window of the bank search such a start is short, but it is longer than the 14 and 38 ns runs of the benches.

At ss_passives_low (ss, 1.71 V, 125 C, low resistors and capacitors) the divider bench misses the prescaler_division row. The low capacitors put the bank top at 4.567 GHz, so the fast run clocks vcobuf at 1.1 times that, 5.02 GHz. CKP and CKN are then 0.4 to 1.6 V sines with 57.5 % duty, and qdiv stops after 2 ns with I low and Q high (divider_fast/wave.txt). The prescaler and the counters still divide by 4 and 32 in the same run. Clocked by the sharper inverter edges of the clkpath bench, the extracted qdiv divides up to 5.0 GHz at this crossing, which misses the stretch row qdiv_speed_margin by 0.5 %. In lock qdiv runs at 4.0 GHz.

The quad bench misses quadrature_corners and duty_corners at two crossings:

- At ss_cold the lane outputs reach only 1.50 V of the 1.71 V supply and rise in 104 ps against a 70 ps fall, so their duty at VDD/2 is 40.5 % and the quadrature error -4.24 deg (quad/wave.txt). The qdiv phases already rise in 87 ps against a 65 ps fall and sit at 45.4 %, while CKP and CKN from vcobuf are at 49.8 and 49.4 %. The pull-ups of the phase drivers and the lane buffers are too weak for their loads at slow, cold and low supply. The clkpath bench shows the same at this crossing with clean clocks: lane duty 44.9 %, 1.58 V of swing and 109 ps edges. The clkpath rows judge only its quadrature, which stays at -1.79 deg there.
- At ss_passives_low the figures are those of the ss corner, 4.15 deg and 53.4 % (4.49 deg and 53.9 % at ss in the open items), with CKP from vcobuf at 52.5 % duty and 1.59 V of swing. Its cause is the one already listed for ss.

The gating bench has no row. With the pump stopped by EN or by HOLD, VCTRL moves by 0.9 mV or less at every crossing. In the running part VCTRL falls by 208 to 630 mV in 40 ns, far more than the 0.5 ns DN pulses would move it at 200 uA (about 10 mV). The same bench at tt gives -525 mV (build/crossings/reference/tt/gating), so this does not come from the crossings, and it was not traced here. At ss_cold VCTRL moves by +2.6 mV only, because the PFD gives no pulses.

Apart from ss_cold, every bench runs through at every crossing. As at tt, ss and ff, the duty reading of the monitor misses its own row at every crossing, and the model prints no jitter figure yet.
