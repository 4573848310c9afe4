Real-number model
=================

``model/felbiquad_model.sv`` is the macro in real numbers, run in Verilator. It carries what is too
long for transistor runs (THD against amplitude, the cutoff at every code, the trim with noise) and
it is the plant around which the trim engine's own testbench runs. Every parameter comes from block
simulations of the transistors at the same corner, made by testbench ``model``
(``benches/model.py``) in each CI run.

Equations
---------

Each node has a differential state vd = vp - vn and a common-mode state vc, the deviation of
(vp + vn)/2 from its rest point, which lies ``cm_rest`` above vcm. A cell's differential current
i_d is the current into its p output less that into its n output, and i_c is half their sum.

::

   cell j, input (vd_in, vc_in), output node vd_out:
     x    = vd_in through a first-order lag, plus the cell's own seeded noise
     i_d  = g1(code) (1 + g1_cm_slope vc_in) x + g3 x^3 - go vd_out
     i_c  = k2 x^2 + g_cm_in vc_in

   node 1:  c1_diff dvd1/dt = i_d(Gm1: vin) - i_d(Gm2: vd2)
            c1_cm   dvc1/dt = i_c(Gm1) + i_c(Gm2) + k2_node1 vd1^2 + k4_node1 vd1^4 - g_cm1 vc1
   node 2:  c2_diff dvd2/dt = i_d(Gm3: vd1) - i_d(Gm4: vd2)
            c2_cm   dvc2/dt = i_c(Gm3) + i_c(Gm4) + k2_node2 vd2^2 + k4_node2 vd2^4 - g_cm2 vc2

   lag pole:  2 pi 10 kHz / tan(excess_phase_deg)
   slicers:   an edge delay_*_rise or delay_*_fall after each zero crossing of vin and of vd2,
              low while trim_en is low

Gm2 and Gm4 take node 2 crossed, so their i_d changes sign and their i_c does not. The common-mode
input of Gm2, Gm3 and Gm4 is their node's rest offset plus its state, so the next cell's g1 follows
the 2 kHz common-mode ripple, which sets the filter's THD (the cubic term alone lies near -80 dBc).
The node terms k2_node and k4_node are the CMFB's loss of gain at the peaks of the node's own swing
(see the failure note "Model common mode from a held node").

The model steps at a fixed 100 ns with an exponential second-order Runge-Kutta rule that is exact
on the lag and common-mode decays, so the sub-microsecond common-mode loop needs no smaller step.
Halving the step moves the cutoff by under 0.001% (``make model-test``).

Parameters
----------

All are written to ``params.txt`` in the run folder of testbench ``model`` and read by name. The
block decks are in ``benches/`` and are simulated through the corner's header and netlist, so the
drawn cells are extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - name
     - meaning
     - block simulation
   * - ``code``
     - trimmed code, searched at 27 C and 3.3 V and held at the corner
     - whole macro, ``trim_search.inc``
   * - ``c1_diff``, ``c2_diff``, ``c1_cm``, ``c2_cm``
     - capacitance a side, differential and common mode, with every load
     - whole macro, an ac current into each node at 2 MHz (``model_filter.inc``)
   * - ``thd_transistor_dbc``
     - the transistors' THD at 1.0 Vpp and 1 kHz
     - whole macro, ``thd_record.inc``
   * - ``vtune_N``
     - the DAC's vtune at each code
     - one operating point of bias and DAC at the trimmed code, every tap read
   * - ``g1_N``
     - one cell's g1 at each code's vtune and vaux taps
     - one cell on the chip's bias, a dc sweep through the 64 tap pairs, 10 mV input
   * - ``g3``, ``k2``
     - cubic and common-mode quadratic coefficients
     - the same cell, fits over +-0.5 V (``gm_fit.inc``, ``quad_fit.inc``)
   * - ``g1_cm_slope``, ``g_cm_in``
     - g1 and common-mode current against input common mode
     - the same cell, input common mode at +-20 mV
   * - ``go``
     - differential output conductance
     - the same cell, outputs at +-20 mV
   * - ``excess_phase_deg``
     - the output current's lag at 10 kHz against 10 Hz
     - the same cell, ``.ac``
   * - ``noise_density``
     - input-referred density, averaged over 1 Hz to 10 kHz
     - the same cell, ``.noise``
   * - ``g_cm1``, ``g_cm2``
     - common-mode conductance a side
     - a node's two cells and its CMFB, node held at vcm +-20 mV (``model_cm.inc``)
   * - ``k2_node*``, ``k4_node*``, ``cm_rest*``
     - the node's common-mode rise against its swing, as currents, and its rest offset
     - the same, node common mode left free, differential swept to +-0.5 V
   * - ``delay_in_*``, ``delay_out_*``
     - slicer delays, each edge
     - both slicers on their own tones (``slicer_delay.inc``, shared with testbench ``slicer``)

The model leaves out mismatch, takes the nonlinear, common-mode, lag and noise terms at the trimmed
code for every code (only g1 follows the code), treats the sampler as its 1 pF while tracking, and
uses white noise at the band-average density, so flicker is not shaped. Above 1.0 Vpp its THD
extrapolates fits made over +-0.5 V.

Testbench ``model``
-------------------

At each corner the testbench runs the blocks above, builds the parameter file and runs the model
binary ``build/model/model_top`` (built by ``make model``). It prints the cutoff of the transistors
(``.ac``, sampler tracking) and of the model at the trimmed code, and the THD of both at 1.0 Vpp.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``model_cutoff``
     - ``model.cutoff_error_pct``
     - at most 2%
   * - ``model_thd`` (project)
     - ``model.thd_error_db``
     - at most 3 dB
   * - ``tuning_range_low`` (project)
     - ``tuning.cutoff_code0_hz``
     - at most 9500 Hz
   * - ``tuning_range_high`` (project)
     - ``tuning.cutoff_code63_hz``
     - at least 10500 Hz

Testbench ``tuning`` runs the same script with the argument ``tuning``: the same block decks without
the thd record, then the model's cutoff at codes 0 and 63 at the corner's own temperature and
supply. It is kept apart so that a fault on the tuning range needs no thd record.

The same run prints two figures of the model's response shape at the trimmed code
(``model_top +mode=shape``). ``tuning.q_ratio`` is the -3 dB frequency over the -90 degree frequency,
both bisected on the model's own tone runs as for the cutoff figures: 1 for a Butterworth response,
about 1.27 at Q = 1 and about 0.96 at Q = 0.68. ``tuning.peaking_db`` is the highest gain over the dc
gain, found by a golden-section search below the -90 degree point, and 0 when the gain only falls.
The cells' excess phase lowers the -90 degree point and raises Q, so at tt the ratio reads 1.015
where the same model without that phase gives 0.985.

The planted fault ``tests/faults/c2_floating_size.patch`` draws C2's floating halves at C1's size, so
node 2 carries about twice its capacitance and Q rises to about 1. The model reads it through
``c2_diff``: row ``tuning_range_high`` fails at ss_cold, and the shape figures move at every corner.
The table below comes from the model in ``signoff sim signoff/felbiquad.toml tuning --corner
tt,ss_cold,ff_hot`` on the extracted core, without and with the patch.

.. list-table::
   :header-rows: 1

   * - corner
     - ``q_ratio``
     - ``peaking_db``
     - ``q_ratio``, fault
     - ``peaking_db``, fault
   * - tt
     - 1.0150
     - 0.000
     - 1.2960
     - 1.371
   * - ss_cold
     - 1.0102
     - 0.000
     - 1.2931
     - 1.358
   * - ff_hot
     - 1.0205
     - 0.000
     - 1.2997
     - 1.388

Make targets
------------

.. list-table::
   :header-rows: 1

   * - target
     - does
   * - ``model``
     - builds ``build/model/model_top``
   * - ``model-test``
     - the model's known-answer tests: a linear model's cutoff against the closed form of H(s), its
       ``q_ratio`` and peaking at Q = 1/sqrt(2) and Q = 1 (1.000 and 0 dB, 1.272 and 1.249 dB), THD
       of a synthetic tone with known HD2 and HD3, the step-halving check, and a missing or garbled
       parameter file or code, which must stop the run
   * - ``model-params``
     - runs testbench ``model`` at tt, ss_cold and ff_hot and copies each ``params.txt`` to
       ``tests/cases/model_CORNER.txt``, which the logic testbench reads
   * - ``model-thd-sweep``, ``model-codes``, ``model-trim``
     - THD from 0.1 to 1.4 Vpp, the cutoff at all 64 codes, and the trim at seeds 1 to 5, each at the
       three corners, into ``build/model``
   * - ``model-record``
     - writes ``doc/model_results.rst`` from those outputs
   * - ``logic-bench``
     - the trim engine's testbench around the model

Trim engine testbench
---------------------

``tests/logic/tb_logic.sv`` (testbench ``logic`` in CI) loads the parameter files of tt, ss_cold and
ff_hot and the stand-in set ``tests/cases/model_marginal.txt``, whose code nearest 90 degrees reads
within a count of the target. For each set it finds that code itself by bisection on the model's lag
at 10 kHz, slicer delays included, then runs ``felbiquad_trim`` (SETTLE 2, MEASURE 4, BLANK 8) on the
model with a 2.5625 MHz clock and a 1.0 Vpp tone at trim_en high.

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - clean, seeded noise
     - done, within one step of the code nearest 90 degrees
   * - no tone
     - fail
   * - out_sign inverted
     - fail
   * - one- and two-clock glitches at every crossing of out_sign, of in_sign and of both, returning
       and bouncing
     - done, within one step of the clean code

It prints ``failures = N`` last, counting the failed cases that ``tests/logic/known_misses.txt`` does
not list (none are listed). The planted fault ``tests/faults/trim_bit_sense.patch`` keeps each bit of
the search on the wrong side of the target and fails 52 of the 60 cases.

Results
-------

The tables below were made by ``make model-thd-sweep model-codes model-trim model-record`` on the
parameter files in ``tests/cases``, which ``make model-params`` wrote from testbench ``model`` on the
extracted core. The model trims at each corner's own temperature and supply (0 C and 3.0 V at
ss_cold, 70 C and 3.6 V at ff_hot), so its codes differ from those found at 27 C and 3.3 V. The
cells' noise moves a sum by a count or two, which changes the code only where a decision lies that
close to the target. In the recorded trims no decision did, so every seed gave the same code.

.. include:: model_results.rst
