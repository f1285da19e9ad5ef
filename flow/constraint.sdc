# cenrad_ctrl at the 500 kHz code clock, with a 5 % derate
current_design cenrad_ctrl

set period 2000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Inputs move 100 ns after a rising edge and arrive through on-chip buffers. The
# registers launch d on the falling edge, and the drivers' latches close on the next
# rising edge.
set_input_delay -clock clk 100.0 [all_inputs -no_clocks]
set_input_transition 0.5 [all_inputs]
set_output_delay -clock clk 100.0 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
