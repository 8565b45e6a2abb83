current_design pll_ctrl

# CLOCKS
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name fb_clk -period 8.0 [get_ports fb_clk]    ;# 2.95 GHz over 24, the fastest corner's top
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The feedback clock has no fixed phase to the reference. OpenSTA drops every path between asynchronous
# groups, max delays included, unless -allow_paths is given. With it, a crossing left without its own bound
# below would be timed as if synchronous and show up.
set_clock_groups -asynchronous -allow_paths -name pll_domains -group clk_ref -group fb_clk

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.3 [get_ports {bank[*]}]    ;# bit 4 drives sixteen 9 um series switches across the tank

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
if {![info exists ::env(SIGNOFF_SDC_TCL)] || ![file exists $::env(SIGNOFF_SDC_TCL)]} {
    error "SIGNOFF_SDC_TCL must name the clock arrival helper that 'signoff help timing' prints"
}
source $::env(SIGNOFF_SDC_TCL)
set outside [at_mean_arrival clk_ref]

set inputs [get_ports {rst_n cmp_lo cmp_hi reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# CROSSINGS
# Each bound replaces the synchronous check of a crossing, so the hold check goes with it.

# Enable, heartbeat and acknowledge into the feedback domain's first stages. Half the fastest feedback
# period keeps the handshakes' latency known.
set to_feedback [get_pins {counter.enable_sync.meta*/D watchdog.beat_sync.meta*/D watchdog.ack_sync.meta*/D}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_ref] -to $to_feedback
set_false_path -hold -from [get_clocks clk_ref] -to $to_feedback

# Returned enable and the watchdog's flag into the reference domain's first stages
set to_reference [get_pins {counter.return_sync.meta*/D watchdog.expired_sync.meta*/D}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb_clk] -to $to_reference
set_false_path -hold -from [get_clocks fb_clk] -to $to_reference

# The count is qualified data. It stops changing on the feedback edge that drops the enable and is loaded at
# least two reference cycles later, after the enable has come back, so one reference period bounds it.
set count_bus [get_pins {counter.count[*/D}]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks fb_clk] -to $count_bus
set_false_path -hold -from [get_clocks fb_clk] -to $count_bus

# The watchdog's flag clears the locked port straight from the feedback domain, because a stopped reference
# can no longer clock it. A bound to a port counts the port's output delay, so 8 ns leaves 4 ns inside.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_ports locked]
set_false_path -hold -from [get_clocks fb_clk] -to [get_ports locked]

# The reset is released into the feedback domain through its own two-stage synchroniser. The bound counts
# the port's input delay, as above.
set feedback_reset [get_pins {fb_reset.meta*/RESET_B fb_reset.rst_sync_n*/RESET_B}]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n] -to $feedback_reset
set_false_path -hold -from [get_ports rst_n] -to $feedback_reset
