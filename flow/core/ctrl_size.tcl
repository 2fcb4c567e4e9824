# Buffering and gate sizing of CTRL at the slowest Liberty corner, with OpenROAD.
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_verilog build/core/estrel_ctrl_synth.v
link_design estrel_ctrl

source flow/core/ctrl_constraints.tcl

set_dont_use {*dlygate* *clkdlybuf* *probe* *lpflow* *sdf* *sedf* *dlclkp* *sdlclkp* *ebuf* *einv* *dlymetal* *dlx* *dlrt* *dlrb* *macro*}
set_wire_rc -resistance 0.0001 -capacitance 0.0001

# The synchronized reset fans out to every flop, so it needs buffering before any sizing.
repair_design -max_wire_length 0 -buffer_gain 4.0
repair_timing -setup -setup_margin 0.4 -sequence "sizeup,swap,buffer,clone"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
write_verilog build/core/estrel_ctrl.v
