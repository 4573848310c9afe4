ADC sampler load
================

The filter drives the ADC's sampler, a kit MOS switch that tracks half of each 40 kS/s period into
1 pF and is reset to vcm while it holds. Each reset carries away the charge of 1 pF, so the running
sampler loads each side with about 1 pF x 40 kS/s = 40 nS (25 MOhm) to vcm beside 0.5 pF, which lowers
Q. An .ac with the switch frozen in track sees the whole 1 pF and no resistance, and reads the cutoff
about 1% high.

Every cutoff row and every code search therefore uses the averaged equivalent (fixture parameter
``averaged``, with the switch held in reset): 25 MOhm to the buffered vcm and 0.5 pF on each side.
The trim co-simulation uses it too, which cut its time points by 29% at the same code. The thd,
function, power and start-up testbenches keep the running sampler.

``make sampler-check`` shows the equivalent against the running sampler once, at tt, 27 C and 3.3 V,
on the extracted core at the code the search finds. It reads the -3 dB point with the averaged load
and with the switch frozen in track, then runs two transients with the sampler running, a 1 kHz tone
and a tone at the averaged -3 dB point, and compares their amplitudes.

.. list-table:: ``make sampler-check`` on commit 9fb6e4e, extracted core
   :header-rows: 1

   * - figure
     - value
   * - code
     - 35
   * - -3 dB point, averaged load (.ac)
     - 10022 Hz
   * - -3 dB point, switch frozen in track (.ac)
     - 10127 Hz
   * - running sampler, gain at 10022 Hz against 1 kHz (transient)
     - -3.014 dB

The running sampler's gain at the averaged -3 dB point lies 0.003 dB from -3.010 dB, which is about
0.04% of cutoff, while the frozen switch reads the cutoff 1.05% high.
