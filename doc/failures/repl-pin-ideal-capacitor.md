# REPL1: ideal capacitor for the replica pin load

## What failed

Each of REPL1's four replica paths carried its pin load, 44.6 fF, as an ideal SPICE capacitor inside the block. The project's rule is that capacitors are the kit's where it has one, and only wire-load estimates stay plain capacitors. The pin load stands for the load on ckdll, not for a wire.

## Cause

The load was written as a quick stand-in while the replica paths were matched to the main path, and it stayed.

## Fix

Each path now has the kit's MIM capacitor (sky130_fd_pr__cap_mim_m3_1), 4.56 µm square, which the model gives as 44.6 fF from 2 fF/µm² and 0.19 fF/µm at tt, ss and ff. In a scratch run at tt against the ideal capacitor, the replica's pin and output edges moved by 0.3 ps or less (Core nets and timing, Wire loads).
