current_design dulcet_ctrl

# CLOCK
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# Each output runs across the analog core to the gates of its switches.
set_load 0.02 [all_outputs]

# GAIN
# GAIN comes from registers outside the macro on the same clock, so it arrives after their clock-to-output
# delay and within 30 percent of the period.
set gain_ports [get_ports {GAIN[*]}]
set_input_delay -clock clk -max 6.0 $gain_ports
set_input_delay -clock clk -min 0.5 $gain_ports

# PD
# PD is asynchronous and its release is synchronised inside, so only its spread is bounded. Its release reaches
# every register within half a period, while the gated registers get their first edge two clocks after the
# synchroniser sees it.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]
# PD also holds the clock input high through the clock-stop gate. Neither its release (the clock stays high
# until CLK falls) nor its rise (a rising edge while every register is in reset) needs a time, so that path
# into the clock tree is not timed.
set_false_path -from [get_ports PD] -through [get_pins clock_stop.stop_cell/B]

# OUTPUTS
# The analog core samples nothing, so an output only has to settle within half a period.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
