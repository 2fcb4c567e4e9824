# Ring half: set-only pick flop without a restoring pull-up

The first pick flop was a TSPC flop whose last stage had no pull-up, so that once set it would stay set until the clear. On the first rising clock after the clear, the precharged node b was still high for a few tens of picoseconds while it discharged, and the last stage pulled the output node part way down in that time. Nothing pulled it back, so both period enables and the picks set on the first clock edge of every window (scratch run at tt with a fixed bias).

The fix keeps the ordinary TSPC last stage, which restores the output node once b has fallen, and holds the flop set by feeding q back into the input NOR (tspc_pick). The feedback is off the clock-to-q path, so the pick delay is unchanged.
