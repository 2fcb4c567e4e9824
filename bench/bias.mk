# BIAS START-UP
# BIAS from rest under the core's starved-stage load, at one corner (BIAS_CORNER). Not part of
# CI; doc/core.md records its runs.
BIAS_CORNER ?= tt_025C_1v80
.PHONY: bias-start

bias-start: setup all
	$(PYTHON) bench/bias_start.py setup build/bias
	signoff sim build/bias/bias.toml bias_start --corner $(BIAS_CORNER)
