# Ring half: clearing the counters clocked them

The counters were cleared by a pulse from the close sequence. Clearing j2 from 1 to 0 makes j2b rise, and j2b clocks the binary stage, so the binary flops evaluated while their clear was being applied. After the pulse k1 came back as 1 in one window out of two, and the overflow flop, clocked by k2b, set itself in the same way.

The first fix made the TSPC clear independent of the clock level: it drains the precharged node and blocks its precharge as well as pulling the output node high (tspc_dffr, tspc_dffsr, tspc_pick). That was not enough, because the edge from clearing j2 reached the binary stage through its clock buffer after the clear had ended, and k0 came back as 1. The binary clock is now kclk = j2b or clr, which rises at the start of the clear and stays high until j2b is high, so no edge follows the clear. The overflow flop gets its own clear, which starts with the counter clear and ends one buffer after it, so the clock edge from clearing k2 falls inside it. The first clear pulse, made from starved stages directly, was also too narrow to reach the supply through nor2_2. The close sequence now runs on kit buffers, each pulse spans four of them, and the clear is driven by nand2_4 and inv_8 into about 60 fF of clear inputs.
