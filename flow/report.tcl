# Slack, CLK loads and cell count of the routed sequencer

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set platform $::env(PLATFORM_DIR)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# The kit has one set of extraction rules, so both corners share the routed parasitics.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# worst slacks
# An unconstrained design reports an infinite slack, which must not pass.
set setup_worst {}
set hold_worst {}
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  foreach value [list $setup $hold] {
    if { abs($value) > 1e3 } {
      puts stderr "flow: no timed path at the $corner corner"
      exit 1
    }
  }
  puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
  puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
  if { $setup_worst == {} || $setup < $setup_worst } { set setup_worst $setup }
  if { $hold_worst == {} || $hold < $hold_worst } { set hold_worst $hold }
}
puts [format "setup_slack_ns = %.4f" $setup_worst]
puts [format "hold_slack_ns = %.4f" $hold_worst]

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    > $reports/sequencer_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    > $reports/sequencer_hold_$corner.rpt
}

# loads on the CLK port
set block [ord::get_db_block]
set clock_port [$block findBTerm clk]
if { $clock_port == "NULL" || [$clock_port getNet] == "NULL" } {
  puts stderr "flow: no net on the CLK port"
  exit 1
}
puts "clk_loads = [llength [[$clock_port getNet] getITerms]]"
foreach iterm [[$clock_port getNet] getITerms] {
  puts "  CLK load [[$iterm getInst] getName] ([[[$iterm getInst] getMaster] getName])"
}

# supply pins
# The grid's global connection skips cells marked dont_touch, which would
# leave the clock gate unpowered in the netlist while its rails still abut.
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { ($type == "POWER" || $type == "GROUND") && [$iterm getNet] == "NULL" } {
      puts stderr "flow: [$inst getName] has its [[$iterm getMTerm] getName] pin unconnected"
      exit 1
    }
  }
}

# cells by kind, fillers apart
set counts [dict create]
set fillers 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match sg13g2_fill_* $master] } {
    incr fillers
  } else {
    dict incr counts $master
  }
}
puts "cells = [expr [llength [$block getInsts]] - $fillers]"
puts "filler_cells = $fillers"
dict for {master count} $counts {
  puts "  $master $count"
}
