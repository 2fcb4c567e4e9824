# Sign-off style timing of the synthesized half_logic at one Liberty corner.
# Usage: LIBERTY=file.lib STROBE_NS=0.84 D_REPL_NS=1.9 sta -exit flow/core/sta.tcl
read_liberty $::env(LIBERTY)
read_verilog build/core/half_logic.v
link_design half_logic

# CLOCKS
# One window a 200 MHz reference cycle. The strobe follows posclk by the half_clocks delay of the
# corner, so a shadow register written at posclk must reach the bank before it.
create_clock -name posclk -period 5.0 [get_ports posclk]
create_clock -name strobe -period 5.0 -waveform [list $::env(STROBE_NS) [expr {$::env(STROBE_NS) + 2.5}]] [get_ports strobe]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
# The ring's captures are valid at posclk and its counters clear two buffers after it.
set ring_inputs [get_ports {taps* parity count* overflow fired tdc_q* sar_f* acquire load clear preset*}]
set_input_delay -max 0 -clock posclk $ring_inputs
set_input_delay -min 0.1 -clock posclk $ring_inputs
set_input_transition 0.1 [all_inputs]

# OUTPUTS
# d_repl must reach REPL2's selector before the live pick of the next window does.
set_load 0.01 [all_outputs]
set_output_delay [expr {5.0 - $::env(D_REPL_NS)}] -clock posclk [get_ports d_repl*]
set_output_delay 0 -clock posclk [get_ports {live_period* live_tap* short slip calfail overflow_flag busy}]
set_output_delay 0 -clock strobe [get_ports {held_period* held_tap* d_main* f_main* held_position* valid}]

# The ring's async reset and the overflow toggle flop are not timed as data.
set_false_path -from [get_ports rst_n]

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Clock to output for the loop's d_cosim delay: latest and earliest arrival at each group.
proc arrival {clock ports kind} {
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
  set offset [expr {$clock eq "strobe" ? $::env(STROBE_NS) : 0.0}]
  foreach kind {max min} {
    set time [arrival $clock $ports $kind]
    if {$time ne "none"} { set time [format "%.3f" [expr {$time - $offset}]] }
    puts "${name}_${kind}_ns = $time"
  }
}

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
