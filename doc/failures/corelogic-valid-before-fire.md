# Core logic and CTRL: valid before the held pick fired

## What failed

A held-out loop run at tt, between the benched frequencies, read a count caught mid-carry from the ring (12 instead of 8). The live position and the set taken from it lay about four periods too far, so the held target was past the end of the window, the held pick never fired and ckdll stayed low, yet the lock pin rose for about 10 ns. The count itself is a ring fault and is being mended in the ring. The logic made it worse in three ways:

- `half_logic` raised `valid` at the strobe after the commit, whether or not any window had fired the set.
- The fired check skips the two windows after every bank change, so the dead set was valid for two windows before it could slip.
- CTRL released bypass and raised lock on that `valid`, and `valid_seen` then held bypass low through the relock, so the output stayed on a COMB with no edges.

The model showed the last point on every relock even without a bad count. Before the fix, each relock of the model bench left ckdll with no edge for 20 to 40 ns with bypass low, because an acquisition empties the bank.

## Fix

- While a half holds no set, its held pick runs the live target. The F window therefore shows whether the set's own target fires, and the commit raises `valid` only when it did. After the commit, `valid` follows every window that the slip rule checks, and a preset waits for its first checked window. A set whose held pick never fires is loaded with `valid` low and slips in its third window, which makes CTRL acquire again.
- A refresh whose windows lie far from the held position is not loaded, so a bad count during track cannot replace a firing set.
- CTRL returns to bypass on every edge that raises or holds acquire and on every rising edge that sees a half without `valid`, and waits for `valid` to drop after a preset as it does after an acquire.

The fired check costs no lock cycle. The model at default parameters still locks 7 reference cycles after the enabling edge (8 by the loop's count, and 8 for every jitter seed). Relocks now run on the reference, which costs one cycle in the 200 to 100 MHz step and on the period boundary (10 against 9), and a preset takes 7 cycles to an aligned output against 4.

## Tests

- Core logic bench: counter A read 4 high in every window keeps `valid` low for 12 windows and raises `slip`, a refresh on such windows loads nothing, and a preset is not valid before a window has fired it.
- Model bench: A of the H half read 4 high from a second enable keeps bypass high, lock low and ckdll on the reference for 30 cycles, with repeated acquisitions, and the DLL locks 11 cycles after the count reads right.
- `make core-logic-valid-commit-test` plants `valid` on the commit in a copy (tests/faults/core_valid_on_commit.patch). It gave 4 failures in the core logic bench and 3 in the model's count case (lock rose, bypass fell and ckdll left the reference).
- Two CTRL mutants keep bypass low through an acquisition (23 failures) and after a lost `valid` (4 failures), and the logic bench's monitor now fails on both.

## Open

- The transistor loop has not been run with this logic. Its lock should not move, because the F window's held pick already runs the set's target there too.
- flow/core/cosim_delay.txt still holds the clock-to-output times of the revision before. bypass and lock_flag now leave CTRL up to 0.09 ns later (ss) and the core's flags up to 0.03 ns later (ff), and the loop deck's delays must move with the table.
