# Ring half: the pick flop could not drive the selectors

The first ring bench loaded each pick with one ring_inv and 2 fF. With the real next stages on it (the main SEL on the held pick, the SELs and return inverters of both replica lines on the live pick), the TSPC pick flop's 2 µm output pfet was far too weak for the SEL inputs. At ss_n40C_1v71 the held pick took 1.1 to 1.2 ns from the flop's clock to half swing, and the live pick reached only 0.63 V before the close cleared it.

Each pick now leaves the ring half through a kit clock buffer sized to its load (clkbuf_8 on the held pick, clkbuf_16 on the live pick), and the fired capture takes the flop's own output. The pick delay in the costing was measured with the old 2 fF load, so it was short by the buffer's delay. The figures in the ring note come from the bench with the real loads.

We also tried a larger output stage inside the pick flop and a nand3_2 on the tap mux. Both moved the flop's clock edge earlier against the period enables, and the live pick then missed a tap-2 target at ss and fired on the late side of a tap-1 enable at ff, so both were taken back.
