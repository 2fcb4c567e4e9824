# Replicas: REFBUF copy slower than REFBUF

## What failed

Once each REFBUF copy carried the load of the real ck, the fine bench still showed the copy slower than REFBUF: 29.8 ps at tt, 41.8 ps at ss and 23.2 ps at ff (refbuf_offset_ps). REFBUF sees the reference pin, driven in the benches from 50 Ω with 50 ps edges. The copy sees the replica's pin, which DRV drives into 50 fF with a much slower edge, and fine_ckbuf's delay from the 50% point grows with the input's transition time. The replicas therefore read the path as longer than it is, and the main output lands early by about that much. The same slow edge is the likely cause of the TDC thresholds at ss lying 27 to 45 ps early.

An earlier fine run at tt gave a worst error of 26.5 ps only because the replica MIX outputs lacked the core's 3 fF wire to COMB, which made the replica path about 20 ps fast and hid most of this offset. With the wire in place the worst error is 71.5 ps at tt.

A scratch copy of the fine bench's calibration at tt confirms the cause. The replica pin rises from 20% to 80% in 79 ps and the reference pin in 30 ps, and the copy is 29.8 ps slower. With the reference source's edges slowed from 50 ps to 200 ps (120 ps from 20% to 80% at the pin), the copy is 3.8 ps faster than REFBUF, and t_in grows from 95 to 129 ps.

## Status

Not fixed. The offset depends on the reference's edge rate at the pin, which the PHY sets. Ways out are a first stage in fine_ckbuf whose delay depends less on its input slope, or a replica pin whose edge rate matches the reference's. Either changes REFBUF's own delay and the costing of k, so it needs a decision beyond the replicas.
