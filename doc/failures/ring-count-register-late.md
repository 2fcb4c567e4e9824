# Ring half: count register settled after posclk at ss

In a probe run of the ring bench at ss_n40C_1v71 (lean-pick revision, count register clocked 8 buffers after the close), the first 100 MHz, 55% window after the start window read a count of 3 while the ring had run 7 periods, so its position came out as 16 against about 40. The next window of the same kind read 7. cntclk is b8 through an and2b and a buf_8, and posclk is b11 through a buf_2, so cntclk rose only about 70 ps before posclk. The TSPC count register took about 270 ps from cntclk to raise an output at ss, and count2 was still at 0.87 V 0.1 ns after posclk.

A bit is late only when it rises, so a window whose count equals the one before hides the fault. That is why the bench showed it only in the window after the start window (the unclean first count at tt in the ring note). The core logic takes the count on posclk, so in the chip any window whose count gains a bit would be read wrong, by up to 24 positions.

The count register now loads 6 buffers after the close (pulse b6 to b10). In the same probe run the counters had settled at least 470 ps before the old cntclk at ss. In the next probe run cntclk rose 881 to 1017 ps after the close at ss, every count output settled 100 to 230 ps before posclk, and the first window read 7. The parity flop first moved with it, which exposed a clipped counter-B edge at ff (failure note "Ring half: parity misread at ff after the count register moved earlier"), so the parity keeps its own pulse at 8 buffers.
