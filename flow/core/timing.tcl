# Static timing of the synthesized half_logic at one Liberty corner.
# Usage: LIBERTY=file.lib sta -exit flow/core/timing.tcl
read_liberty $::env(LIBERTY)
read_verilog build/core/half_logic.v
link_design half_logic

# One window a 200 MHz reference cycle, the safe strobe 0.6 ns after posclk.
create_clock -name posclk -period 5.0 [get_ports posclk]
create_clock -name strobe -period 5.0 -waveform {0.6 3.1} [get_ports strobe]
set_input_delay 0 -clock posclk [get_ports {taps* parity count* overflow fired tdc_q* sar_f* acquire load clear}]
set_output_delay 0 -clock posclk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.1 [all_inputs]

proc worst {from to} {
  set path [lindex [find_timing_paths -from $from -to $to -path_delay max] 0]
  if {$path eq ""} { return "none" }
  set last [lindex [get_property $path points] end]
  return [format "%.3f" [get_property $last arrival]]
}

puts "decision_ns = [worst [get_clocks posclk] [all_registers -clock posclk -data_pins]]"
puts "fast_live_ns = [worst [get_clocks posclk] [get_ports {live_period* live_tap*}]]"
puts "fast_d_repl_ns = [worst [get_clocks posclk] [get_ports d_repl*]]"
puts "shadow_to_bank_ns = [worst [get_clocks posclk] [all_registers -clock strobe -data_pins]]"
puts "bank_out_ns = [worst [get_clocks strobe] [get_ports {held_period* held_tap* d_main* f_main* valid}]]"
puts "flag_out_ns = [worst [get_clocks posclk] [get_ports {short slip calfail}]]"
report_checks -path_delay max -from [get_clocks posclk] -to [get_ports {live_period* live_tap*}]
report_checks -path_delay max -from [get_clocks posclk] -to [all_registers -clock posclk -data_pins]
