# Core: wire loads three to six times light

## What failed

The wire-load estimates between the core's blocks were set by eye, not from a floorplan or the kit's metal. The picks and the mixer paths carried 3 fF for "about 100 µm", ck and ckb 2 fF each although both reach both halves, the logic's code buses 2 fF, run, bypass and repl_en 3 fF, and gate_h, gate_l and clk_half none. By the kit's capacitance table 100 µm of minimum met1 or met2 carries 8 to 18 fF. Two size comments had drifted from their netlists as well: fine_ckbuf said ck drives about 35 fF, where the netlist sums about 66 fF, and bbpd_mutex said its input equals one fine_load, where its gate is 0.225 µm² against 0.375 µm².

## Cause

No floorplan existed, so the estimates had nothing to follow, and the comments were not updated as loads were added to ck (the TDC heads and the DRV copies).

## Fix

The core now has a floorplan with block sizes from their device counts (Core nets and timing, Floorplan), and every wire load between blocks follows its length at 0.13 fF/µm: ck and ckb 35 fF, the picks 9 fF, the mixer paths 4 fF, gate_h and gate_l 8 fF, clk_half, run and rst_n 17 fF, bypass 7 fF, repl_en 33 fF, the ring's target words 20 fF, D and F 10 fF, REPL2's D 22 fF, ckdll 7 fF inside the core and vbn and vbp 130 fF each. The replica copies take the loads of the nets they copy. The mixer paths came out shorter than the comment's 100 µm, because MIX sits against COMB.

The loads inside ring_half and the stand-in loads of the ring, fine and fine_path benches are their owners' and still carry the old values. The loop, ring and fine benches have not been rerun on the new loads, so their figures in the README predate this change.
