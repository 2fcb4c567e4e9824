# CORE LOGIC
# Synthesis of the per-half logic to kit cells, its SPICE netlist and its RTL testbench.

CORE_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CORE_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CORE_RTL := rtl/core/half_logic.sv
CORE_TB := model/pick_word_pkg.sv tb/core/half_logic_tb.sv

# posclk and strobe reach every flop through one clock buffer each.
CORE_BUFFERS := --buffer posclk=sky130_fd_sc_hd__clkbuf_16 \
                --buffer strobe=sky130_fd_sc_hd__clkbuf_8 \
                --buffer rst_n=sky130_fd_sc_hd__buf_8

.PHONY: core-logic core-logic-bench core-logic-early-sar-test core-logic-valid-commit-test core-logic-timing \
        core-logic-netlist-test

core-logic: build/core/half_logic.spice build/core/estrel_ctrl.v

# Yosys maps to kit cells, OpenROAD sizes the gates against the slow corner's constraints, and
# Yosys reads the sized netlist back for the SPICE writer.
CORE_FLOW := flow/core/synth.tcl flow/core/size.tcl flow/core/constraints.tcl flow/core/json.tcl flow/core/netlist.py

build/core/half_logic.spice: $(CORE_RTL) $(CORE_FLOW)
	@mkdir -p build/core
	PDK_ROOT=$(PDK_ROOT) SYNTH_TOP=half_logic SYNTH_SOURCE=$(CORE_RTL) yosys -q -l build/core/synth.log -c flow/core/synth.tcl
	PDK_ROOT=$(PDK_ROOT) STROBE_LEAD_NS=0.2 D_REPL_NS=1.83 openroad -exit -no_init flow/core/size.tcl \
	  >build/core/size.log 2>&1 || { tail -n 20 build/core/size.log; exit 1; }
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/core/json.log -c flow/core/json.tcl
	$(PYTHON) flow/core/netlist.py build/core/half_logic.json $(CORE_KIT_SPICE) $@ \
	  $(CORE_BUFFERS) --order build/core/half_logic_synth.json --ports build/core/half_logic.ports

# Each run must print failures = 0, or the target fails.
core-logic-bench: $(CORE_RTL) $(CORE_TB)
	@mkdir -p build/core/icarus build/core/verilator
	iverilog -g2012 -o build/core/icarus/half_logic_tb.vvp $(CORE_RTL) $(CORE_TB)
	vvp -n build/core/icarus/half_logic_tb.vvp | tee build/core/icarus/run.log
	verilator --binary --timing -j 2 -Wno-fatal --top-module half_logic_tb \
	  -Mdir build/core/verilator $(CORE_RTL) $(CORE_TB) >build/core/verilator/build.log 2>&1 \
	  || { cat build/core/verilator/build.log; exit 1; }
	build/core/verilator/Vhalf_logic_tb | tee build/core/verilator/run.log
	@grep -qx 'failures = 0' build/core/icarus/run.log
	@grep -qx 'failures = 0' build/core/verilator/run.log

# The F rule of the earlier logic, planted in a copy, must fail against sar_f that settles after posclk.
# The planted bugs of the core logic run together.
core-logic-early-sar-test: $(CORE_RTL) $(CORE_TB) tests/cases/core_logic_early_sar.patch core-logic-valid-commit-test
	@mkdir -p build/core/early_sar/rtl/core
	cp $(CORE_RTL) build/core/early_sar/rtl/core/half_logic.sv
	patch -s -d build/core/early_sar -p1 < tests/cases/core_logic_early_sar.patch
	iverilog -g2012 -o build/core/early_sar/half_logic_tb.vvp build/core/early_sar/rtl/core/half_logic.sv $(CORE_TB)
	vvp -n build/core/early_sar/half_logic_tb.vvp > build/core/early_sar/run.log
	@grep -q '^failures = [1-9]' build/core/early_sar/run.log \
	  || { echo "the early F rule passed the bench"; exit 1; }
	@echo "early F rule caught: $$(grep '^failures' build/core/early_sar/run.log)"

# valid raised on the commit, planted in a copy, must fail the core bench's case of a held pick
# that never fires and the model bench's case of a count read high.
MODEL_SOURCES := $(wildcard model/*.sv) rtl/estrel_ctrl.sv tb/model/model_tb.sv tb/model/run.sh

core-logic-valid-commit-test: $(CORE_RTL) $(CORE_TB) $(MODEL_SOURCES) tests/faults/core_valid_on_commit.patch
	@rm -rf build/core/valid_commit
	@mkdir -p build/core/valid_commit/rtl/core
	cp $(CORE_RTL) build/core/valid_commit/rtl/core/half_logic.sv
	patch -s -F0 -d build/core/valid_commit -p1 < tests/faults/core_valid_on_commit.patch
	iverilog -g2012 -o build/core/valid_commit/half_logic_tb.vvp build/core/valid_commit/rtl/core/half_logic.sv $(CORE_TB)
	vvp -n build/core/valid_commit/half_logic_tb.vvp > build/core/valid_commit/core.log
	@grep -q '^FAIL.*valid raised on a set whose held pick never fired' build/core/valid_commit/core.log \
	  || { echo "valid on the commit passed the core bench"; exit 1; }
	@! tb/model/run.sh --sim icarus --jitter-seeds 0 --out build/core/valid_commit/model \
	  --half-logic build/core/valid_commit/rtl/core/half_logic.sv >build/core/valid_commit/model.log 2>&1 \
	  || { echo "valid on the commit passed the model bench"; exit 1; }
	@grep -q 'count read high: lock rose' build/core/valid_commit/model/icarus.log \
	  || { echo "the model bench failed valid on the commit, but not in its count case"; exit 1; }
	@echo "valid on the commit caught: $$(grep -c '^FAIL' build/core/valid_commit/core.log) core bench failures," \
	  "$$(grep -c 'count read high' build/core/valid_commit/model/icarus.log) in the model's count case"

# CTRL is mapped and sized the same way, for its timing only.
CTRL_FLOW := flow/core/synth.tcl flow/core/ctrl_size.tcl flow/core/ctrl_constraints.tcl

build/core/estrel_ctrl.v: rtl/estrel_ctrl.sv $(CTRL_FLOW)
	@mkdir -p build/core
	PDK_ROOT=$(PDK_ROOT) SYNTH_TOP=estrel_ctrl SYNTH_SOURCE=rtl/estrel_ctrl.sv yosys -q -l build/core/ctrl_synth.log -c flow/core/synth.tcl
	PDK_ROOT=$(PDK_ROOT) openroad -exit -no_init flow/core/ctrl_size.tcl \
	  >build/core/ctrl_size.log 2>&1 || { tail -n 20 build/core/ctrl_size.log; exit 1; }

# SIGN-OFF TIMING
# Each corner is NAME:LIBERTY:STROBE_LEAD_NS:D_REPL_NS. The strobe must lead posclk by at least
# 0.2 ns. d_repl must settle before the next window's live pick reaches REPL2's selector: gated time
# less t_posclk, plus t_first, one ring step and t_pick, from the model's fits at 200 MHz and 55% duty.
# ss_n40C_1v71 lies between the two slow Liberty corners.
CORE_STA_SLOW := ss_n40C_1v60:ss_n40C_1v60:0.2:1.83 ss_n40C_1v76:ss_n40C_1v76:0.2:1.83
CORE_STA_FAST := ff_100C_1v95:ff_100C_1v95:0.2:1.97
CORE_STA_TYPICAL := tt_025C_1v80:tt_025C_1v80:0.2:1.95
CORE_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

.PHONY: core-logic-sta core-logic-cosim-delay

define core_sta_run
	@for item in $(1); do \
	  IFS=: read -r name lib lead repl <<< "$$item"; \
	  LIBERTY=$(CORE_LIB_DIR)/sky130_fd_sc_hd__$$lib.lib STROBE_LEAD_NS=$$lead D_REPL_NS=$$repl \
	    sta -exit flow/core/sta.tcl >build/core/sta_$$name.log 2>&1 \
	    || { echo "sta failed at $$name (build/core/sta_$$name.log)"; exit 1; }; \
	  LIBERTY=$(CORE_LIB_DIR)/sky130_fd_sc_hd__$$lib.lib sta -exit flow/core/ctrl_sta.tcl \
	    >build/core/ctrl_sta_$$name.log 2>&1 \
	    || { echo "sta failed on CTRL at $$name (build/core/ctrl_sta_$$name.log)"; exit 1; }; \
	done
endef

CORE_STA_ALL := $(CORE_STA_SLOW) $(CORE_STA_FAST)
CORE_STA_NAMES := $(foreach item,$(CORE_STA_ALL),$(word 1,$(subst :, ,$(item))))

# Slack and clock-to-output times at every corner, for the notes.
core-logic-timing: SHELL := /bin/bash
core-logic-timing: build/core/half_logic.spice build/core/estrel_ctrl.v flow/core/sta.tcl flow/core/ctrl_sta.tcl \
                   flow/core/constraints.tcl
	$(call core_sta_run,$(CORE_STA_TYPICAL) $(CORE_STA_SLOW) $(CORE_STA_FAST))
	@for item in $(CORE_STA_TYPICAL) $(CORE_STA_SLOW) $(CORE_STA_FAST); do \
	  name=$${item%%:*}; echo "corner = $$name"; \
	  grep -E '^worst slack|_ns = ' build/core/sta_$$name.log || exit 1; \
	  grep -E '^worst slack|_ns = ' build/core/ctrl_sta_$$name.log | sed 's/^/ctrl /' || exit 1; \
	done

# Worst setup and hold slack at the slow and fast corners, with a 5% derate. Fails on a negative
# slack or a log it cannot read.
core-logic-sta: SHELL := /bin/bash
core-logic-sta: build/core/half_logic.spice build/core/estrel_ctrl.v flow/core/sta.tcl flow/core/ctrl_sta.tcl \
                flow/core/constraints.tcl flow/core/slack.py
	$(call core_sta_run,$(CORE_STA_ALL))
	@$(PYTHON) flow/core/slack.py $(foreach name,$(CORE_STA_NAMES),$(name)=build/core/sta_$(name).log) \
	  $(foreach name,$(CORE_STA_NAMES),ctrl_$(name)=build/core/ctrl_sta_$(name).log)

# Clock-to-output times for the loop's d_cosim delay, one row for each loop corner.
core-logic-cosim-delay: SHELL := /bin/bash
core-logic-cosim-delay: build/core/half_logic.spice build/core/estrel_ctrl.v flow/core/sta.tcl \
                        flow/core/ctrl_sta.tcl flow/core/constraints.tcl flow/core/cosim_delay.py
	$(call core_sta_run,$(CORE_STA_TYPICAL) $(CORE_STA_SLOW) $(CORE_STA_FAST))
	$(PYTHON) flow/core/cosim_delay.py tt_025C_1v80=tt_025C_1v80 ss_n40C_1v71=ss_n40C_1v60 \
	  ff_125C_1v89=ff_100C_1v95 > build/core/cosim_delay.txt
	cp build/core/cosim_delay.txt flow/core/cosim_delay.txt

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
