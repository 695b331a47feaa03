Design review
=============

Design reviews read the plan of the stage before design work. The first worked concrete failing cases through the plan and produced ten findings, all of which changed the plan. The second added three cases. A review of the revised stage plan (sizing at the slowest corner, the stage schematic, the measured settling gap) added five more, a review of the row 6 method and the budgets five after that, and a review of the split of the stage into ``mdac`` and ``subadc`` five more. This table keeps each case with its severity, the fix, and the test or run that covers it. "Not built yet" means that the part is still on the pending list, together with the check that will cover the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The estimator's weights stop on the 8-bit backend's grid, because the residue moves in 1.95 mV steps and the noise hardly dithers it. Calibrated SNDR came out between 46.5 dB and 56.5 dB.
     - serious
     - A digital dither of one backend LSB on the comparison levels of the estimator.
     - ``tests/test_calibration.py::test_gain_swept_over_one_percent_holds_row_6`` runs the behavioural converter with the sized capacitors, the sizing's track error, 8 mV comparator offsets and 250 µV of noise at stage gain errors of −1, −0.5, 0, +0.5 and +1 %, seeds 1 and 2, and holds each point at 56 dB calibrated. The study in ``doc/estimator.md`` shows the dither at work: without it the sized capacitors lose 6 dB to the calibration. Row 6 on weights measured from the stage schematic holds at tt, ss and ff over ten mismatch samples each in ``signoff run`` (worst 57.96 dB calibrated, doc/estimator.md).
   * - 2
     - The input transmission gate cannot follow a moving input at ss, −40 °C and 1.62 V. Its resistance changes by two orders of magnitude with the signal level.
     - serious
     - The input band is limited to steps and 100 kHz, and the input switch is sized for step settling, 62 dB sampled SINAD and the comparator disagreement at that crossing.
     - Sizing rule 4 sizes the input gate for the three conditions at that crossing (199.45/398.9 µm of nfet and pfet per side for Ceq = 1.311 pF, bound by the SINAD, shared over the sixteen units of a side in the stage schematic), with ``tests/test_switches.py`` against hand calculations. The 62 dB is the model's prediction: the built gate fails it on a full-scale 100 kHz sine at that crossing. The ``track`` bench with its goals and its run at the crossing are not built yet.
   * - 3
     - Small-signal benches have no operating point on nodes set by stored charge, so ``.ac`` linearises an amplifier that sits at a rail.
     - serious
     - Such nodes get a source at their switched steady-state voltage behind a large resistor, and each bench stops when the output common mode or differential output is out of range.
     - ``amp_ac`` (hold capacitors of the output CMFB, operating-point check), and the stage's ``noise``, ``psrr`` and ``gain`` testbenches, which hold the summing nodes behind 1 TΩ at the voltage that nulls the output and keeps their common mode at VCMI, and fail when the output common mode leaves 0.8 V to 1.0 V or the differential output exceeds 10 mV at an operating point (``tests/test_small_signal.py``, just inside and past each limit). ``noise`` at tt, ss and ff in ``signoff run``, and on 10 mismatch samples at tt (``signoff sim signoff/stage.toml noise --schematic --samples 10``), where the differential output stays within 0.5 mV. Finding 16 moved the weights of row 6 from a transient to a one-point ``.ac`` behind the same holds, with the operating-point check at each sample. The one-hot weight transient stays as the second simulation: ``make weights`` in CI holds it against the ``.ac`` weights at tt on mismatch seed 1, within 0.2 of the deviation sigma on every element.
   * - 4
     - The amplifier is open loop in phase 1, so a 2 mV offset starts every amplify phase from a rail.
     - serious
     - The outputs are shorted in phase 1. We also short the first-stage outputs, because the output short alone lets the first stage rail and the common mode sag.
     - The ``reset`` bench and its goal of at most 100 mV at tt, ss and ff, with 5 mV (three sigma of resamp's offset) at the input. The ``settle`` bench on the stage schematic starts each amplify phase from that reset and carries three sigma of the offset in its input (row 2 at tt, ss and ff in ``signoff run``).
   * - 5
     - A patch that opens the amplifier output cannot fail row 2, since the static output reads as settled.
     - serious
     - The cut is inside ``resamp``, between the second stage and its output pins.
     - The ``open_amp_output`` fault, which must fail row 1. Finding 19 dropped its second entry on row 6. The cut sits inside ``resamp``, where row 1 already catches it, and the specification asks for one row.
   * - 6
     - CI does not end within 60 minutes on two cores.
     - serious
     - CI is budgeted in core-minutes, weights are measured in one ngspice session per sample, and the estimator loop is table-driven.
     - The CI time on eight cores and on two, stated at every landing.
   * - 7
     - The track-phase noise left out CF and Cp, so it came out 15 % low.
     - major
     - Sizing rule 1 uses 2kT(Ceq + CF + Cp)/Ceq².
     - ``tests/test_sizing.py`` holds the track-phase formula against a hand calculation. ``make crosscheck`` holds it against the track part of the stage's ``noise`` bench at tt (91.3 µV predicted, 85.6 µV measured, a ratio of 1.07), and the amplify-phase prediction against the other part (0.99). ``tests/test_sizing.py`` plants a factor of 2 either way in each.
   * - 8
     - A four-input comparator stops being differential at the outer thresholds, where one pair is cut off.
     - major
     - Each comparator samples its threshold on small capacitors, so its latch always works at one common mode.
     - The ``offset`` bench holds the comparator at k = 15 with both taps behind the sized ladder's largest source resistance (41.2 kΩ), and row 5 runs it on 40 mismatch samples at tt, ss and ff in ``signoff run`` on the extracted comparator, and again at threshold 0 for comparator 8 (``comparator_offset_middle``): 4.97, 4.64 and 5.60 mV at comparator 15 and 5.07, 4.45 and 5.56 mV at comparator 8 at commit 9a7e360 (doc/comparator.md). The ``subadc`` bench runs all fifteen on the ladder, with no wrong decision at any corner. ``make crossings`` runs both at the six crossings.
   * - 8a
     - Found after sign-off: at threshold 0 the 1/2 µm input gates turned the latch's kick into offset, 8.35 mV sigma over 400 samples.
     - serious
     - Input gates with the MDAC's C/W, 4.3/8.6 µm.
     - ``comparator_offset_middle`` and ``make mc-long`` (5.84 mV).
   * - 8b
     - Found after sign-off: at the slow and cold crossing standard input pfets left comparator 8 at 14.3 mV sigma.
     - minor
     - Low-VT input pfets, 0.35 µm long.
     - ``comparator_offset_cold`` (4.12 mV).
   * - 9
     - The residue equation halved the DAC term under the ±1/2 select convention.
     - minor
     - Vo = gA (Vin − Σ Δ_i x_i) with x_i = ±1/2 everywhere.
     - ``tests/test_calibration.py::test_residue_by_hand`` holds the behavioural residue at six hand-worked points of both signs (−0.4 at Vin = 0.9 with every select high, +0.1 with the PN low), and ``test_residue_of_one_unequal_element`` at an element 8 % high. The plain Python reference of the loop, written from (6) and (7), gives the same digitised residue as the vectorised model on a sine (``test_vectorised_conversions_match_the_reference_on_a_moving_input``).
   * - 10
     - The items of the stage-current budget did not add up to the stated total.
     - minor
     - The total is corrected, and the sizing report adds it up from the sized currents.
     - The sizing report adds the stage current up from the sized branches and fails the sizing above the row 3 limit, with ``tests/test_sizing.py`` 0.1 uA either side of it. The cells not sized yet enter with the plan's estimates.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, −40 °C and 1.62 V both devices of a transmission gate at 0.9 V are nearly off. A CF switch or output short sized at 85 °C is then about 40 times weaker, so the residue does not settle and the phase-1 short no longer clears the outputs.
     - serious
     - In ``resamp`` the first-stage short keeps the second stage out of saturation. The shorts and the summing-node reset are sized at the slow and cold crossing, the output short for a phase-1 gain of 1 and the reset as a transmission gate.
     - CF is tied to the opposite output, so no CF switch exists. ``settle`` at that crossing hardly moves the summing nodes, so ``step`` shows the shorts clearing the outputs after a full-scale step: the stretch row ``step_recovery_cold`` in ``signoff run`` and its case in ``make crossings`` (doc/stage.md, Step recovery). ``reset`` at that crossing in ``make crossings``.
   * - 1a
     - Found after sign-off: at ss, −40 °C, a full-scale input step left 4.4 to 11 mV in the next residue.
     - serious
     - Summing-node reset made a transmission gate; shorts sized for phase-1 gain 1.
     - ``step_recovery_cold`` and ``make crossings`` (0.024 mV).
   * - 2
     - No row drives the DAC from the extracted comparators, so swapped comparator inputs, or a comparator slower than the 25 ns before the selects are due, pass every row.
     - serious
     - The 25 ns after PHI1E falls are split into 15 ns for the comparator decision and 10 ns for the DES and the select drivers, as stated in doc/stage.md.
     - The ``offset`` bench prints the decision time for 1 mV past the trip point, and a goal holds it to 15 ns at tt, ss and ff on the comparator's schematic. It is 11.2 ns at the slow and cold crossing (doc/comparator.md). ``power`` on ``stage`` derives X from the fifteen decisions through the testbench's DES with its 10 ns, at tt, ss and ff and at the slow and cold crossing, with inputs on both sides of every threshold's neighbours, and counts wrong decisions and the margin to PHI2 (doc/stage.md). It runs the comparator's schematic until ``subadc`` is laid out, so the extracted D is still open (``vetstage:review:subadc_to_dac``).
   * - 3
     - The input common mode is not specified. A sensor at 1.0 V moves the summing node down by 76 mV, which at ss and −40 °C leaves the tail of the plan's amplifier almost no headroom.
     - serious
     - The stage's input common mode is specified as 0.9 V ± 0.1 V in doc/stage.md. ``resamp`` was checked with its input common mode 76 mV low at that crossing, and VCMI is left to the sizing tool.
     - The sizing now chooses VCMI (0.80 V) from the tail and pair headroom at the ends of the range. The stretch row ``settling_input_common_mode`` runs ``settle`` at 0.8 V and 1.0 V at tt, ss and ff with its goal in CI, and ``make crossings`` runs both ends at ss, −40 °C, 1.62 V. With its input 79 mV below the 0.80 V VCMI at that crossing, resamp keeps 84.5 dB and an output common mode of 0.898 V against the 0.85 V goal, with its tail drain at 0.056 V (an ngspice run of amp_ac on the schematic of the current sizing).

Review of the stage plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A switch in series with CF sits inside the amplify loop. Sized at the slow and cold crossing it may be 123 kΩ, and its pole then sits next to the loop crossover.
     - serious
     - CF is tied to the opposite output and reset by resamp's shorts, so no switch is in the loop.
     - ``settle`` at ss, −40 °C, 1.62 V after the opposite residue and for a residue of 0.15 V (``make crossings``), and the stretch row ``settling_small_residue`` at ss in CI.
   * - 12
     - With only the output short in phase 1, an amplifier offset rails the first stage and one second-stage device carries 3.6 times its share.
     - serious
     - resamp shorts its first-stage outputs in phase 1 as well.
     - The ``reset`` bench with 5 mV at the input, and the ``power`` bench on 10 fixed-seed mismatch samples at tt (the stretch row ``supply_current_mismatch`` with its goal at the row 3 limit, in ``signoff run``), which draw 81.9 µA to 90.6 µA against 88.1 µA without mismatch.
   * - 13
     - The current budget was out of date, and the clock and switch gates were missing from it.
     - major
     - The clocks enter through the stage's own buffers, and the sizing adds C·VDD·f at 1.98 V of every clocked gate to the current it minimises.
     - The sizing report's current table by source, and the ``power`` bench, whose clocks enter through the stage's buffers, at tt, ss and ff (row 3 in ``signoff run``: 88.1, 88.2 and 87.5 µA on the schematic, against 98.6 µA predicted). doc/stage.md compares each source with its prediction.
   * - 14
     - The same select on both sides sends unit i of each side to the same reference, so the DAC cancels, and ``settle`` compares two clipped values.
     - major
     - The N side takes the complement of X_i, and ``settle`` holds its 2 µs value within 1 % of gA (Vin − Σ Δ_i x_i) and fails when an output leaves 0.4 V to 1.4 V.
     - ``tests/test_stage_netlist.py`` (opposite references for both values of X_i), ``tests/test_settle.py`` (the 1 % check just inside and past, the window at both ends), and ``settle`` in ``signoff run`` with its stretch row ``settle_gain_error``.
   * - 15
     - A unity-gain-frequency cross-check within 1.4 times cannot protect row 2.
     - minor
     - The predicted unity-gain frequency must be within 10 % of ``.ac`` at tt and ss, and the settling target of the sizing keeps room for that error.
     - ``make crosscheck`` in CI (1.06 at tt, 1.05 at ss), with ``tests/test_sizing.py`` just past 10 % in both directions and a planted factor of 2.

Review of the row 6 method and the budgets
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Weights taken from the operating point of each select pattern are all equal, because a DC operating point holds no charge, and the transient route alone costs three times the budget per sample.
     - serious
     - A one-point ``.ac`` at 1 kHz at each pattern's operating point, with the reference pair driven as in ``gain`` and the 1 TΩ holds. The one-hot transient is the second simulation.
     - The ``sndr`` bench in ``signoff run`` (ten samples at tt, ss and ff), with ``tests/test_sndr.py`` on a stand-in stage of known elements, and ``make weights`` in CI.
   * - 17
     - A comparison of the two weight routes without mismatch compares zeros, so a factor of 2 or a swap passes.
     - serious
     - Compare at tt on one fixed mismatch seed, every element's deviation within 0.2 of its predicted sigma.
     - ``make weights`` in CI (tt, seed 1, largest difference 0.007 sigma on the schematic, 0.009 sigma on the ``mdac`` schematic with the inputs through 1 kΩ at commit 3538dfc), and ``tests/test_weights.py`` with a planted factor of 2, a swap of two elements in both orders, and cases just inside and past the bound.
   * - 18
     - Only the sum of unit i on both sides is observable, so a window around the unit sigma would fail an intact stage.
     - major
     - The spread of each element about its own mean is held within 1.4 either way of σu·sqrt(15/32), the sigma of that sum less the mean step.
     - ``make weight-spread`` in CI pools the elements of the ten samples of each corner (ratios 0.98 to 1.01 of the prediction), and ``make mc-long`` holds every element over 200 samples per corner. Ten samples alone scatter one element's sigma by a quarter, so each element is held only in the long run. ``tests/test_weights.py`` plants ratios just past 1.4 both ways, pooled and for one element at either end of the array.
   * - 19
     - The CI budget could not close with serial steps and three faults on row 6.
     - serious
     - 120 core-minutes, 25 minutes on 8 cores and 90 on 2, pytest spread over the cores, and the opened amplifier output caught by row 1 alone.
     - ``make test`` runs pytest on every core (pytest-xdist). The ``flipped_update`` fault fails row 6, and ``open_amp_output`` names row 1 alone. The CI time and core-minutes are stated at every landing.
   * - 20
     - Benches started in the steady state would pass a CMFB that cannot leave its power-up state.
     - major
     - A ``startup`` bench per corner from the plain operating point, with a conversion limit and a goal on the common-mode step, also at the slow and cold crossing. The steady-state values are derived per corner and sample.
     - The ``startup`` bench and its stretch row in ``signoff run`` (at rest after 18 conversions at tt, ss and ff), its run at the slow and cold crossing in ``make crossings`` (at rest after 19), and ``tests/test_startup.py``. ``settle`` and ``power`` derive their start from the run's own operating point, so each corner and sample gets its own.

Review of the stage split
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Rows 2 and 4 held on ``mdac`` and compared with ``stage`` only at tt would never hold the binding rows on the whole stage at ss and ff, where the wiring between the blocks and the sub-ADC's load on the clock buffers matter most.
     - serious
     - Rows 2, 3 and 4 and the PSRR stay on ``stage`` at tt, ss and ff. The same decks run on ``mdac`` for the stretch variants, mismatch samples and faults, and the equivalence compares the two cells at every corner, ``noise`` included.
     - ``settle``, ``noise``, ``psrr`` and ``power`` on ``stage`` and ``settle_mdac``, ``noise_mdac``, ``psrr_mdac`` on ``mdac`` at tt, ss and ff in ``signoff run``, and ``make equivalence`` in CI (at commit 7fe936b the settling errors differ by at most 0.000035 points and the noise by at most 0.09 %). ``tests/test_equivalence.py`` plants differences just inside and past each bound in both directions and wrong pairings of corner and cell.
   * - 22
     - Holding the gain error of ``settle`` to 0.002 % between the cells would fail an intact stage, because that figure moves by up to 0.010 % with the integration settings and the step history.
     - major
     - The gain and the weights are compared from the ``.ac`` weight run, which has no step history. The settling error keeps its 0.001 % bound.
     - ``make equivalence`` compares the ``.ac`` gain and every element's weight of mismatch samples 1 and 2 (``weights_stage`` on ``stage``, ``sndr`` on ``mdac``) within 0.2 of the element deviation sigma, and never the gain of ``settle``. ``tests/test_equivalence.py`` holds the bound just inside and past in both directions, with the worst element picked in both orders.
   * - 23
     - With ideal sources at the inputs the comparators' load and kickback land on ideal nodes, so the equivalence is blind to them, and no bench measured the order of the summing-node switch opening and the comparators firing.
     - major
     - Every bench that drives the stage's inputs does so through 1 kΩ a side. ``power`` on ``stage`` measures the edge order with a goal of at least 0 ns at every corner, and once at the slow and cold crossing.
     - ``cells.source()`` in every stage and ``mdac`` testbench, the stretch row ``edge_order`` of ``power`` in ``signoff run`` (0.17 ns to 0.27 ns at tt, ss and ff at commit 7fe936b), its run at the slow and cold crossing in ``make crossings``, and ``tests/test_power.py`` with two tails at unequal delays in both orders and a late switch gate either side of 0 ns.
   * - 24
     - A bench without real decisions would let a swapped or late decision pass where the residue still fits the output range, and the shared clock generator adds a logic path that no bench timed.
     - major
     - ``power`` uses inputs half a threshold step from the thresholds, counts the decisions that disagree with the stimulus and prints the time from the last X edge to PHI2. ``subadc`` measures the row's decision time from PHI1E to the slowest D at 1 mV past its trip point.
     - The stretch rows ``decisions`` (none at tt, ss and ff) and ``select_margin`` (11.9 ns to 12.2 ns) of ``power`` and ``row_decision_time`` of ``subadc`` (4.2 ns to 4.8 ns) in ``signoff run`` at commit 7fe936b; ``tests/test_power.py`` with a planted swap of D13 and D14 and a late DES, and ``tests/test_subadc.py`` with two slow comparators in both orders. The row's decision time misses its 15 ns at the slow and cold crossing (20.5 ns, comparator 8), which ``signoff/pending`` lists. The shared clock generator is not built yet; each comparator keeps its own window latch.
   * - 25
     - The budget left out ``track`` on ``stage`` and ran the mismatch samples of ``power`` on the flat stage, and the 100 µA aim could not be met with the first row.
     - minor
     - ``track`` is counted, the mismatch samples of ``power`` and ``psrr`` run on ``mdac`` with the sub-ADC's allowance, and the shared clock generator must bring the sub-ADC to 27 µA.
     - ``supply_current_mismatch`` and ``psrr_mismatch`` on ``mdac`` in ``signoff run``, the CI time in each closing note, and row 3 on the whole stage (90.1 µA to 94.1 µA on the schematics at commit 7fe936b). ``track`` and the shared clock generator are not built yet (``signoff/pending``).
