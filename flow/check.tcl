set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow
set results $work/results/sky130hd/dwa_core/base
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set spef $results/6_final.spef

foreach file [list $results/6_final.odb $spef] {
  if { ![file exists $file] } {
    error "missing $file"
  }
}

# VIEWS
define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow extracts one nominal RC corner, which serves both
read_spef -corner slow $spef
read_spef -corner fast $spef

# SLACK
set report [open $work/check.rpt w]
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
      error "no constrained $check path at $corner"
    }
    puts $report [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    report_checks -path_delay [string range $min_max 1 end] -corner $corner -format full_clock_expanded
  }
}

# SELECT PATH
# Delay from the therm ports through the rotation to the sel ports at slow, the longest of the
# worst paths to each sel port, without the input delay
set ends [find_timing_paths -from [get_ports {therm[*]}] -to [get_ports {sel1[*] sel2[*]}] \
  -path_delay max -corner slow -group_path_count 100 -endpoint_path_count 1]
if { [llength $ends] != 14 } {
  error "[llength $ends] of the 14 sel ports have a constrained path from therm at slow"
}
set longest ""
foreach end $ends {
  set points [get_property $end points]
  set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
  if { $longest eq "" || $delay > $longest } {
    set longest $delay
  }
}
puts $report [format "select_path_slow_ns = %.4f" $longest]
report_checks -from [get_ports {therm[*]}] -to [get_ports {sel1[*] sel2[*]}] -path_delay max -corner slow \
  -format full_clock_expanded

# ROUTING
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] ni {SIGNAL CLOCK} } {
    continue
  }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terms > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts $report "unrouted_nets = $unrouted"
puts $report "antenna_nets = [check_antennas -report_file $work/antennas.rpt]"

# SIZE
# Fill and tap cells are left out
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match ENDCAP* [$master getType]] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts $report "cells = $cells"
puts $report [format "cell_area_um2 = %.1f" $area]
close $report
