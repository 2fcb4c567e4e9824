# Timing of CTRL mapped to kit cells, at one Liberty corner.
# Usage: LIBERTY=file.lib sta -exit flow/core/ctrl_sta.tcl
read_liberty $::env(LIBERTY)
read_verilog build/core/estrel_ctrl.v
link_design estrel_ctrl

source flow/core/ctrl_constraints.tcl

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

proc arrival {ports kind} {
  set path [lindex [find_timing_paths -from [get_clocks clk_half] -to [get_ports $ports] -path_delay $kind] 0]
  if {$path eq ""} { return "none" }
  set last [lindex [get_property $path points] end]
  return [format "%.3f" [get_property $last arrival]]
}

# Clock to output for the loop's d_cosim delay. bypass and lock_flag can also move on the falling
# edge, and their time is given from that edge.
puts "ctrl_max_ns = [arrival {run acquire load repl_en clear preset preset_h* preset_l*} max]"
puts "ctrl_min_ns = [arrival {run acquire load repl_en clear preset preset_h* preset_l*} min]"
set fall_max [arrival {bypass lock_flag} max]
set fall_min [arrival {bypass lock_flag} min]
puts "bypass_max_ns = [expr {$fall_max eq "none" ? "none" : [format %.3f [expr {$fall_max > 5.0 ? $fall_max - 5.0 : $fall_max}]]}]"
puts "bypass_min_ns = [expr {$fall_min eq "none" ? "none" : [format %.3f [expr {$fall_min > 5.0 ? $fall_min - 5.0 : $fall_min}]]}]"

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
