read_db $::env(VIELOCK_ODB)
read_liberty $::env(VIELOCK_LIB)
set ::clock_tree_built 1
read_sdc $::env(VIELOCK_SDC)

# PARASITICS
# Extracted here with the flow's own rules, written and read back, since
# extract_parasitics alone leaves the timer with pin capacitance. The clock
# tree's buffers carry fbcount[2] in their names, whose escaped brackets
# read_spef cannot match, so they are renamed first.
set block [ord::get_db_block]
foreach object [concat [$block getNets] [$block getInsts]] {
  set name [$object getName]
  if {[regexp {^clk(buf|net)_.*\[} $name]} {
    $object rename [string map {[ _ ] _} $name]
  }
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(VIELOCK_RCX)
write_spef $::env(VIELOCK_SPEF)
read_spef $::env(VIELOCK_SPEF)
report_parasitic_annotation -report_unannotated

# CELL COUNT
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    continue
  }
  incr cells
}
puts "vielock cells $cells"

if {$::env(VIELOCK_MODE) eq "timing"} {
  # DERATE
  set_timing_derate -late -cell_delay 1.05
  set_timing_derate -late -net_delay 1.05
  set_timing_derate -early -cell_delay 0.95
  set_timing_derate -early -net_delay 0.95

  report_checks -path_delay max -format full_clock_expanded -digits 4
  report_checks -path_delay min -format full_clock_expanded -digits 4
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
} elseif {$::env(VIELOCK_MODE) eq "power"} {
  # The counter's clock is taken at its locked rate, equal to clk_ref8.
  create_clock -name clk_fb8 -period 12.8 [get_ports {fbcount[2]}]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0.1
  report_power -digits 6
} else {
  # In standby clk_ref8 still runs, clk_fb8 is stopped and the inputs rest.
  # A clock's activity overrides its port's, so clk_fb8 is removed.
  delete_clock [get_clocks clk_fb8]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0

  # CLOCK GATES
  # Vectorless activity cannot tell that the sequencer sits in standby, so the
  # enables are set low, as the logic bench checks once standby has settled.
  # It also gives a register's output the activity of its D input whether the
  # clock runs or not, so the flops behind a closed gate are set still.
  set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
  if {[llength $gates] != 4} {
    error "[llength $gates] clock gates in the layout, 4 in the RTL"
  }
  set registers [all_registers -cells]
  set held 0
  foreach gate $gates {
    set_power_activity -pins [get_pins -of_objects $gate -filter "direction == input && name == GATE"] \
      -activity 0 -duty 0
    set gated_clock [get_pins -of_objects $gate -filter "direction == output"]
    foreach cell [get_fanout -from $gated_clock -flat -only_cells] {
      if {[lsearch -exact $registers $cell] >= 0} {
        set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] -activity 0 -duty 0.5
        incr held
      }
    }
  }
  puts "vielock gated flops $held"
  report_power -digits 6
}
