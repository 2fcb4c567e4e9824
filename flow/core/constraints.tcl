# CLOCKS
# One window a 200 MHz reference cycle. The strobe follows the close and leads posclk by at least
# STROBE_LEAD_NS, so the bank takes the shadow written at the previous posclk. The least lead is
# the hold case, and setup has nearly a whole cycle.
set strobe_edge [expr {5.0 - $::env(STROBE_LEAD_NS)}]
create_clock -name posclk -period 5.0 [get_ports posclk]
create_clock -name strobe -period 5.0 -waveform [list $strobe_edge [expr {$strobe_edge + 1.0}]] [get_ports strobe]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
# The ring's captures are valid at posclk and its counters clear two buffers after it.
set ring_inputs [get_ports {taps* parity count* overflow fired tdc_q* sar_f* acquire load clear preset*}]
set_input_delay -max 0 -clock posclk $ring_inputs
set_input_delay -min 0.1 -clock posclk $ring_inputs

# REPL2 retimes its decisions after posclk: the last came 2.2 ns after it at tt in the loop run,
# and 3.5 ns covers the slow corner. They are taken at the next posclk.
set_input_delay -max 3.5 -clock posclk [get_ports sar_f*]
set_input_transition 0.1 [all_inputs]

# OUTPUTS
# d_repl must reach REPL2's selector before the live pick of the next window does.
set_load 0.01 [all_outputs]
set_output_delay [expr {5.0 - $::env(D_REPL_NS)}] -clock posclk [get_ports d_repl*]
set_output_delay 0 -clock posclk [get_ports {live_period* live_tap* short slip calfail overflow_flag busy}]
set_output_delay 0 -clock strobe [get_ports {held_period* held_tap* d_main* f_main* held_position* valid}]

# The asynchronous reset is not timed as data. The overflow toggle flop is clocked by the ring's
# overflow level, which has no clock here, so its paths stay untimed.
set_false_path -from [get_ports rst_n]
