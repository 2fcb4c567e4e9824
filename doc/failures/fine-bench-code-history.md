# Fine path bench: MIX sweep measured right after code changes

## What failed

The first fine path bench changed the codes of both halves together 0.8 ns before the L pick, and measured the end points of the MIX sweep (D = 3, F = 0 and D = 4, F = 0) in the first cycle after D had stepped up by one. Both effects moved the end points and not the codes in between, so they showed up as MIX error.

- With 0.8 ns to settle, the first L pick after a change of D came 3.8 ps early at ss. With 1.5 ns it came 1.0 ps early (scratch runs with the trial SEL of "MIX: short last step from a late tap_b").
- With 3 ns to settle, the first pick after D stepped up by one still came 1.7 ps late at tt (about 2.8 ps at ss, against a held code in a run with 1.5 ns), while a step from D = 6 down to D = 3 moved it by 0.3 ps. The SEL tristate that was just disabled has its enable next to the bus, so its inner node still holds the charge it took from the bus. When D steps up by one, that tristate's input is the new tap, which must discharge the node on its first rise.

## Fix

Each half now takes its codes from its own sources, 3 ns before its own pick, and D = 3, F = 0 and D = 4, F = 0 are each held for a second cycle before they are measured. With every code held for two cycles (scratch deck, trial SEL, tt) the held and first-cycle delays of D = 3 agree within 0.3 ps at F = 0 to 7. The one-cycle lag in SEL itself remains, and it moves the first output edge after a bank load that steps D up by one.
