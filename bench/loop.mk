# LOOP DECK AT OTHER SETTINGS
# Scratch copies of bench/loop.sp run through signoff sim, each under its own name so that two can
# run side by side. None is part of CI; doc/loop.md records their runs.
.PHONY: loop-reference loop-variant loop-locked loop-frequencies

CORNER ?= tt
STEP ?= 20
BYPASS ?= 1
# CORNER may be given short (tt) or whole (tt_025C_1v80), as the fine sweep takes it
LOOP_CORNER = $(or $(filter $(CORNER) $(CORNER)_%,tt_025C_1v80 ss_n40C_1v71 ff_125C_1v89),$(error CORNER must be tt, ss or ff))
LOOP_SHORT = $(firstword $(subst _, ,$(CORNER)))
# Reference frequency (MHz) of the reference run and the locked start, named in the run unless 200
MHZ ?= 200
LOOP_PERIOD = $(shell $(PYTHON) -c 'print(f"{1e3 / $(MHZ):.4f}")')
FREQ_TAG = $(if $(filter 200,$(MHZ)),,_f$(MHZ))
LOOSE ?= 0
LOOSE_TOLERANCES := abstol=1e-10 vntol=1e-5
LOOSE_OPTIONS = $(if $(filter 1,$(LOOSE)),--options "$(LOOSE_TOLERANCES)")

# name, largest step (ps), bypass, reference period (ns), extra options
define loop_run
	$(PYTHON) bench/loop_variant.py deck build/$(1) $(1) --step $(2) --bypass $(3) --period $(4) $(5)
	signoff sim build/$(1)/$(1).toml $(1) --corner $(LOOP_CORNER)
	$(PYTHON) bench/loop_variant.py edges build/signoff/$(1).sim.$(1)/spec/$(1)/$(LOOP_CORNER)/loop_wave.txt
endef

loop-reference: setup all
	$(call loop_run,loop_ref$(FREQ_TAG)_$(LOOP_SHORT),20,0,$(LOOP_PERIOD))

loop-variant: setup all
	$(call loop_run,loop$(FREQ_TAG)_s$(STEP)b$(BYPASS)$(if $(filter 1,$(LOOSE)),t)_$(LOOP_SHORT),$(STEP),$(BYPASS),$(LOOP_PERIOD),$(LOOSE_OPTIONS))

# The loop started in lock on the sets that the reference run at the same corner ended with, F of
# the L half two codes late, then one track refresh. Reference step unless STEP and BYPASS are given,
# and LOOSE=1 adds the current and voltage tolerances of the bench setting.
LOCKED_NAME = loop_locked$(FREQ_TAG)_s$(STEP)b$(BYPASS)$(if $(filter 1,$(LOOSE)),t)_$(LOOP_SHORT)
LOCKED_RUN = build/signoff/$(LOCKED_NAME).sim.$(LOCKED_NAME)/spec/$(LOCKED_NAME)/$(LOOP_CORNER)
REF_NAME = loop_ref$(FREQ_TAG)_$(LOOP_SHORT)
SETTLED ?= build/signoff/$(REF_NAME).sim.$(REF_NAME)/spec/$(REF_NAME)/$(LOOP_CORNER)/run.log

loop-locked: STEP = 20
loop-locked: BYPASS = 0
loop-locked: setup all
	$(PYTHON) bench/loop_variant.py locked build/$(LOCKED_NAME) $(LOCKED_NAME) $(SETTLED) --step $(STEP) --bypass $(BYPASS) \
		--period $(LOOP_PERIOD) $(LOOSE_OPTIONS)
	signoff sim build/$(LOCKED_NAME)/$(LOCKED_NAME).toml $(LOCKED_NAME) --corner $(LOOP_CORNER)
	$(PYTHON) bench/loop_variant.py locked-checks $(LOCKED_RUN) build/$(LOCKED_NAME)/$(LOCKED_NAME).json
	$(PYTHON) bench/loop_variant.py profile $(LOCKED_RUN)/run.log --stop $(shell $(PYTHON) -c 'print(f"{52.5 * 200 / $(MHZ):g}")')

# LOCKED START BENCH DECK
# One deck for the loop_locked bench of signoff/estrel.toml at every corner, on the held sets of
# bench/loop_locked_sets.toml, at the setting that came within 2 ps of a 5 ps run at tt and ff
# (doc/loop.md, Time step of the locked start). ss has no sets yet, so its run stops and fails.
LOCKED_BENCH_DECK := build/loop_locked/loop_locked.sp

all: $(LOCKED_BENCH_DECK)

.PHONY: loop-locked-deck
loop-locked-deck: $(LOCKED_BENCH_DECK)

$(LOCKED_BENCH_DECK): bench/loop.sp bench/loop_variant.py bench/loop_locked_sets.toml bench/loop.mk
	$(PYTHON) bench/loop_variant.py bench-deck $@ bench/loop_locked_sets.toml --step 10 --step-ff 8 --bypass 1 \
		--options "$(LOOSE_TOLERANCES)"

# At tt and the reference setting unless STEP, BYPASS or LOOSE=1 are given.
LOOP_FREQUENCIES := 110 130 160

loop-frequencies: $(LOOP_FREQUENCIES:%=loop-frequency-%)

loop-frequency-%: CORNER = tt
loop-frequency-%: STEP = 20
loop-frequency-%: BYPASS = 0
loop-frequency-%: setup all
	$(call loop_run,loop_f$*_s$(STEP)b$(BYPASS)$(if $(filter 1,$(LOOSE)),t)_tt,$(STEP),$(BYPASS),$(shell $(PYTHON) -c 'print(f"{1e3 / $*:.4f}")'),$(LOOSE_OPTIONS))
