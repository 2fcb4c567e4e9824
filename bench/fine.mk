# FINE SWEEP
# The fine bench outside CI, by default all eight leads at one corner:
#   make fine-sweep CORNER=ss_n40C_1v71
# LEAD_FROM, LEAD_COUNT, LEAD_STRIDE and MAX_STEP set other leads and a smaller largest time
# step. The target runs copies of bench/fine.sp and signoff/estrel.toml in which the bench may
# take 90 minutes, because the whole sweep takes longer than CI gives a bench.
.PHONY: fine-sweep

CORNER ?= tt_025C_1v80
LEAD_FROM ?= 0
LEAD_COUNT ?= 8
LEAD_STRIDE ?= 1
MAX_STEP ?= 10p
FINE_SWEEP_DIR := build/fine_sweep
FINE_SWEEP_NAME := fine_$(CORNER)_from$(LEAD_FROM)_n$(LEAD_COUNT)_by$(LEAD_STRIDE)_$(MAX_STEP)
FINE_SWEEP_DECK := $(FINE_SWEEP_DIR)/$(FINE_SWEEP_NAME).sp
FINE_SWEEP_CONFIG := $(FINE_SWEEP_DIR)/$(FINE_SWEEP_NAME).toml
FINE_SWEEP_RUN := build/signoff/$(FINE_SWEEP_NAME).sim.fine/spec/fine/$(CORNER)

fine-sweep: all
	@mkdir -p $(FINE_SWEEP_DIR)
	sed -e 's/^set lead_from = .*/set lead_from = $(LEAD_FROM)/' -e 's/^set lead_count = .*/set lead_count = $(LEAD_COUNT)/' \
	  -e 's/^set lead_stride = .*/set lead_stride = $(LEAD_STRIDE)/' \
	  -e 's/^\(tran 2p .* 0 \)10p$$/\1$(MAX_STEP)/' bench/fine.sp > $(FINE_SWEEP_DECK)
	@test "$$(grep -cx -e 'set lead_from = $(LEAD_FROM)' -e 'set lead_count = $(LEAD_COUNT)' \
	    -e 'set lead_stride = $(LEAD_STRIDE)' $(FINE_SWEEP_DECK))" = 3 && \
	  test "$$(grep -c '^tran 2p .* 0 $(MAX_STEP)$$' $(FINE_SWEEP_DECK))" = 2 || \
	  { echo "fine-sweep: bench/fine.sp has no lead range or time steps to set"; exit 1; }
	sed -e '/^name = "fine"$$/,/^minutes/{s|^deck = .*|deck = "$(FINE_SWEEP_DECK)"|;s|^minutes = .*|minutes = 90|}' \
	  signoff/estrel.toml > $(FINE_SWEEP_CONFIG)
	@grep -qx 'deck = "$(FINE_SWEEP_DECK)"' $(FINE_SWEEP_CONFIG) || \
	  { echo "fine-sweep: no fine bench in signoff/estrel.toml"; exit 1; }
	/usr/bin/time -f 'fine-sweep $(FINE_SWEEP_NAME): %e s wall, %M kB peak, exit %x' -o $(FINE_SWEEP_DIR)/$(FINE_SWEEP_NAME).time \
	  signoff sim $(FINE_SWEEP_CONFIG) fine --corner $(CORNER) > $(FINE_SWEEP_DIR)/$(FINE_SWEEP_NAME).log 2>&1; \
	  status=$$?; cat $(FINE_SWEEP_DIR)/$(FINE_SWEEP_NAME).time; \
	  grep -E '^(period_ns|lead [0-9]|worst_error_ps)' $(FINE_SWEEP_RUN)/run.log; \
	  grep -q '^worst_error_ps' $(FINE_SWEEP_RUN)/run.log && test $$status = 0 || \
	  { cat $(FINE_SWEEP_DIR)/$(FINE_SWEEP_NAME).log; echo "fine-sweep: $(FINE_SWEEP_NAME) did not finish"; exit 1; }
