Code 63 failed where code 0 passed
==================================

With every cell's gm scaled so that code 63 lags 90.10 degrees, the engine read 514 against a target
of 512.5 and ended in fail. At the other end a reading two counts under the target was accepted as
code 0, so about half of the parts whose nearest code is 63 would have failed.

Cause: when the search ended at code 63 with its sum above the target, the engine raised fail at
once, because the pair above 63 cannot be formed. The final pair's two-count tolerance was never
applied at that end.

Fix: code 63 above the target takes the same path as a code below it. Code 62 is measured as the
lower code of the pair and 63's reading is held to the same tolerance. Beyond two counts at either end
the engine still ends in fail. ``make trim-test`` (57 passed, with its one listed miss) and
``make logic-bench`` (84 passed) carry cases answering 0 and 63 and just beyond each.
