Final pair read on the wrong side of the target
===============================================

In the engine's testbench around the model, with round stand-in parameters whose code nearest 90
degrees reads within a count of the target (``tests/cases/model_marginal.txt``), ``make model-trim``
ended in fail at seeds 2, 4 and 5 of 5, and the logic testbench failed
``marginal_glitch_out_return2``. The trace of one failing trim read 527, 472 and 499 at codes 32,
48 and 40, then 513 at code 36, 506 at 38 and 509 at 37, and 512 when code 36 was measured again for
the final pair, against a target of 512.5. The pair 36 and 37 then did not straddle the target and
the engine raised fail.

Cause: the tone's edges walk a quarter count each period, so a code measured a second time can read a
count or two away from its first sum. A code whose sum lies within that distance of the target
is read on either side of it at random.

Fix: the final pair is accepted when each side misses the target by at most two counts
(``TOLERANCE``) and the sum does not rise from the lower code to the upper. The nearer code is kept
as before, a tie keeping the lower. The pair must still lie inside the window, so an out-of-range or
garbled trim still ends in fail. With the fix all five seeds end done at code 36 and the logic
testbench reads ``failures = 0`` on the three corners and the marginal set, against one failure with
the engine of the commit before. ``make trim-test`` gives the same results as before, with its one
listed miss.
