Operating point lost when a trim bit changed
============================================

Two of five fixed-seed mismatch samples of the ``thd`` testbench at tt stopped with "Transient op
failed" during the code search, and a third run at tt (``cmfb``) had one .ac of the search abort.
ngspice named node ibias each time. The search then read the phase left over from the previous code.

Cause: each trim bit went through a cross-coupled PMOS latch. When the search stepped a bit, the
operating point had to move the latch from one stable state to the other, which Newton iteration,
gmin stepping and source stepping all failed to do at some codes.

Fix: each level shifter is now an hv NMOS pulled by the 1.2 V bit against a 50 nA PMOS load from vbp,
followed by an inverter on vdd. It has one DC solution and draws 50 nA while its bit is high. The
1.2 V pin vddl was only needed by the latch's input inverter and is gone. The search also changes the
code by ``alter`` instead of ``reset``, so each operating point starts from the last. All five samples
now converge (``thd``, tt, schematic).
