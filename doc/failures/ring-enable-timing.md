# Ring half: period enables sampled before the compare settled

The first pick design registered [A == period] on n0 rising for taps 3 to 5 and on the gated n0 falling for taps 1, 2 and 6, with a compare of kit xnor, nand and nor gates after buffered counter outputs. At tt the ring period inside the half is about 0.41 ns, and the path from an n0 edge through the counter, its buffer and the compare took about 0.45 ns. The rising-edge enable was then a period late, and the falling-edge register, which samples only three steps after A moves, caught a half-settled compare. A mux and an OR after the registers also put the enables about two steps behind the tap clock, so a tap-3 target missed its setup.

The fix has three parts:
- The compare works on the Johnson states directly (one nand4 per state and one to combine them). The high part of A changes at the Johnson wrap, one period before the state 00 is sampled, so that state uses kreg = [k == target - 1] caught on j2 rising in the group before.
- Both enables only rise within a window, and the pick fires on the first selected tap edge after its enable. An enable then only has to rise inside the six transitions before its target, which leaves two steps or more at each side.
- The falling-edge enable follows the rising one (compared against target - 1) on n2 falling, and its window-open edge presets it for a target in period 0 on tap 1 or 2. Tap 6 uses the rising enable with target - 1, which keeps the period encoding of "Core nets and timing", section Ring half.
