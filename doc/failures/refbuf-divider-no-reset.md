# REFBUF: clk_half divider without a reset

## What failed

The clk_half divider in REFBUF was a kit dfxbp_1 with no reset. Its state after power-up was whatever the first time steps of a run gave it, so the phase of clk_half against the first reference edges, and with it the clk_half edge on which CTRL first acts, was not set by the design. A chip would start in either phase.

## Cause

The DLL's reset pin rst_n went to the logic only, and REFBUF had no reset input.

## Fix

The divider is now a kit dfrtp_1 with its Q fed back through an inv_1 (the kit's reset flop with both outputs is not among the characterised cells), and rst_n reaches it through estrel and estrel_core. clk_half is low while rst_n is low and rises on the first ck rise after the release. The benches that instantiate REFBUF alone tie rst_n high. The release of rst_n is asynchronous to ck, so a release inside the flop's recovery window leaves the phase open by one ck cycle, as with any asynchronous reset. The clk_half delay against the old divider is given in Core nets and timing, Start-up.
