# CTRL co-simulation: clk_half counted twice

## What failed

The first d_cosim deck gave the adc_bridge two thresholds (0.8 V and 1.0 V). A node between them is passed to Icarus as x, and Verilog takes both 0 to x and x to 1 as rising edges. Whenever a time point fell inside the band, CTRL and the register host were clocked twice within about 20 ps. The host's cycle count ran ahead of the real clk_half edges, so the disabling write landed on edge 23 instead of 40, and the slip and refresh that the deck measures never happened.

## Fix

The bridge now has a single threshold at 0.9 V (in_low = in_high), so it never passes x. The deck prints write_edge and run_off_edge, the clk_half edges of the enabling and disabling writes as counted in SPICE, so a host that miscounts shows at once.
