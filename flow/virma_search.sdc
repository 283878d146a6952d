# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The neighbour is the analog macro a few tens of microns away: cmp comes from
# its kit inverter (inv_2) and the code bits go to its kit buffers (buf_2)
# through about 50 um of wire, so a fifth of the period covers each side and
# 10 fF covers a buffer input with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp pd}]
set_input_delay -clock clk -max 4 [get_ports {cmp pd}]
set_input_delay -clock clk -min 0.5 [get_ports {cmp pd}]
set_output_delay -clock clk -max 4 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# POWER-DOWN
# pd is asynchronous and its release is taken up by the two-flop synchroniser,
# so its paths keep a bound of half a period with no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
