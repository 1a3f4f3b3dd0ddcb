# CLOCKS
create_clock -name CLK62 -period 16.0 [get_ports clk62]

# FB8 is the oscillator divided by 256, 15.6 MHz in lock. The 40 ns period covers the bank's
# top at every corner with margin, so that the small FB8 domain is timed at its fastest.
create_clock -name FB8 -period 40.0 [get_ports fb8]

# FB8 runs from the oscillator and has no phase relation with CLK62, so every path between the
# two clocks is cut. Data crosses in two-stage synchronisers (fb8 into CLK62, the toggle and the
# stop flag into FB8, the alarm back into CLK62), and the FB8 reset in its own reset synchroniser.
# The alarm also reaches the flag outputs, the sticky flag registers and the reset of the window
# and lock detector directly, because it must act while CLK62 is stopped.
set_clock_groups -asynchronous -group CLK62 -group FB8

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# PORTS
# The register bus comes from CLK62 flops of the host next to the PLL, and read data goes back
# to them. Each side takes 30 % of the period. Inputs change no earlier than the host's
# clock-to-output of 0.5 ns, and the host's flops need no hold time. The static controls are
# timed the same way, as if the host took them.
set bus_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock CLK62 -max 4.8 $bus_inputs
set_input_delay -clock CLK62 -min 0.5 $bus_inputs
set_output_delay -clock CLK62 -max 4.8 [all_outputs]
set_output_delay -clock CLK62 -min 0.0 [all_outputs]

# The reset pin is asserted asynchronously and its release is taken by the reset synchroniser.
set_input_delay -clock CLK62 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
