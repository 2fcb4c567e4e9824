# Gate sizing of the synthesized half_logic at the slowest Liberty corner, with OpenROAD.
# Usage: STROBE_LEAD_NS=0.2 D_REPL_NS=1.83 openroad -exit -no_init flow/core/size.tcl
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_verilog build/core/half_logic_synth.v
link_design half_logic

source flow/core/constraints.tcl

# The same cells stay out as in synthesis. The block is unplaced, so wires are nearly free here and
# the 10 fF output loads stand for them.
set_dont_use {*dlygate* *clkdlybuf* *probe* *lpflow* *sdf* *sedf* *dlclkp* *sdlclkp* *ebuf* *einv* *dlymetal* *dlx* *dlrt* *dlrb* *macro*}
set_wire_rc -resistance 0.0001 -capacitance 0.0001

repair_design
repair_timing -setup -setup_margin 0.4 -sequence "sizeup,swap,buffer,clone"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
write_verilog build/core/half_logic.v
