# CORE LOGIC
# Synthesis of the per-half logic to kit cells, its SPICE netlist and its RTL testbench.

CORE_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CORE_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CORE_RTL := rtl/core/half_logic.sv
CORE_TB := tb/core/half_logic_tb.sv

# posclk and strobe reach every flop through one clock buffer each.
CORE_BUFFERS := --buffer posclk=sky130_fd_sc_hd__clkbuf_16 \
                --buffer strobe=sky130_fd_sc_hd__clkbuf_8 \
                --buffer rst_n=sky130_fd_sc_hd__buf_8

.PHONY: core-logic core-logic-bench core-logic-timing core-logic-netlist-test

core-logic: build/core/half_logic.spice

build/core/half_logic.spice: $(CORE_RTL) flow/core/synth.tcl flow/core/netlist.py
	@mkdir -p build/core
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/core/synth.log -c flow/core/synth.tcl
	$(PYTHON) flow/core/netlist.py build/core/half_logic.json $(CORE_KIT_SPICE) $@ \
	  $(CORE_BUFFERS) --ports build/core/half_logic.ports

# Each run must print failures = 0, or the target fails. Icarus also runs the variant
# whose live target is always registered.
core-logic-bench: $(CORE_RTL) $(CORE_TB)
	@mkdir -p build/core/icarus build/core/verilator
	iverilog -g2012 -o build/core/icarus/half_logic_tb.vvp $(CORE_RTL) $(CORE_TB)
	vvp -n build/core/icarus/half_logic_tb.vvp | tee build/core/icarus/run.log
	iverilog -g2012 -DFAST_LIVE=0 -o build/core/icarus/half_logic_tb_registered.vvp $(CORE_RTL) $(CORE_TB)
	vvp -n build/core/icarus/half_logic_tb_registered.vvp | tee build/core/icarus/run_registered.log
	verilator --binary --timing -j 2 -Wno-fatal --top-module half_logic_tb \
	  -Mdir build/core/verilator $(CORE_RTL) $(CORE_TB) >build/core/verilator/build.log 2>&1 \
	  || { cat build/core/verilator/build.log; exit 1; }
	build/core/verilator/Vhalf_logic_tb | tee build/core/verilator/run.log
	@grep -qx 'failures = 0' build/core/icarus/run.log
	@grep -qx 'failures = 0' build/core/icarus/run_registered.log
	@grep -qx 'failures = 0' build/core/verilator/run.log

# Timing of the synthesized netlist at the kit's typical, slow and fast Liberty corners.
CORE_TIMING_CORNERS := tt_025C_1v80 ss_n40C_1v76 ss_n40C_1v60 ff_100C_1v95

core-logic-timing: build/core/half_logic.spice
	@for corner in $(CORE_TIMING_CORNERS); do \
	  echo "corner = $$corner"; \
	  LIBERTY=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$$corner.lib \
	    sta -exit flow/core/timing.tcl >build/core/timing_$$corner.log 2>&1 || exit 1; \
	  grep '_ns = ' build/core/timing_$$corner.log || exit 1; \
	done

# The netlist writer on a known two-cell case, and on inputs it must refuse.
core-logic-netlist-test: flow/core/netlist.py
	@mkdir -p build/core/test
	$(PYTHON) flow/core/netlist.py tests/cases/core_netlist_tiny.json $(CORE_KIT_SPICE) \
	  build/core/test/tiny.spice --top tiny --buffer clk=sky130_fd_sc_hd__clkbuf_1 >/dev/null
	diff tests/cases/core_netlist_tiny.spice build/core/test/tiny.spice
	@for bad in garbled unknown_cell constant; do \
	  if $(PYTHON) flow/core/netlist.py tests/cases/core_netlist_$$bad.json $(CORE_KIT_SPICE) \
	    build/core/test/$$bad.spice --top tiny >/dev/null 2>&1; then \
	    echo "netlist.py accepted core_netlist_$$bad.json"; exit 1; fi; \
	done
	@echo "netlist test passed"
