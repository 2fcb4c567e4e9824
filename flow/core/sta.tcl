# Sign-off style timing of the synthesized half_logic at one Liberty corner.
# Usage: LIBERTY=file.lib STROBE_LEAD_NS=0.2 D_REPL_NS=1.83 sta -exit flow/core/sta.tcl
read_liberty $::env(LIBERTY)
read_verilog build/core/half_logic.v
link_design half_logic

source flow/core/constraints.tcl

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Clock to output for the loop's d_cosim delay: latest and earliest arrival at each group.
proc arrival {clock ports kind} {
  global strobe_edge
  set path [lindex [find_timing_paths -from [get_clocks $clock] -to [get_ports $ports] -path_delay $kind] 0]
  if {$path eq ""} { return "none" }
  set last [lindex [get_property $path points] end]
  return [format "%.3f" [get_property $last arrival]]
}

# Bank times are given from the strobe edge.
foreach {name clock ports} {
  live_target posclk {live_period* live_tap*}
  d_repl posclk {d_repl*}
  flags posclk {short slip calfail overflow_flag busy}
  bank strobe {held_period* held_tap* d_main* f_main* held_position* valid}
} {
  set offset [expr {$clock eq "strobe" ? $strobe_edge : 0.0}]
  foreach kind {max min} {
    set time [arrival $clock $ports $kind]
    if {$time ne "none"} { set time [format "%.3f" [expr {$time - $offset}]] }
    puts "${name}_${kind}_ns = $time"
  }
}

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
