# REPL2: decisions later than the unit they steer, and steps from SEL's first step

## What failed

With the retiming fixed, the first tt sweep of the fine bench still read F = 0 where the residual was near eight mixer steps. Timing one window showed the first detector's output crossing mid-supply 326 ps after the leading edge reached it, after its retiming flop had sampled, and while the next unit's buses were already falling. The detector's inputs are mixer outputs, which rise slowly, and with two such edges about 20 ps apart the arbiter sat near mid-supply for over 250 ps.

The same window showed a second fault. Each unit took its buses from SEL's taps 0 and 1, so a unit step was an eighth of SEL's first step (125 ps at tt), while the main path at D of 1 and above mixes steps of about 86 ps. F was then resolved in steps about 45% too long.

## Fix

Each detector input now goes through a kit buf_2, the waits ahead of units 2 and 3 were lengthened (MIM of 5 µm by 5 µm) and the retiming delays too (6 µm by 6 µm). In the same window the decisions then settled 67 ps or more before their samples. The unit fronts now use SEL's taps 1 and 2, whose spacing was 80 ps at tt against a mean of 85 ps. The cost is time: REPL2 now finishes about 2.8 ns after the close at tt and 4.6 ns at ss.
