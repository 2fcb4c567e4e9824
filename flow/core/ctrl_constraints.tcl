# CLOCK
# clk_half at 100 MHz, for a 200 MHz reference. bypass and lock take valid on the falling edge
# too, so paths from rising-edge flops into them have half a cycle.
create_clock -name clk_half -period 10.0 [get_ports clk_half]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS AND OUTPUTS
# The host drives the register port on the falling edge. The core's status changes away from
# every ck rising edge, which the core's own timing must show, so it is taken here as arriving
# with the clock.
set host [get_ports {reg_en reg_we reg_addr* reg_wdata*}]
set status [get_ports {valid_* overflow_* short_* slip_* calfail_* held_*}]
set_input_delay 5.0 -clock clk_half $host
set_input_delay 0 -clock clk_half $status
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay 0 -clock clk_half [all_outputs]
set_false_path -from [get_ports rst_n]
