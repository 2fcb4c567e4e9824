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

# name, largest step (ps), bypass, reference period (ns)
define loop_run
	$(PYTHON) bench/loop_variant.py deck build/$(1) $(1) --step $(2) --bypass $(3) --period $(4)
	signoff sim build/$(1)/$(1).toml $(1) --corner $(LOOP_CORNER)
	$(PYTHON) bench/loop_variant.py edges build/signoff/$(1).sim.$(1)/spec/$(1)/$(LOOP_CORNER)/loop_wave.txt
endef

loop-reference: setup all
	$(call loop_run,loop_ref_$(LOOP_SHORT),20,0,5)

loop-variant: setup all
	$(call loop_run,loop_s$(STEP)b$(BYPASS)_$(LOOP_SHORT),$(STEP),$(BYPASS),5)

# The loop started in lock on the sets that the reference run at the same corner ended with, F of
# the L half two codes late, then one track refresh. Reference step unless STEP and BYPASS are given,
# and LOOSE=1 adds the current and voltage tolerances of the bench setting.
LOOSE ?= 0
LOOSE_TOLERANCES := abstol=1e-10 vntol=1e-5
LOCKED_NAME = loop_locked_s$(STEP)b$(BYPASS)$(if $(filter 1,$(LOOSE)),t)_$(LOOP_SHORT)
LOCKED_RUN = build/signoff/$(LOCKED_NAME).sim.$(LOCKED_NAME)/spec/$(LOCKED_NAME)/$(LOOP_CORNER)
SETTLED ?= build/signoff/loop_ref_$(LOOP_SHORT).sim.loop_ref_$(LOOP_SHORT)/spec/loop_ref_$(LOOP_SHORT)/$(LOOP_CORNER)/run.log

loop-locked: STEP = 20
loop-locked: BYPASS = 0
loop-locked: setup all
	$(PYTHON) bench/loop_variant.py locked build/$(LOCKED_NAME) $(LOCKED_NAME) $(SETTLED) --step $(STEP) --bypass $(BYPASS) \
		$(if $(filter 1,$(LOOSE)),--options "$(LOOSE_TOLERANCES)")
	signoff sim build/$(LOCKED_NAME)/$(LOCKED_NAME).toml $(LOCKED_NAME) --corner $(LOOP_CORNER)
	$(PYTHON) bench/loop_variant.py locked-checks $(LOCKED_RUN) build/$(LOCKED_NAME)/$(LOCKED_NAME).json
	$(PYTHON) bench/loop_variant.py profile $(LOCKED_RUN)/run.log --stop 52.5

# LOCKED START BENCH DECK
# One deck for the loop_locked bench of signoff/estrel.toml at every corner, on the held sets of
# bench/loop_locked_sets.toml, at the setting that agreed with the reference. ss has no sets yet,
# so its run stops and fails (doc/loop.md, Locked start).
LOCKED_BENCH_DECK := build/loop_locked/loop_locked.sp

all: $(LOCKED_BENCH_DECK)

.PHONY: loop-locked-deck
loop-locked-deck: $(LOCKED_BENCH_DECK)

$(LOCKED_BENCH_DECK): bench/loop.sp bench/loop_variant.py bench/loop_locked_sets.toml
	$(PYTHON) bench/loop_variant.py bench-deck $@ bench/loop_locked_sets.toml --step 20 --bypass 0 \
		--options "$(LOOSE_TOLERANCES)"

# At tt and the reference step unless STEP and BYPASS are given.
LOOP_FREQUENCIES := 110 130 160

loop-frequencies: $(LOOP_FREQUENCIES:%=loop-frequency-%)

loop-frequency-%: CORNER = tt
loop-frequency-%: STEP = 20
loop-frequency-%: BYPASS = 0
loop-frequency-%: setup all
	$(call loop_run,loop_f$*_s$(STEP)b$(BYPASS)_tt,$(STEP),$(BYPASS),$(shell $(PYTHON) -c 'print(f"{1e3 / $*:.4f}")'))
