# Replicas: REFBUF copy slower than REFBUF

## What failed

Once each REFBUF copy carried the load of the real ck, the fine bench still showed the copy slower than REFBUF: 29.8 ps at tt, 41.8 ps at ss and 23.2 ps at ff (refbuf_offset_ps). REFBUF sees the reference pin, driven in the benches from 50 Ω with 50 ps edges. The copy sees the replica's pin, which DRV drives into 50 fF with a much slower edge, and fine_ckbuf's delay from the 50% point grows with the input's transition time. The replicas therefore read the path as longer than it is, and the main output lands early by about that much. The same slow edge is the likely cause of the TDC thresholds at ss lying 27 to 45 ps early.

An earlier fine run at tt gave a worst error of 26.5 ps only because the replica MIX outputs lacked the core's 3 fF wire to COMB, which made the replica path about 20 ps fast and hid most of this offset. With the wire in place the worst error is 71.5 ps at tt.

A scratch copy of the fine bench's calibration at tt confirms the cause. The replica pin rises from 20% to 80% in 79 ps and the reference pin in 30 ps, and the copy is 29.8 ps slower. With the reference source's edges slowed from 50 ps to 200 ps (120 ps from 20% to 80% at the pin), the copy is 3.8 ps faster than REFBUF, and t_in grows from 95 to 129 ps.

## Fix

The copy's buffer is now `repl_ckbuf`, fine_ckbuf with a wider first stage, and its ckb and ck carry nand2_4 ring gates as REFBUF's do (they had nand2_2, which left the H copy about 11 ps fast at tt and had hidden part of its offset). We measured the offsets in a scratch copy of the fine bench's calibration window that also holds the H half (its SEL, MIX and both replicas on ckb, the combiner cleared by the H path), at tt with a 10 ps maximum step, schematic:

| First stage, nfet / pfet (µm) | Ring gates | L replica offset (ps) | H replica offset (ps) |
|---|---|---|---|
| 1 / 2 (fine_ckbuf) | nand2_2 | 17.9 | 2.6 |
| 2 / 2 | nand2_2 | -15.9 | 6.3 |
| 1.5 / 2 | nand2_2 | -4.3 | 4.5 |
| 1.4 / 2.6 | nand2_2 | 0.6 | -12.7 |
| 1.4 / 2 | nand2_4 | 2.2 | 14.1 |
| 1.5 / 2 | nand2_4 | -0.9 | 14.6 |
| 1.45 / 2.5 | nand2_4 | 1.7 | -0.4 |

The nfet times the copy's response to the rising pin (L path) and the pfet to the falling pin (H path). Each offset moves by 25 to 45 ps per µm of its device. The sizes therefore hold the offsets only near the benches' reference edge (50 Ω source, 50 ps ramp, 20 fF pad). With a slower reference edge REFBUF itself slows down, and we estimate from the old copy's -3.8 ps at a 120 ps edge (not rerun) that the replicas would then read about 20 ps fast at tt, so the output would land late by about that much.

The lasting fix is still a REFBUF whose delay depends less on its input's slope, or a replica pin with the reference's edge rate. Either changes REFBUF's own delay and the costing of k.
