# Readout slice constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name cfg_clk -period 20.0 [get_ports cfg_clk]

# The discriminator's output clocks the toggle flop. Hits come at least two clk periods apart.
create_clock -name hit -period 20.0 [get_ports hit]

# The three clocks are unrelated. The toggle reaches clk only through the two-flop synchroniser, and
# no path joins cfg_clk to the others, so no crossing is timed.
set_clock_groups -name unrelated -asynchronous -group {clk} -group {cfg_clk} -group {hit}

# Jitter
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets from the registers' mean clock arrival
set on_clk [at_mean_arrival clk]
set on_cfg_clk [at_mean_arrival cfg_clk]

# Controls shared by the 64 slices, with half the period for their spread along the row
set_input_delay {*}$on_clk -max 5.0 [get_ports {expose latch shift}]
set_input_delay {*}$on_clk -min 0.0 [get_ports {expose latch shift}]
set_input_delay {*}$on_cfg_clk -max 10.0 [get_ports update]
set_input_delay {*}$on_cfg_clk -min 0.0 [get_ports update]

# The block's controller releases the reset on clk. Its paths to the cfg_clk and hit flops fall
# under the clock groups, so cfg_clk must be stopped while the reset is released.
set_input_delay {*}$on_clk -max 5.0 [get_ports rst_n]
set_input_delay {*}$on_clk -min 0.0 [get_ports rst_n]

# Count chain. The output and input budgets add up to more than a period, so sdo of one slice
# meets sdi of the next, and the hold margin is kept at the receiving slice, so sdo stays straight
# from its flop.
set_output_delay {*}$on_clk -max 6.0 [get_ports sdo]
set_output_delay {*}$on_clk -min 0.0 [get_ports sdo]
set_input_delay {*}$on_clk -max 6.0 [get_ports sdi]
set_input_delay {*}$on_clk -min 0.0 [get_ports sdi]

# Configuration chain, alike on cfg_clk
set_output_delay {*}$on_cfg_clk -max 12.0 [get_ports cfg_out]
set_output_delay {*}$on_cfg_clk -min 0.0 [get_ports cfg_out]
set_input_delay {*}$on_cfg_clk -max 12.0 [get_ports cfg_in]
set_input_delay {*}$on_cfg_clk -min 0.0 [get_ports cfg_in]

# The channel reads trim and calen as levels, which need only settle within half a cfg_clk period of update
set_output_delay {*}$on_cfg_clk -max 10.0 [get_ports {trim[*] calen}]
set_output_delay {*}$on_cfg_clk -min 0.0 [get_ports {trim[*] calen}]
