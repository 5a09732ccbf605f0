source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set block [ord::get_db_block]
set lines {}

# routing
if { ![design_is_routed] } {
  error "the final design has unrouted nets"
}
set markers [$block findMarkerCategory DRC]
if { $markers == "NULL" } {
  error "the final design holds no result of the detailed router"
}
lappend lines "route_violations = [$markers getMarkerCount]"

# slack
foreach {check min_max} {setup max hold min} {
  set worst ""
  foreach corner {slow fast} {
    set slack [sta::worst_slack -$min_max -corner $corner]
    if { abs($slack) > 1e6 } {
      error "no constrained $check path at the $corner corner"
    }
    if { $worst == "" || $slack < $worst } {
      set worst $slack
      set worst_corner $corner
    }
  }
  lappend lines [format "%s_slack_ns = %.4f" $check $worst]
  lappend lines "# worst $check slack at the $worst_corner corner"
}

# electrical
# the fanout count crashes OpenSTA unless report_check_types has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators
lappend lines "slew_violations = [sta::max_slew_violation_count]"
lappend lines "capacitance_violations = [sta::max_capacitance_violation_count]"
lappend lines "fanout_violations = [sta::max_fanout_violation_count]"

# power
# inputs toggle at 0.1 of the 20 MHz clock with a duty of 0.5, and the
# activity propagates through the logic from there
set_power_activity -input -activity 0.1 -duty 0.5
set power [lindex [sta::design_power [sta::find_scene typ]] 3]
lappend lines [format "power_mw = %.5f" [expr { $power * 1e3 }]]

# size
set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
lappend lines "cells = $cells"
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
lappend lines [format "core_area_um2 = %.1f" \
  [expr { double([$core dx]) * [$core dy] / $micron / $micron }]]

set stream [open $::env(FIGURES).part w]
puts $stream [join $lines \n]
close $stream
file rename -force $::env(FIGURES).part $::env(FIGURES)
