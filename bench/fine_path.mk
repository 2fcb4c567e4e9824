# FINE PATH DECK
# bench/fine_path.sp is written by bench/fine_path_deck.py. The committed deck must match what
# the script writes now.
.PHONY: fine-path-deck fine-path-deck-check

fine-path-deck:
	$(PYTHON) bench/fine_path_deck.py bench/fine_path.sp

fine-path-deck-check:
	@mkdir -p build
	$(PYTHON) bench/fine_path_deck.py build/fine_path.sp
	@diff -u bench/fine_path.sp build/fine_path.sp || { echo "bench/fine_path.sp differs from bench/fine_path_deck.py's output: run make fine-path-deck"; exit 1; }
