# Ring half: counters too slow for the ring they count

Two faults came from the delay between a ring edge and the counter state it sets.

- The Johnson outputs first fed both picks' compares directly, eight gate inputs each. j2b then settled about 440 ps after its clock edge at tt, after the next edge of a 0.41 ns ring, and the Johnson stage skipped a state every four periods. A window of 5.5 ns counted 10 instead of 13. The compares now take a one-hot decode of the Johnson states (four nor2_2 gates), the binary stage and the kreg clocks take buffered copies, and the Johnson flops see two loads each.
- B toggled about 360 ps after its n0 edge (buffer, gating NAND, TSPC), which is more than the two steps that the position rule allows before B is read. Its parity was caught on the close and came out inverted in every window that ended on taps 6, 1 or 2 (bench/ring.sp at tt and ff). B's parity is now registered with the count, eight buffers after the close, and its clock comes from the counter's own n0 inverter.
