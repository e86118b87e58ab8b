current_design vielock_ctrl

set clk_period 12.8
set bus_share 0.3

# CLOCKS
create_clock -name clk_ref8 -period $clk_period [get_ports clk_ref8]

# The prescaler's top stage clocks the edge counter. At the top band of the
# fast corner (16.6 GHz) it runs at 11.6 ns, so 10 ns leaves some margin.
create_clock -name clk_fb8 -period 10.0 [get_ports {fbcount[2]}]

set_clock_transition 0.15 [all_clocks]

# The clock gates are the kit's integrated cell, whose Liberty carries the
# enable's setup and hold against CLK, so they need no clock gating check here.

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# FEEDBACK COUNT
# The Gray count is sampled while it moves, so its bits must reach the first
# synchroniser stage within one feedback period of each other.
set_max_delay 10.0 -from [get_clocks clk_fb8] -to [get_clocks clk_ref8]
set_false_path -hold -from [get_clocks clk_fb8] -to [get_clocks clk_ref8]

# The only path into clk_fb8 is the counter's reset, released while div_en
# holds the prescaler stopped.
set_false_path -from [get_clocks clk_ref8] -to [get_clocks clk_fb8]

# fbcount[1:0] go only to the counter's synchroniser, read once the prescaler has stopped.
set_false_path -from [get_ports {fbcount[0] fbcount[1]}]

# ASYNCHRONOUS INPUTS
# Each enters a two-flop synchroniser. rst_n asserts at once and is released
# through its own pair of flops.
set_false_path -from [get_ports {rst_n standby peak_hi phase_bad}]

# REGISTER BUS
# The bus runs on clk_cfg, which is clk_ref8 at the top level.
set bus_inputs [get_ports {cfg_addr[*] cfg_wdata[*] cfg_write}]
set bus_outputs [get_ports {cfg_rdata[*] locked}]
set_input_delay -max [expr {$bus_share * $clk_period}] -clock clk_ref8 $bus_inputs
set_input_delay -min 0.0 -clock clk_ref8 $bus_inputs
set_output_delay -max [expr {$bus_share * $clk_period}] -clock clk_ref8 $bus_outputs
set_output_delay -min 0.0 -clock clk_ref8 $bus_outputs

# ANALOG OUTPUTS
# Codes and enables go to bias switches and divider gates, which settle for
# microseconds before anything acts on them, so they carry no timing. lock_clr
# is clk_ref8 gated by a flop, and the lock detector uses it by half periods.
set_false_path -to [get_ports {band[*] ilfd_bank[*] ilfd_tail[*] icp[*] vco_en ilfd_en buf_en div_en count_en cp_en vctrl_preset lock_clr}]
