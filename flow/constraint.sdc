# CLOCK
create_clock -name clk -period 800 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# strobe is the low phase of clk gated by pre and clocks the comparator latch, so it is a
# forwarded clock rather than data. The gating check on pre is inferred at its gate.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The latch fires at the falling edge of a pre cycle and holds until the next strobe, so decision
# never moves before a falling edge and settles within some tens of ns of it (100 ns with margin).
set_input_delay -clock clk -clock_fall -max 100 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# The reset is asserted at any time and released away from a rising edge, here within 100 ns
# after a falling one.
set_input_delay -clock clk -clock_fall -max 100 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst_n]

# REQUESTS
# The non-overlap stage is not clocked. Its RC delays and gaps need the requests settled within
# 100 ns of the rising edge.
set requests [get_ports {smp bjn bot rst az zero clr shr str crs avc cma cmb pre valid code[*]}]
set_output_delay -clock clk -max 100 $requests
set_output_delay -clock clk -min 0 $requests
