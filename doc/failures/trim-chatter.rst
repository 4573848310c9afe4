Chatter at a crossing opened an extra delay window
==================================================

The chatter cases of ``make trim-test`` were compiled against the engine of commit 6c2a265, which
took every synchronised transition as an edge. All eight cases with chatter on in_sign alone ended in
fail. With chatter on both signs, ``glitch_both_return2_code20`` failed, the bounce cases returned 19
instead of 20, and three of the four cases at code 45 returned 43 or 44. Chatter on out_sign alone
passed, because the window it would close again is already closed.

Cause: a 1-0-1 at an input crossing is a falling edge followed by a rising edge, so it opens a
falling-edge window at the rising crossing and adds about half a period (128 counts) to a sum whose
target is 512.5 counts. Early in the search a bit flips and the final pair no longer straddles the
target.

Fix: each synchronised sign takes its edge at its first transition and ignores its own transitions
for BLANK = 8 clocks. A variant that accepts a level only after it has held for four clocks was run
against the same cases and rejected. It stamps a chattering sign at the end of its chatter, so
out_sign chatter alone raised the code by 4 to 15 steps and in_sign chatter alone lowered it by 4 to
14. With blanking, all 24 chatter cases return the clean code (``make trim-test``).
