current_design kohstrip_trim

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports to the channel
# The comparator's hit latch and the channel's level pins settle within a fifth
# of the period after the edge that moves them, and the switches, the Cf bank and
# hit_clr must settle a fifth of the period before the next edge. The minimum of
# zero covers a pin that the channel moves right at the edge.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

set_max_fanout 16 [current_design]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
