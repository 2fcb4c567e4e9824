# RING BENCH DECK
# bench/ring.sp is written by bench/ring_deck.py and committed, so the check regenerates it on
# every run and fails when the two differ.
.PHONY: ring-deck ring-deck-check

ring-deck:
	$(PYTHON) bench/ring_deck.py bench/ring.sp

ring-deck-check:
	@mkdir -p build
	$(PYTHON) bench/ring_deck.py build/ring.sp
	@diff -u bench/ring.sp build/ring.sp >build/ring-deck.diff || { cat build/ring-deck.diff; echo "bench/ring.sp differs from bench/ring_deck.py: run make ring-deck and commit both"; exit 1; }

# NUMERICAL ERROR
# The ring bench's windows before the stepped ones at a quarter of its largest step, at tt, to
# compare with the ring bench's own run there.
.PHONY: ring-step-check
RING_STEP_CORNER ?= tt_025C_1v80

ring-step-check:
	@mkdir -p build/ring_step
	$(PYTHON) bench/ring_deck.py build/ring_step/ring.sp --max-step 0.05 --no-wraps
	sed -e 's#^deck = "bench/ring.sp"#deck = "build/ring_step/ring.sp"#' \
	    -e '/^post = "python3 bench\/ring_figures.py"/d' signoff/estrel.toml >build/ring_step/estrel.toml
	signoff sim build/ring_step/estrel.toml ring --corner $(RING_STEP_CORNER) --out build/signoff/ring_step

# FULL WRAP STEPPING
# 36 stepped windows a corner from 90 ps after the wrap's n0 rise, too long for the bench's
# minutes at ff; each corner runs in its own folder under build/signoff/ring_wraps_CORNER.
.PHONY: ring-wraps
RING_WRAP_CORNERS ?= tt_025C_1v80 ss_n40C_1v71 ff_125C_1v89

ring-wraps:
	@mkdir -p build/ring_wraps
	$(PYTHON) bench/ring_deck.py build/ring_wraps/ring.sp --wrap-steps 36 --wrap-first -0.09
	sed -e 's#^deck = "bench/ring.sp"#deck = "build/ring_wraps/ring.sp"#' \
	    -e 's#^post = "python3 bench/ring_figures.py"#post = "python3 bench/ring_figures.py --wrap-steps 36"#' \
	    -e '/^name = "ring"/,/^minutes/s/^minutes = .*/minutes = 60/' signoff/estrel.toml >build/ring_wraps/estrel.toml
	for corner in $(RING_WRAP_CORNERS); do \
	  signoff sim build/ring_wraps/estrel.toml ring --corner $$corner --out build/signoff/ring_wraps_$$corner || exit 1; \
	done

# TAP STEPPING
# The L half's 160 MHz windows and windows stepped in 15 ps across one whole ring period, one deck
# a corner; every window's taps must read a ring state. Too long for the bench's minutes at ss.
# The deck has none of the bench's other windows, so signoff reports their rows as not measured
# and exits non-zero; the target passes on the post script's own figures instead, and a missing
# post log or figure fails it.
.PHONY: ring-taps
RING_TAP_CORNERS ?= tt_025C_1v80 ss_n40C_1v71 ff_125C_1v89

ring-taps:
	@mkdir -p build/ring_taps
	for corner in $(RING_TAP_CORNERS); do \
	  short=$${corner%%_*}; \
	  $(PYTHON) bench/ring_deck.py build/ring_taps/ring_$$short.sp --taps $$short || exit 1; \
	  sed -e "s#^deck = \"bench/ring.sp\"#deck = \"build/ring_taps/ring_$$short.sp\"#" \
	      -e "s#^post = \"python3 bench/ring_figures.py\"#post = \"python3 bench/ring_figures.py --taps $$short\"#" \
	      -e '/^name = "ring"/,/^minutes/s/^minutes = .*/minutes = 60/' signoff/estrel.toml >build/ring_taps/estrel_$$short.toml; \
	  signoff sim build/ring_taps/estrel_$$short.toml ring --corner $$corner --out build/signoff/ring_taps_$$corner; \
	  post=build/signoff/ring_taps_$$corner/spec/ring/$$corner/post.log; \
	  grep -q '^tap_errors = 0$$' $$post && grep -q '^count_errors = 0$$' $$post || { echo "ring-taps: $$corner fails, see $$post"; exit 1; }; \
	done
