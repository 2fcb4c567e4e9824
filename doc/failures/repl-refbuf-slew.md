# Replicas: REFBUF copy slower than REFBUF

## What failed

Once each REFBUF copy carried the load of the real ck, the fine bench still showed the copy about 30 ps slower than REFBUF at tt (refbuf_offset_ps). REFBUF sees the reference pin, driven in the benches from 50 Ω with 50 ps edges. The copy sees the replica's pin, which DRV drives into 50 fF with a much slower edge, and fine_ckbuf's delay from the 50% point grows with the input's transition time. The replica therefore measures the path as longer than it is, and the main output lands early by the same amount.

## Status

Not fixed. The offset depends on the reference's edge rate at the pin, which the PHY sets. Ways out are a first stage in fine_ckbuf whose delay depends less on its input slope, or a replica pin whose edge rate matches the reference's. Either changes REFBUF's own delay and the costing of k, so it needs a decision beyond the replicas.
