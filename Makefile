PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all xschem test clean

all: xschem core-logic cosim build/loop_ic.sp

include flow/core/core.mk
include bench/ring.mk
include bench/fine_path.mk
include bench/bias.mk
include bench/fine.mk
include bench/loop.mk

# CTRL CO-SIMULATION
COSIM_SOURCES := bench/cosim/estrel_ctrl_cosim.sv bench/cosim/ctrl_host.sv rtl/estrel_ctrl.sv

.PHONY: cosim cosim-verilator logic-bench

cosim: build/cosim/estrel_ctrl_cosim.vvp build/cosim/loop_logic_cosim.vvp

build/cosim/estrel_ctrl_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $(COSIM_SOURCES)

# vlnggen names its library after the first .v file and leaves its work in the current folder
cosim-verilator: build/cosim/estrel_ctrl_cosim.so

build/cosim/estrel_ctrl_cosim.so: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	rm -rf build/cosim/estrel_ctrl_cosim_obj_dir $@
	cat $(COSIM_SOURCES) > build/cosim/estrel_ctrl_cosim.v
	cd build/cosim && ngspice -b /usr/local/share/ngspice/scripts/vlnggen -- --top-module estrel_ctrl_cosim -Wno-fatal estrel_ctrl_cosim.v >vlnggen.log 2>&1
	@test -s $@ || { cat build/cosim/vlnggen.log; exit 1; }

# LOOP LOGIC CO-SIMULATION
LOOP_COSIM_SOURCES := bench/cosim/loop_logic_cosim.sv bench/cosim/ctrl_host.sv rtl/estrel_ctrl.sv rtl/core/half_logic.sv

build/cosim/loop_logic_cosim.vvp: $(LOOP_COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $(LOOP_COSIM_SOURCES) >build/cosim/loop_logic_cosim.log 2>&1 || { cat build/cosim/loop_logic_cosim.log; exit 1; }

# LOGIC BENCH
logic-bench:
	@bash tb/ctrl/run.sh


# XSCHEM NETLISTS
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

# MODEL
.PHONY: model model-steps
model:
	tb/model/run.sh

model-steps:
	@for step in 300 350 400 450 500; do tb/model/run.sh --out build/model/step$$step +step_ps=$$step || exit 1; done

# MAIN JOB
# The closed loop at tt, the loop bench of signoff/estrel.toml.
.PHONY: setup loop

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

build/loop_ic.sp: bench/loop_ic.py $(wildcard spice/*.sp)
	@mkdir -p build
	$(PYTHON) bench/loop_ic.py $(wildcard spice/*.sp) > $@.tmp && mv $@.tmp $@

loop: loop-reference

# Power by block of the analog core: a copy of the loop deck with one supply source a block, at
# tt, about 10 CPU-minutes and 5.3 GB. Not part of CI; doc/power.md records its runs.
.PHONY: loop-power
loop-power: setup all
	$(PYTHON) bench/loop_power.py deck build/power
	signoff sim build/power/loop_power.toml loop_power --corner tt_025C_1v80
	$(PYTHON) bench/loop_power.py table build/signoff/loop_power.sim.loop_power/spec/loop_power/tt_025C_1v80

# TESTS
test: setup all ring-deck-check fine-path-deck-check core-logic-bench core-logic-early-sar-test core-logic-netlist-test core-logic-sta
	$(PYTHON) -m pytest -q tests tb/model/test_model_fit.py
	bash tests/cases/ctrl_mutants/run.sh

clean:
	rm -rf build
