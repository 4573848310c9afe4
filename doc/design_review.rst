Design review
=============

The plan was read against the specification in independent readings that worked concrete cases
through it, and each finding R1 to R8 changed the plan before any design work. Rows C5 to C8 are
cases from a second reading of the plan. Rows C1 to C4 are changes made while building the first
cut, and C9 to C11 are faults that a reading of those changes found and showed by simulation. The result column names the run
that covers each row and whether it is schematic or model. Every run named here is a testbench of
``signoff/felbiquad.toml`` run at one corner with ``signoff sim``, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - id
     - failing case
     - severity
     - fix
     - covering run and its result now
   * - R1
     - Tail-less cells feed common mode forward with the full g, so the common-mode loop through Gm2,
       Gm3 and Gm4 is positive and latches toward vdd at power-up.
     - high
     - Each cell cancels its own common-mode current: half-size PMOS slaves, one to its own output and
       one through an NMOS mirror to the opposite output. The CMFB only trims mirror mismatch.
     - ``startup`` from every node at 0 V, codes 0 and 63: 7.9 to 11.0 mV from vcm over the corners
       (``signoff run`` of commit a88a3ff, extracted core). ``cmfb`` with all four cells, at the trimmed code and at code 63: 77.0 to 81.8 degrees
       over the three corners, 80.9 to 81.8 at ss_cold, which holds code 63 at 0 C (schematic).
   * - R2
     - The square law's 2 kHz common-mode current gives 74 to 120 mV of ripple and HD3 near -20 dBc.
     - high
     - The cancellation of R1, ripple held under 3 mV at 1.0 Vpp.
     - ``thd`` prints the ripple at both nodes: at most 2.03 mV nominal (ss_cold) and 4.9 mV on the
       worst of five mismatch samples at tt (schematic), after fixes C3 and C9.
   * - R3
     - An auxiliary pair at a fifth of the main current cuts one side off for most of the cycle and
       adds distortion.
     - high
     - The auxiliary pair carries 2.5% of the main current, sized from a DC-sweep fit.
     - ``gm_dc`` fits the main pair alone and with the auxiliary pair: cubic ratio 0.047 / 0.108 /
       0.386 at tt / ss_cold / ff_hot (schematic), and row ``gm_cubic`` of C8 holds it under 0.5.
       ``make aux-sweep`` (``thd`` at tt, schematic, on copies of commit b4ab37d): -53.2 dBc with the
       auxiliary pair cut off, -55.5 dBc at the design weight, -50.0 dBc at four times it. The filter
       gains only 2.3 dB from the cancellation, because the common-mode ripple, not the cells' cubic
       term, sets its distortion at present.
   * - R4
     - A clock coherent with the tone and rising edges only give a trim error of 1.7% and 1% per mV of
       offset.
     - high
     - 2.5625 MHz clock, rising and falling delays summed, 1.0 Vpp tone, cutoff checked with the
       sampler on and off.
     - ``make trim-test``: offsets of +5 mV and -5 mV and fractional delays in both orders pass (48
       passed, 1 failed, the failure a listed miss of the two-period setting). ``trim`` on the
       transistor filter: 9931, 9876 and 9989 Hz at tt, ss and ff, 27 C and 3.3 V (schematic).
   * - R5
     - An inverted or swapped comparator, or a part out of range, ends in done with code 63, and c+1
       wraps to 0.
     - high
     - Straddle acceptance within half a quarter period, fail otherwise or on a missing edge, c+1 never
       formed in six bits.
     - ``make trim-test``: inverted, swapped, stuck and out-of-range cases end in fail, codes 1, 32
       and 62 in done.
   * - R6
     - A ngspice clock with real edges costs 150,000 to 340,000 time points a trim.
     - medium
     - Tester clock made inside the Verilog wrapper, two settling and two measuring periods a code,
       trim_ac for mismatch samples.
     - Pilot on the ideal stand-in (``make trim-pilot``): 18,031 points, 2.3 s. ``trim`` on the
       transistor filter at tt: 55,596 points, 487 s of analysis (schematic).
   * - R7
     - At the output peak the PMOS slave carries 2.4 to 2.6 times its bias and its cascode runs out of
       room at 3.0 V, ss, 0 C.
     - high
     - Slaves and cascodes in moderate inversion, g = 4 uS, the saturation condition locked as a row.
     - ``headroom`` at ss_cold: 108.9 mV least margin (schematic). ``noise``: 70.4 to 80.2 uVrms
       over the corners (schematic).
   * - R8
     - The plan's CI time was understated.
     - medium
     - Budget recomputed at about 120 CPU-minutes.
     - The whole ``.ci/run`` took 883 s of wall time on 8 cores (clean clone of commit d2c5e38).
   * - C1
     - The composite pair of long hv devices is expansive at every overdrive the supply allows, so the
       expansive auxiliary pair cannot cancel it.
     - high
     - 35 kOhm rppd between the sources of each main pair, as in the reference paper's source
       resistance, and the same in the bias replica.
     - ``gm_dc``: main pair compressive, cubic ratio as in R3 (schematic).
   * - C2
     - A fixed trim source of 61 nA against a 50 nA CMFB balance leaves 41 mV of common-mode error and
       -0.76 dB of passband gain.
     - high
     - Fixed source matched to the sink, later both at 0.5 uA (C9).
     - ``function``: -0.028 to 0.027 dB at the three corners (schematic).
   * - C3
     - The cross-mirror slave at 0.55 V against its diode's 0.9 V leaves 0.6% of the common-mode
       current uncancelled, 5 to 7 mV of ripple and -43 dBc.
     - high
     - vbnc from a stack of the cross mirror's diode and cascode.
     - ``thd``: -62.5 dBc at tt before C9, -55.5 dBc after it (schematic).
   * - C4
     - Mirror excess phase raises Q to 0.727, so the cutoff sits 2.5% above the trimmed -90 degree
       point.
     - high
     - C2's floating part 6% below nominal.
     - ``trim`` at the three process corners: 9872 to 9989 Hz; ``trim_ac`` over four mismatch samples
       at tt: 9943 to 10201 Hz (schematic).
   * - C5
     - 1.2 V trim bits cannot switch plain 3.3 V inverters, so both tree branches conduct.
     - high
     - Six level shifters in the DAC, each an hv NMOS pulled by the 1.2 V bit against a 50 nA load
       (C10), and every testbench drives the trim pins at 1.2 V through 1 kOhm.
     - Every testbench (schematic).
   * - C6
     - A testbench that trims at its own corner's temperature and supply judges a code the shipped part
       never carries.
     - high
     - Every testbench searches at 27 C and 3.3 V with the corner's process and passives, then holds the
       code at the corner's own temperature and supply.
     - Shared search of every testbench that needs the trimmed code (schematic).
   * - C7
     - The tester's comparators load the unbuffered output, so a part trimmed with 3 to 10 pF of
       probe on node 2 ships 3 to 11% high.
     - high
     - Two on-chip slicers give the engine its signs, and the tester never touches node 2 (D6).
     - As D6.
   * - C8
     - Every THD row passes with the auxiliary pair dead, because the main pair alone meets -40 dBc.
     - high
     - A project row requires the cubic coefficient with the auxiliary pair on to be less than half of
       that with it off.
     - As D4.
   * - C9
     - With fixed-seed mismatch the cells' mirror errors and the CMFB tails' mismatch put 10 to 20 mV
       of common mode at f and 2f on the nodes, because the CMFB held each node with only 0.5 uS. THD
       fell to -30.2 and -32.7 dBc on two samples at tt.
     - high
     - CMFB conductance about six times higher: sinks, CMFB output diode and fixed sources at 0.5 uA,
       CMFB pairs at 0.25 V of overdrive.
     - ``thd`` over five samples at tt: worst -41.2 dBc (schematic), 1.2 dB inside the limit. The
       noise this added was taken back with longer fixed sources: 80.2 uVrms at ff_hot.
   * - C10
     - The search changed the code by reset, and at some codes the operating point failed while the
       trim latches flipped. The search then read the previous code's phase, 16 codes off in one run,
       and the row was reported unmeasured at random.
     - high
     - Level shifters without a latch, the code changed by alter so each solve starts from the last.
     - Five mismatch samples of ``thd`` at tt all converge.
   * - C11
     - ``gm_dc`` biased the cell with the old trim source and the old vbnc, so its cubic figures were
       not the filter's.
     - low
     - The testbench copies the cell's trim devices and the bias block's vbnc stack.
     - ``gm_dc`` at tt: common-mode current 0.03 nA a output, vbnc 1.667 V as in ``bias_dc``.

Rows D1 to D12 are the findings of the review of the first cut and of the revised plan, and D13
and D14 are faults found while the model and the engine's testbench around it were built. Their
results come from the ``signoff run`` inside ``.ci/run`` on a clean clone of commit c5fa506, except
D4 and D8, which give the run of commit 4e2235a, and D7, D10, D13 and D14, which give the run of
commit ed75126, with
felbiquad_gm and felbiquad_cmfb extracted from their layouts (parasitic capacitance) in every
instance and the bias block, the DAC and the slicers from the schematic, unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - id
     - failing case
     - severity
     - fix
     - covering run and its result now
   * - D1
     - THD with mismatch was judged at tt only, -41.2 dBc on the worst of five seeds.
     - high
     - ``scripts/match_groups.py`` reran the worst seeds with one device group's mismatch at a time.
       The CMFB tails set the second harmonic, so they and the vbtail diode grew from 2u/4u to
       8u/16u, drawn as interdigitated halves (``doc/failures/cmfb-tail-mismatch.rst``). Both pairs
       of every cell and of every CMFB amplifier are drawn common-centroid with dummies.
     - Rows ``thd_mismatch`` (tt), ``thd_mismatch_slow`` (ss_cold) and the stretch row
       ``thd_mismatch_stretch``: worst of five seeds -47.6 dBc at tt and -49.5 dBc at ss_cold (sample 4 each), so the -46 dBc target holds at both. The ``thd`` testbench prints each
       seed's HD2, HD3 and both nodes' 2 kHz ripple.
   * - D2
     - The trimmed cutoff carried the cells' Q mismatch at every corner.
     - high
     - Matching as in D1. Perturbing one group at a time on the worst ff_hot seed (``trim_ac``,
       schematic, cutoff without code steps 10260 Hz against 10054 Hz with no mismatch) moved it by
       at most 40 Hz for any cell group alone, and by 81 Hz with the three CMFB groups together,
       so no single group sets the spread and no further resize was made. C2's floating part was
       recentred on the extracted core (D8).
     - Rows ``trim_cutoff_mismatch`` (tt, four seeds) and ``trim_cutoff_mismatch_corners`` (five
       seeds at ss_cold and at ff_hot), 27 C and 3.3 V: 9861 to 10058 Hz at tt and 9865 to 10178 Hz over ss_cold and ff_hot, every seed within -1.4% and +1.8%.
   * - D3
     - One extra edge from a chattering comparator corrupted a trim sum.
     - high
     - Each sign takes its edge at its first transition and then ignores itself for BLANK clocks,
       and both slicers have 2.75 to 4.05 mV of hysteresis.
     - ``make trim-test``: 48 passed and 1 listed miss (``bench_phase90_code45``, a two-period
       setting not used in production), the glitch cases among the passes.
   * - D4
     - The cubic-cancellation row ran on ideal bias, where the chip never runs.
     - high
     - ``gm_dc`` takes vtune, vzero and vaux from felbiquad_bias and felbiquad_dac at the corner's
       trimmed code.
     - Row ``gm_cubic`` (extracted, clean-clone CI run of 4e2235a): 0.051 at tt, 0.040 at ss_cold and
       0.197 at ff_hot, after vaux was given a second tree that follows the code
       (``doc/failures/aux-fixed-tap.rst``). The planted vaux fault
       (``tests/faults/vaux_wrong_tap.patch``) fails the row in the same run.
   * - D5
     - The passband gain follows the input common mode.
     - medium
     - ``make input-cm`` sweeps the offset from -50 to 50 mV at tt (``doc/input_cm.rst``). The
       README states the range, -10 to 30 mV.
     - Row ``function_gain_input_cm`` at -10 and 30 mV, tt: -0.363 dB at -10 mV and 0.359 dB at 30 mV.
   * - D6
     - No transistor stood between the filter and the trim engine.
     - high
     - Two felbiquad_slicer instances on the chip, pins vddl, trim_en, in_sign and out_sign. The
       trim testbench slices nothing itself, and its bridges only read the slicers' vddl levels.
     - Row ``trim_cutoff`` through the slicers: no figure in this run. At every corner the co-simulation stopped 0.37 to 1.58 ms into the trim with a time reversal in the Icarus shim, then a time step too small at the edge of a trim bit (``signoff/pending``). With the slicers' first cut the same testbench on the extracted core gave 9988 Hz (tt, code 29), 9965 Hz (ss_cold, code 51) and 10081 Hz (ff_hot, code 8), with C2 at 78 um sides. The ``slicer`` rows at three corners and
       five seeds at tt: delay difference 16.6 to 22.4 ns and at most 26.8 ns over the seeds, offset at most 3.7 mV, hysteresis 2.75 to 3.85 mV, 1.69 uA on, 0.42 nA off, input capacitance 44.9 fF changing by 19.1 fF, kick 0.009 mV (schematic). Power with trim_en low: 104.8 uW at tt, and 111.5 uW in trim mode.
   * - D7
     - CI time left little room.
     - medium
     - Every deck cut to what its figure needs, each cut checked to give the same figure: thd and
       the passband on one period, power on one period, startup at codes 0 and 63, the slicer's trip
       sweeps over +-9 mV in 0.2 mV steps and the trim's step limit at 500 ns. gm_dc and the model's
       block decks on ideal sources at the DAC's outputs, the tuning range apart from the thd
       record, the long project rows queued first. Run times in ``doc/run_times.rst``.
     - Unmet, in ``signoff/pending``: the run of ed75126 took 31.6 min of wall time on 8 cores,
       205.3 run-minutes in 26.6 minutes of ``signoff run`` and 210 s of planted faults, after the
       model, the engine's testbench and the flow came in (failure note "CI over its 30 minutes").
       The run of a88a3ff, before them, took 27.2 min.
   * - D8
     - The cutoff budget used wrong conversions and did not close.
     - high
     - C2's floating cut to 77 um sides after the extracted core's seeds read up to 10329 Hz at
       ff_hot with 78 um.
     - As D2, and ``trim`` through the slicers in the run of 4e2235a: 9828 to 9832 Hz at tt (code 34), 9801 to 9807 Hz at ss_cold (code 52) and 9937 to 9941 Hz at ff_hot (code 16), after the trim bits were handed to the deck at strobes (``doc/failures/trim-time-reversal.rst``).
   * - D9
     - Waiting for a level to hold stamped a chattering output late.
     - high
     - Edge at the first transition, then BLANK clocks ignored, as in D3.
     - ``make trim-test``: the glitch cases on out_sign alone, in_sign alone and both, at every
       crossing, each within one code step.
   * - D10
     - A model of g1 and g3 alone cannot show the filter's distortion.
     - high
     - The model (``doc/model.rst``) has a common-mode state at each node with the CMFB's
       conductance, the cells' even-order current, the node's own even-order current against its
       swing with its rest offset, and each cell's g1 following its input common mode, all from
       block decks at the same corner (D14).
     - Testbench ``model`` in the run of ed75126: THD within 0.24 dB of the transistors' at 1.0 Vpp
       (project row ``model_thd``) and cutoff within 0.066% (row ``model_cutoff``) at every corner,
       extracted core.
   * - D11
     - No run-time count stood behind the 30-minute promise.
     - medium
     - The trim pilot on the extracted core, before any other extracted run: 1374 s of analysis and
       77,915 time points at tt, against 993 s on the schematic with the same slicers. A table of
       every deck's time.
     - ``doc/run_times.rst`` and the wall time of D7.
   * - D12
     - More mirror area raises the excess phase.
     - medium
     - No mirror was enlarged. ``gm_block`` prints each cell's excess phase at 10 kHz: 0.66 to 0.75
       degrees on the schematic and 0.78 to 0.88 extracted over the three corners, above the 0.6
       degrees that a single 1 MHz pole gives, because the signal passes two mirrors. C2 corrects
       it (D8).
     - ``gm_block`` in ``make crossings`` (``doc/crossings.rst``).
   * - D13
     - A code measured a second time for the final pair can read a count or two from its first sum,
       so a part whose code lies within that of the target fails its trim at random: three of five
       seeds on the stand-in set ``tests/cases/model_marginal.txt``.
     - high
     - Each side of the final pair may miss the target by two counts if the sum does not rise from
       c to c + 1 (failure note "Final pair read on the wrong side of the target").
     - Testbench ``logic`` in the run of ed75126 on tt, ss_cold, ff_hot and the marginal set: 60
       cases, ``failures = 0``. The engine of the commit before fails one case of the marginal set.
   * - D14
     - A common-mode fit with the node held at vcm gives about 0.2 mV of 2 kHz ripple where the
       filter has 2.6 mV, because the CMFB's sense pairs lose gain at the peaks of the swing.
     - high
     - The node's common mode is left free in the block deck, its rise fitted as a2 vo^2 + a4 vo^4,
       and its rest offset of 8.8 mV (tt) handed to the model (failure note "Model common mode from a
       held node").
     - As D10.

Rows E1 to E14 are the findings of the review of the drawn core, the model and the engine, and of
the plan's third revision. Their results come from the ``signoff run`` inside ``.ci/run`` on a clean
clone of commit 9fb6e4e, with felbiquad_gm and felbiquad_cmfb extracted from their layouts in every
instance and the bias block, the DAC and the slicers from the schematic, unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - id
     - failing case
     - severity
     - fix
     - covering run and its result now
   * - E1
     - Both nodes sat 8 to 11 mV above vcm because the fixed sources and the sinks' balance current
       came through copies of different units and drain voltages. The CMFB's sense pairs turned the
       offset into 2.5 mV of 2 kHz ripple, which set the THD at -51 dBc.
     - high
     - Balance by construction (failure note "Node common mode 8 to 11 mV above vcm"): the vbp diode
       is two units of the fixed source with its cascode, the vbtail branch one such unit into a stack
       of the tail and tail-cascode units, every tail cascoded, both halves of each pair into equal
       diodes, and each copy of the summing diode and of the sink reference one unit with its
       diode's cascode.
     - Rows cm_static (+-1 mV), cm_ripple_node1 and cm_ripple_node2 (0.5 mV), thd_target (-60 dBc)
       and thd_mismatch_target (-55 dBc, five seeds at tt and ss_cold): static common mode -0.002, 0.098 and -0.081 mV (tt, ss_cold, ff_hot), ripple 0.03 to 0.16 mV, THD -80.9, -84.4 and -78.0 dBc, worst of five seeds -55.1 dBc at tt and -55.9 dBc at ss_cold. The seeds' worst ripple is 3.1 mV at node 1 from the cells' own mirror mismatch, which the balance does not remove.
   * - E2
     - Q was 3% low, so every trimmed cutoff landed 1 to 2% low (9830, 9804, 9939 Hz) and the worst
       seed at 9750 Hz.
     - medium
     - C2's floating halves sized so that the -3 dB point with the running sampler falls on the
       -90 degree point, C1 and C2 scaled together to keep the codes in mid-range (failure note
       "Every trimmed cutoff 1 to 2% low").
     - Rows trim_cutoff_centred and trim_ac_cutoff_centred (9900 to 10100 Hz) and trim_cutoff_seeds
       and trim_cutoff_seeds_corners (9800 to 10200 Hz): production trim 9946, 9913 and 10065 Hz at codes 34, 52 and 16; ``trim_ac`` 10022, 9988 and 10065 Hz; seeds 9956 to 10041 Hz at tt, 9926 to 10001 Hz at ss_cold and 9986 to 10081 Hz at ff_hot.
   * - E3
     - The input common-mode range for +-0.5 dB was -10 to +30 mV, centred on E1's offset.
     - medium
     - CMFB2 compares node 2 with the input's common mode (E13).
     - Row gain_input_cm_wide (``gain_cm``, +-25 and +-50 mV at every corner), headroom_input_cm
       (ss_cold, +-50 mV) and thd_input_cm (tt, +-50 mV): gain within -0.007 to -0.003 dB at every corner and offset, least saturation margin 65.0 mV at +50 mV, THD -77.5 and -79.2 dBc.
   * - E4
     - ``gm_dc`` and the model's cell run on ideal sources at the DAC's outputs and an E-source in
       place of the CMFB, and the shared bias nets carry no wire load.
     - medium
     - Estimated loads of 60 to 200 fF on vbp, vbpc, vbnc, vbtail and vbtailc. The chip's own DAC and
       CMFB in those two decks are not built yet.
     - Open in ``signoff/pending`` (block_decks_chip_blocks): the decks still use the stand-ins, which
       leave the DC figures unchanged and leave the string's noise out of the model.
   * - E5
     - Code 63 read one count above the target ended in fail, while code 0 two counts under it was
       accepted.
     - medium
     - Code 63 above the target takes the final pair with code 62 and the same two-count tolerance
       (failure note "Code 63 failed where code 0 passed").
     - ``make trim-test``: 57 passed with its one listed miss, nine end-of-range cases among them.
       Testbench ``logic``: 84 cases, ``failures = 0``, among them answers of 0 and 63 and cases just beyond each end, which end in fail.
   * - E6
     - The C2 fault was caught at ss_cold only, by the code-63 cutoff.
     - medium
     - A model figure that sees Q: the ratio of the model's -3 dB frequency to its -90 degree
       frequency at the trimmed code.
     - Row model_q_ratio (``tuning``) and the fault tests/faults/c2_floating_size.patch, which now
       names that row: 1.015, 1.010 and 1.020 on the circuit; the fault reads 1.293 to 1.300 at every corner and is caught (``signoff sim`` of ``tuning`` on the patched copy, and the fault run of the CI).
   * - E7
     - The drawn cells fill 9% of their boxes.
     - medium
     - Open: the denser redraw comes with the remaining blocks' layouts. The cells were redrawn to the
       balanced netlists at about the same density.
     - felbiquad_gm 165.2 x 153.5 um, felbiquad_cmfb 151.1 x 55.9 um (``signoff run`` of
       ``signoff/felbiquad_gm.toml`` and ``signoff/felbiquad_cmfb.toml`` in the same CI run).
   * - E8
     - The published CMFB plot and rule figures showed a superseded cell.
     - medium
     - Open: plots and rule tables made by make from the build are the next piece of layout work.
       Both plots were regenerated from the redrawn cells with ``make layout-plots``.
     - ``doc/layout_gm.png`` and ``doc/layout_cmfb.png`` from the layouts of this commit.
   * - E9
     - Common-centroid order is claimed but no test reads it.
     - medium
     - Open, with the remaining layouts: a test of the placement tables with a planted AABB fault.
     - None yet.
   * - E10
     - Power-down would leave every composite pair conducting about 4.3 uA.
     - high
     - Open: power-down is not built yet. vtune and vaux must be pulled to vdd with pd.
     - None yet; the macro has no pd pin.
   * - E11
     - The running sampler lowers Q, so a cutoff read with the switch frozen in track is about 1%
       high, and centring on the plan's sign would ship parts 2% low.
     - high
     - Every cutoff row and the code search use the running sampler's averaged equivalent, 25 MOhm
       to vcm and 0.5 pF a side.
     - ``make sampler-check`` at tt, 27 C, 3.3 V: the averaged load puts the -3 dB point at 10022 Hz, the switch frozen in track at 10127 Hz, and a transient with the sampler running reads -3.01 dB at 10022 Hz (``doc/sampler.rst``).
   * - E12
     - Balancing only the last copies still left 7 to 8 nA a side, about 2 mV.
     - high
     - As E1: the whole chain from one unit each, cascoded at its diode's drain voltage.
     - As E1, and ``cmfb_block`` prints the static common mode of one extracted CMFB: -0.03, -0.02 and -0.04 mV (``signoff/felbiquad_cmfb.toml`` in the same CI run), against 6.6 mV before.
   * - E13
     - CMFB2 was kept on vcm for a wrong reason; on vcm the gain moves 0.018 dB a millivolt.
     - medium
     - CMFB2's reference pairs take inp and inn on their gates (ports refp and refn).
     - As E3; ``startup_drive`` holds the drive at 0 V for 100 us at power-up: 0.03 mV from the drive's common mode 1 ms after the supply ramp, node 2 within 5 mV of it 11 us after release (tt).
   * - E14
     - The run-time plan left no room for the new configurations.
     - low
     - The trim co-simulation uses the sampler's averaged equivalent (28% fewer points at tt, same
       code), and the input common-mode rows share one search a corner.
     - Not closed: the whole ``.ci/run`` took 43.0 minutes, 267.6 run-minutes in the filter's ``signoff run``, with ff_hot runs slowed by source-stepped operating points (``doc/run_times.rst``, ``signoff/pending``).
