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
