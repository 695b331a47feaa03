Design review
=============

Two design reviews read the plan of the stage before design work. The first worked concrete failing cases through the plan and produced ten findings, all of which changed the plan. The second added three cases. This table keeps each case with its severity, the fix, and the test or run that covers it. "Not built yet" means that the part is still on the pending list, together with the check that will cover the case.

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
     - Not built yet: a gain sweep of ±1 % with fixed seeds, each point holding row 6 (``vetstage:estimator:*``).
   * - 2
     - The input transmission gate cannot follow a moving input at ss, −40 °C and 1.62 V. Its resistance changes by two orders of magnitude with the signal level.
     - serious
     - The input band is limited to steps and 100 kHz, and the input switch is sized for step settling, 62 dB sampled SINAD and the comparator disagreement at that crossing.
     - Sizing rule 4 sizes the input gate for the three conditions at that crossing (104.75/209.5 µm, bound by the SINAD), with ``tests/test_switches.py`` against hand calculations. The ``track`` bench with its goals and its run at the crossing are not built yet.
   * - 3
     - Small-signal benches have no operating point on nodes set by stored charge, so ``.ac`` linearises an amplifier that sits at a rail.
     - serious
     - Such nodes get a source at their switched steady-state voltage behind a large resistor, and each bench stops when the output common mode or differential output is out of range.
     - ``amp_ac`` (hold capacitors of the output CMFB, operating-point check). The weight transient of row 6 is not built yet.
   * - 4
     - The amplifier is open loop in phase 1, so a 2 mV offset starts every amplify phase from a rail.
     - serious
     - The outputs are shorted in phase 1. We also short the first-stage outputs, because the output short alone lets the first stage rail and the common mode sag.
     - The ``reset`` bench and its goal of at most 100 mV at tt, ss and ff. The ``settle`` bench from a three-sigma offset is not built yet.
   * - 5
     - A patch that opens the amplifier output cannot fail row 2, since the static output reads as settled.
     - serious
     - The cut is inside ``resamp``, between the second stage and its output pins.
     - The ``open_amp_output`` fault, which must fail row 1. Its row 6 entry waits for the ``sndr`` bench.
   * - 6
     - CI does not end within 60 minutes on two cores.
     - serious
     - CI is budgeted in core-minutes, weights are measured in one ngspice session per sample, and the estimator loop is table-driven.
     - The CI time on eight cores and on two, stated at every landing.
   * - 7
     - The track-phase noise left out CF and Cp, so it came out 15 % low.
     - major
     - Sizing rule 1 uses 2kT(Ceq + CF + Cp)/Ceq².
     - ``tests/test_sizing.py`` holds the track-phase formula against a hand calculation, and ``make crosscheck`` holds the amplifier's predicted output noise against ``.noise``. The track-phase noise against ``.noise`` waits for the stage's ``noise`` bench (``vetstage:review:track_noise``).
   * - 8
     - A four-input comparator stops being differential at the outer thresholds, where one pair is cut off.
     - major
     - Each comparator samples its threshold on small capacitors, so its latch always works at one common mode.
     - Not built yet: row 5 at k = 15.
   * - 9
     - The residue equation halved the DAC term under the ±1/2 select convention.
     - minor
     - Vo = gA (Vin − Σ Δ_i x_i) with x_i = ±1/2 everywhere.
     - Not built yet: the behavioural model's residue test against a hand calculation.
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
     - In ``resamp`` the first-stage short keeps the second stage out of saturation, so the output short has little to clear. The CF switches are to be sized at the slow and cold crossing, with ``settle`` run there after a conversion of the opposite residue.
     - ``reset`` at ss, −40 °C, 1.62 V on the schematic: 33 mV against the 100 mV goal (``signoff sim signoff/stage.toml reset --schematic --corner ss --at temp=-40``). Sizing rule 4 sizes the CF switches at that crossing, which gives the NMOS to VCM 50 µm (``make size``, build/sizing/report.md). The switches are not drawn yet, and ``settle`` is not run there (``vetstage:review:cf_switch_cold``).
   * - 2
     - No row drives the DAC from the extracted comparators, so swapped comparator inputs, or a comparator slower than the 25 ns before the selects are due, pass every row.
     - serious
     - The 25 ns after PHI1E falls are split into 15 ns for the comparator decision and 10 ns for the DES and the select drivers, as stated in doc/stage.md.
     - Not built yet: a bench that derives X from the extracted D through a DES model with that delay, around every threshold, at every corner and at the slow and cold crossing (``vetstage:review:subadc_to_dac``).
   * - 3
     - The input common mode is not specified. A sensor at 1.0 V moves the summing node down by 76 mV, which at ss and −40 °C leaves the tail of the plan's amplifier almost no headroom.
     - serious
     - The stage's input common mode is specified as 0.9 V ± 0.1 V in doc/stage.md. ``resamp`` was checked with its input common mode 76 mV low at that crossing, and VCMI is left to the sizing tool.
     - ``amp_ac`` at ss, −40 °C, 1.62 V with VCMI at 0.674 V kept 83.5 dB, but its output common mode fell to 0.83 V, below the 0.85 V of the goal (an ngspice run of the bench on the schematic netlist of the tool-sized amplifier). ``settle`` at both ends of the range is not built yet (``vetstage:review:input_common_mode``).
