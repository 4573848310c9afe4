Every trimmed cutoff 1 to 2% low
================================

The production trim gave 9830, 9804 and 9939 Hz (tt, ss_cold, ff_hot, extracted core of ed75126) and
the worst fixed seed 9750 Hz.

Cause: the capacitors gave Q = 0.683 and the cells' excess phase raised it by only about 2.4%, so the
-3 dB point lay below the -90 degree point that the trim finds. The cutoff was also read from .ac with
the adc sampler's switch frozen in track, which sees the full 1 pF and none of its reset to vcm. The
running sampler acts as about 25 MOhm to vcm beside 0.5 pF a side, which lowers Q and moves both
points.

Fix: the cutoff testbenches and the code search use the running sampler's averaged equivalent
(fixture parameter averaged, with the switch held in reset). C2's floating halves were then sized so
that the -3 dB point falls on the -90 degree point, and C1 and C2 were scaled down together by 2.8%
to bring the trimmed codes back to the middle of the range. Nominal trimmed cutoffs by .ac are 10022,
9988 and 10065 Hz at codes 35, 53 and 16 (``trim_ac`` at 27 C and 3.3 V, extracted core).
