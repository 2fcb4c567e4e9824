# Ring half: clears ran into the next window at 200 MHz, 55%

With REFBUF driving the gate, the gated time at 200 MHz and 55% duty is 2.25 ns less about 45 ps of REFBUF skew at ss_n40C_1v71. The close sequence ran its counter and overflow clears from 16 to 21 kit buffers after the close, and at ss the clear ended about 2.28 ns after the close, 55 ps after the next window had opened. The window-open edge of counter B was lost, and the next window read a parity that put its position 6 too high.

The count register is clocked on the rising edge of its pulse, so the sequence does not need to wait for the pulse to end. posclk now rises 11 buffers after the close, the counters clear from 12 to 16 and the overflow from 13 to 17. The bench holds three windows at 200 MHz and 55% and counts a position that moves after a short gated time as a short_gap_error.

## With the kit cells' layout capacitance

Open again. With the kit cells simulated on their own layout's extracted capacitance the buffer chain is slower, and at ss_n40C_1v71 the counter clear ends 2.7 to 3.1 ns after the close (probe runs of the ring bench on the revision that set the capacitance). The two windows after a 2.25 ns gated time read one n0 rise short (short_gap_errors 2, and two count errors in the ring bench's count check).
