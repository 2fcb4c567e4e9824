yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/core
set top $::env(SYNTH_TOP)

# Clock gating, scan, tristate, delay and power-switch cells stay out of the netlist.
set avoid {}
foreach pattern {*dlclkp* *sdlclkp* *sdf* *sedf* *lpflow* *probe* *ebuf* *einv* *dlygate* *dlymetal* *clkdlybuf* *dlx* *dlrt* *dlrb* *dlrtn* *macro*} {
  lappend avoid -dont_use $pattern
}

read_liberty -lib $liberty
read_slang $::env(SYNTH_SOURCE) --top $top
hierarchy -check -top $top
synth -top $top -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -D 1000 -liberty $liberty {*}$avoid -script "+strash;ifraig;scorr;dc2;dretime;strash;dch,-f;map,-D,1000;buffer,-p;upsize,-D,1000;dnsize,-D,1000;stime,-p"
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

tee -o $out/${top}_synth.stat stat -liberty $liberty
write_json $out/${top}_synth.json
write_verilog -noattr $out/${top}_synth.v
