# The closed loop on transistors

bench/loop.sp holds the whole DLL at 200 MHz and 50% duty. Every analog block is its transistor netlist (spice/estrel_core.sp: REFBUF, BIAS, both ring halves, the strobe lines, the main SEL and MIX of each half, both replica lines of each half with their TDC and tunable delay units, COMB and DRV). The reference comes from a 50 Ω source with 50 ps edges and a 20 fF pad load, and ckdll drives 50 fF.

The logic runs as RTL in one Icarus process under ngspice's d_cosim: CTRL, a scripted register host that enables track mode on the first clk_half edge after reset, and both halves' core logic (rtl/core/half_logic.sv). Every logic output reaches the core through a kit buffer (spice/half_io.sp), and every core net that the logic reads goes through an adc_bridge with a single 0.9 V threshold. The d_cosim output delay of 0.5 ns stands for the clock-to-output time of the synthesized logic's flops. The lock pin is CTRL's flag gated by the overflow and short latches in kit gates outside the clocked logic.

## Why the logic is RTL in this run

The synthesized core logic is 846 kit cells and 7,764 transistors a half. A scratch run of it alone on transistors at tt took about 40 CPU-minutes for one acquisition (doc/core_logic.md), and in the loop it would more than double the device count. The logic is therefore checked on transistors in its own bench, against its RTL window by window, and the loop uses the RTL. This is listed in signoff/pending until the loop runs with the netlist.

## Run time

The analog core alone is about 5,000 devices. No run has reached lock yet.

- The first 20 ns run at tt took 30 CPU-minutes and showed every core net near 0 V. ngspice turns a node named like a parameter (`vdd`, which signoff defines as a parameter) into that parameter's value in an instance line of about 90 nodes or more, so the core's 117-node instance was left unpowered. The deck now feeds the core through a 0 V source on a node of another name (doc/failures/loop-supply-node.md).
- With the core powered, a 25 ns run at tt with the default sparse solver found its operating point and was stopped by `signoff sim` at its 30-minute limit without finishing. With KLU the operating point fails gmin and source stepping and falls back to a transient ramp, and a 25 ns run had not finished after 25 CPU-minutes.

120 ns of loop (a lock and eight settled cycles) is therefore far over the 25-minute limit on one run, so the `loop` bench is not in signoff/estrel.toml yet and the loop rows stand in signoff/pending. `make loop` runs it at tt on its own.

The ways out are a smaller netlist (most of the ring half's 2,000 devices are kit gates in the picks and the close sequence, and the replicas copy whole blocks), a quiet start from preset codes so that the run begins in lock, or the two-run scheme that the specification allows for a loop over 30 minutes: a settling run with behavioural oscillators fitted at the corner, and ten reference cycles on transistors started in lock.
