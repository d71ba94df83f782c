# ----------------------------------------------------------------------------
# lrc_cal.sdc : clock, ports and derates of lrc_cal
# ----------------------------------------------------------------------------

# Bench clock
create_clock -name clk -period 50.0 [get_ports clk]

# The flow reads this file again once the tree is built, and a new clock is
# ideal until it is set propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# Ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# rst_n, en, cal_en and cmp are synchronised inside and code_ovr and code_in
# are static, yet every input is timed as if launched on clk. A fifth of the
# period is left to the logic outside, and the minimum of 0 lets a register on
# the same tree drive a port, so hold is repaired inside the block.
set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min  0.0 $inputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs

# The Liberty sets no fanout limit, so the fanout checks need one here.
set_max_fanout 10 [current_design]
