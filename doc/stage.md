# Stage

The stage is the first pipeline stage: the MDAC and its sub-ADC. Each side of the MDAC has sixteen DAC units and four CF units of cap_mim_m3_1 in `capdac`, all with their top plates on the summing node, and `resamp` amplifies the residue. In the track phase every bottom plate follows its input through a transmission gate while the summing nodes sit at VCMI. In the amplify phase each bottom plate goes to VREFP or VREFN by its select, and CF closes the loop. The residue is VOUTP − VOUTN = gA (Vin − Σ Δ_i x_i) with x_i = +1/2 when X_i is high, Δ_i = 2 C_i / Σ C_j and gA = Ceq/CF = 4. The sub-ADC's fifteen comparators decide on the same input when PHI1E falls, and a DES outside the stage turns their decisions D[14:0] and a PN bit into the selects X[15:0].

`vetstage emit` draws three cells from the sizing result. `mdac` holds `capdac`, the switches, the select logic, the clock buffers and `resamp`. `subadc` holds the 32-segment threshold ladder and the fifteen comparators (doc/comparator.md). `stage` places the two side by side, joins their inputs, references and supplies, and clocks the row from the MDAC's buffered clocks, so the row's clock charge is drawn from the stage's VDD. None of the three is laid out yet, so every figure below is from their schematics, with `resamp`, `capdac` and the comparator as schematics too.

## Ports

| Port | Direction | Purpose |
|---|---|---|
| VINP, VINN | in | differential input, common mode 0.9 V ± 0.1 V |
| VOUTP, VOUTN | out | residue |
| VREFP, VREFN | in | DAC references and ladder ends, 1.4 V and 0.4 V |
| VCM | in | output common mode and the comparators' latch-input reset, 0.9 V |
| VCMI | in | amplifier input common mode, chosen by the sizing (0.80 V) |
| IBIAS | in | 5 µA into resamp's bias diode |
| PHI1, PHI1E, PHI2 | in | non-overlapping clocks, active high |
| X0 to X15 | in | DAC selects from the DES, high for +1/2 |
| D0 to D14 | out | comparator decisions, D(k−1) high when the input lies above (k − 8)·125 mV |
| VDD, VSS | supply | 1.8 V and ground |

`mdac` has the same ports less D0 to D14, and brings out its buffered clocks PHI1D, PHI1B, PHI1ED, PHI2D and PHI2B, which `stage` wires to the sub-ADC's PHI1, PHI1B, PHI1E, PHI2 and PHI2B. `capdac` has a VSS port that no schematic device uses, because its layout carries a ring of dummy units on VSS whose coupling to the plates must reach the stage's ground.

## Switches and select logic

Every unit of a side has its own three bottom-plate switches: a transmission gate to the input on the buffered phase 1, a PMOS to VREFP and an NMOS to VREFN. The input gate that the sizing gives for a whole side is shared out over its sixteen units. A NAND of phi2 and the select drives the PMOS and a NOR of phi2b and the select drives the NMOS, so neither reference switch can close outside phase 2. The N side takes the complement of X_i from an inverter per unit, so unit i of the two sides always goes to opposite references. With the same select on both sides the DAC would cancel.

The summing nodes go to VCMI through a transmission gate, an NMOS on the buffered PHI1E and a PMOS twice as wide on phi1eb, which opens 5 ns before the input gates for bottom-plate sampling. An NMOS alone would do at the operating point, but after a full-scale input step it cannot pull a summing node back down from 1.5 V at the slow and cold crossing (see "Step recovery" below).

CF is tied to the opposite output, with no switch in series. In phase 1 it is reset by resamp's output and first-stage shorts while the summing node sits at VCMI. The other arrangement puts CF's output plate behind a phase-2 switch and holds it at VCM in phase 1. That switch sits inside the amplify loop, and at the slow and cold crossing its pole would sit near the loop crossover (design review of the stage plan, finding 11). We built the tied arrangement only and ran `settle` at that crossing after a conversion of the opposite residue and for a small residue (below). It passes, so the switched arrangement was not drawn. Note that `settle` moves each bottom plate by at most one reference step, so its summing nodes hardly move and it does not show how the shorts clear the outputs after an overdrive. The `step` bench does, and the shorts are sized for it.

## Clock buffers

The three clock inputs enter through the MDAC's own inverter chains, which make PHI1D, PHI1B, PHI1ED, phi1eb, PHI2D and PHI2B. Every switch gate of the stage, the comparators' included, is therefore driven from the stage's VDD, and its charge is drawn from the stage's supply. The buffered true clocks are not named phi1 and phi2, because SPICE ignores case and those names would join the input ports. The sizes are in spec/stage.toml under `[cells.clock_buffer]`. The sub-ADC adds the gates of fifteen comparators to PHI1D, PHI1B, PHI1ED, PHI2D and PHI2B, and the chains were not resized for it. With the row on them, at ss, −40 °C and 1.62 V, every buffered clock still rises and falls (10 % to 90 %) within 0.6 ns, the slowest being PHI1D rising in 0.59 ns (an ngspice run of the stage's settle deck at that crossing with edge measurements added, at commit 0cd394c).

## Input common mode

The differential input is specified at a common mode of 0.9 V ± 0.1 V. The sampling capacitors carry the input common mode into the amplify phase, where the references average 0.9 V, so a common mode of 1.0 V moves the summing nodes down by 0.1 V × Ceq/(Ceq + CF + Cp), about 79 mV. The sizing chooses VCMI so that the tail of resamp keeps its headroom at both ends of that range, but no higher than the summing-node NMOS alone allows at the slow and cold crossing, where it is nearly off near 0.9 V. That gives 0.80 V.

## Timing after PHI1E falls

The selects X are due 25 ns after PHI1E falls. Of that time the comparator gets 15 ns from the falling edge to a settled latch output, and the DES with the select drivers gets 10 ns. The `power` bench of the whole stage runs that chain closed (below) and prints two timing figures. `select_margin_ns` is the time from the last X edge of a conversion to PHI2 rising, and `edge_order_ns` the time from the summing-node switch gate (PHI1ED) falling through half the supply to the first comparator tail turning on. The second must stay positive, because a comparator that fires while the MDAC still samples kicks its charge into the sampled input (finding 23 of the review of the stage split). The bench takes the earliest of the fifteen tails in every conversion, which bounds the farthest one.

## Settling (row 2)

The `settle` testbench (`xschem/tb_stage_settle.sch`, netlisted to build/benches/settle.spice) runs two conversions of alternating residues, then the largest negative residue, then the largest positive one with a last amplify phase of 2 µs. resamp's CMFB starts in its switched steady state (see below), so the two conversions are enough. The settling error is the difference between the residue 200 ns into that phase and at 2 µs, in percent of the 2.0 V full scale. The largest residue is 0.85 V, which stands for an ideal 0.5 V plus a comparator error of 87.5 mV that the redundancy absorbs. A full 1 V would put an output within a few millivolts of the window below, because resamp resets its outputs about 20 mV above VCM.

The run fails with an `Error:` line when the 2 µs value is more than 1 % from gA (Vin − Σ Δ_i x_i) computed from the bench's own stimulus, when an output leaves 0.4 V to 1.4 V in the last two amplify phases, or when the output common mode still moves by more than 1 mV per conversion. The input offset of resamp is represented by three sigma of it, as a differential shift of the input referred through (Ceq + CF + Cp)/Ceq. The sigma is 1.65 mV, from `op_offset_mv` of amp_ac over 30 fixed-seed mismatch samples at tt on the schematic (`signoff sim signoff/stage.toml amp_ac --schematic --samples 30`). That run was made on an earlier sizing of resamp (the same units, VCMI at 0.81 V, Cc 9 % larger). The same command on the current resamp gives 1.54 mV, so the bench keeps the larger value. The phase-1 state that the offset leaves is covered by the `reset` bench, which puts 5 mV (three sigma) at resamp's input.

### Results

`signoff run signoff/stage.toml` runs `settle` on `stage` at tt, ss and ff for row 2, and the same deck on `mdac` (`settle_mdac`) with the stretch variants, on the schematics, because neither cell has a layout yet. Row 2 stays on the pending list until the extracted stage meets it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling error on `stage` (row 2, at most 0.05 %) | 0.000605 % | 0.00893 % | 0.000045 % |
| Settling error on `mdac` | 0.000615 % | 0.00899 % | 0.000045 % |
| `mdac`, input common mode at 0.8 V | 0.00037 % | 0.0069 % | 0.000095 % |
| `mdac`, input common mode at 1.0 V | 0.00156 % | 0.0144 % | 0.0001 % |
| `mdac`, residue of 0.15 V (ss only) | | 0.00061 % | |
| Gain error of the 2 µs value on `stage` against gA (Vin − Σ Δ_i x_i) | −0.033 % | −0.102 % | −0.032 % |
| Lowest and highest output on `stage` | 0.485 V, 1.361 V | 0.482 V, 1.357 V | 0.486 V, 1.365 V |

These are from `signoff run signoff/stage.toml` at commit 63d221b. The integration settings of the transient benches are described under "Transient accuracy" below. Every bench that drives the inputs now does so through 1 kΩ a side. The MDAC's settling error at ss was 0.006645 % from ideal sources at commit 1b4626a and is 0.00663 % through 1 kΩ, so the source resistance barely moves it.

The input common-mode rows and the small residue are stretch rows of our own, each held by a goal at the row 2 limit (`signoff/stage.toml`). The sizing predicted 0.0008 %, 0.0067 % and 0.00002 % for the schematic at the three corners (build/sizing/report.md), so the model is within a factor of 1.4 at ss, where the row is decided. The summing-node transmission gate and the nulling resistor of the step mend (below) took the ss figure from 0.0066 % to 0.0089 %.

The same bench ran once at the crossings, outside CI (`make crossings` at commit a836a45, which writes build/crossings/stage.md), on the schematic of the whole stage, with the kit's model sections:

| Crossing | Case | Settling error | Gain error | Lowest and highest output |
|---|---|---|---|---|
| slow and cold (ss, −40 °C, 1.62 V) | plain | 0.00012 % | −0.209 % | 0.483 V, 1.359 V |
| slow and cold | input common mode 0.8 V | 0.00002 % | −0.192 % | 0.492 V, 1.368 V |
| slow and cold | input common mode 1.0 V | 0.0022 % | −0.218 % | 0.433 V, 1.310 V |
| slow and cold | residue 0.15 V | below 0.00001 % | 0.038 % | 0.834 V, 1.011 V |
| fast and hot at low supply (ff, 85 °C, 1.62 V) | plain | 0.0012 % | −0.074 % | 0.486 V, 1.361 V |
| typical devices, passives high (hh) | plain | 0.0021 % | −0.045 % | 0.485 V, 1.361 V |
| typical devices, passives low (ll) | plain | 0.000015 % | −0.057 % | 0.485 V, 1.362 V |
| resistors high, capacitors low (hl) | plain | 0.00001 % | −0.056 % | 0.485 V, 1.362 V |
| resistors low, capacitors high (lh) | plain | 0.0016 % | −0.052 % | 0.485 V, 1.361 V |

At the slow and cold crossing the same run gives the whole stage's `power` no wrong decisions, a select margin of 6.65 ns and an edge order of 0.33 ns, and `startup` on `mdac` comes to rest after 19 conversions at 0.920 V.

Every crossing holds row 2 with a wide margin. The gain error grows to about −0.2 % at the slow and cold crossing, where the high output leaves about 0.26 V across the second-stage PMOS load at 1.62 V. It stays well inside the bench's 1 %, and the estimator removes a static gain error, but it is the first figure to watch when the output range grows.

### Starting in the switched steady state

From the plain operating point resamp's CMFB holds no charge, the outputs sit near 0 V, and the CMFB closes about a third of the gap per conversion. The transient benches used to spend most of their time there: 24 conversions before the measured pair in `settle` and 20 in `power`. They now start the CMFB where the switched loop ends up. In that state the hold capacitors (ctrl to each output) carry VCM − vbref, the charge that the sampling capacitors bring each phase 1, so the CMFB moves no charge. A source of the output common mode less VCM plus vbref drives ctrl through a switch that opens 1 ps into the run (`steady_start` in `src/vetstage/templates/benches/conversions.j2`). The operating point therefore solves the amplifier and its CMFB together at the run's own corner, temperature and mismatch sample. `settle` keeps two conversions before the measured pair and `power` four, and the common-mode step check (at most 1 mV per conversion) still guards the measured conversions.

| Figure at tt | Started from the operating point (24 and 20 conversions) | Started in the steady state (2 and 4 conversions) |
|---|---|---|
| Settling error | 0.00035 % | 0.00035 % |
| Gain error of the 2 µs value | −0.042244 % | −0.042244 % |
| Common-mode step of `settle` | 0.0605 mV | 0.3685 mV |
| Row 3, supply current | 88.084 µA | 88.084 µA |
| Common-mode step of `power` | 0.2812 mV | 0.1851 mV |
| ngspice time of `settle`, one core | 428 s | 122 s |
| ngspice time of `power`, one core | 376 s | 173 s |

The old figures are from the decks of commit 9602452 under `signoff sim` (settle at tt and ss, power at tt), the new ones from `signoff run signoff/stage.toml` at commit 6398bb8. The times are the user and system time of ngspice on the sign-off decks at tt, run again seven at a time on the 8-core development machine, so they are longer than on an idle machine. At ss, where row 2 is decided, the settling error was 0.006415 % before and is 0.00641 % now. The larger common-mode step of `settle` is the residue pattern's own pull on the common mode, which two conversions do not finish. Across every run of that sign-off, the largest step was 0.68 mV in `settle` and 0.60 mV in `power`, both at ff. With the integration settings below (commit 575add9) they are 0.33 mV and 0.26 mV.

### Transient accuracy

`power`, `settle` and `startup` hold ngspice's local truncation error at trtol = 1 instead of the default 7 (`accuracy` in `conversions.j2`), and bound the step at 5 ns in `power` and `startup` and at 2 ns in `settle`. They used to run at the default with a 0.5 ns bound. At ff that was not enough. The output common mode of `power` moved by 0.58 mV per conversion at a 0.5 ns bound, by 1.47 mV at 0.25 ns and by 1.71 mV at 1 ns, 2 ns and 5 ns, and its highest output lay 16 mV to 25 mV below the value that tighter settings agree on. With trtol = 1 the same deck gave 0.34 mV at a 0.5 ns bound and 0.26 mV at 5 ns, with highest outputs 0.05 mV apart. reltol = 1e-4 at the default trtol with a 2 ns bound gave 0.33 mV and a highest output 0.4 mV from theirs, and the gear method 0.29 mV. The common mode is what the switched-capacitor CMFB stores from conversion to conversion, so the trapezoidal rule's error at the switch edges added up there.

| Figure | Default tolerances, 0.5 ns bound | trtol = 1, 5 ns bound (2 ns in `settle`) |
|---|---|---|
| Settling error, tt | 0.00035 % | 0.000345 % |
| Settling error, ss | 0.00641 % | 0.00645 % |
| Settling error, ff | 0.00004 % | 0.000035 % |
| Gain error of the 2 µs value, tt | −0.042 % | −0.052 % |
| Row 3, tt | 88.08 µA | 88.01 µA |
| Row 3, ff | 87.47 µA | 87.33 µA |
| Common-mode step of `power`, ff | 0.58 mV | 0.26 mV |
| Output common mode at the end of `startup`, ff | 0.925 V | 0.923 V |
| Time of the `power` run at ff | 230 s | 81 s |
| Time of the `settle` run at ss | 134 s | 58 s |
| Time of the `startup` run at ff | 407 s | 194 s |

The figures are from `signoff run signoff/stage.toml` at commit aeef2f7 and at commit 575add9 (`settle` at aae3497) on the 8-core development machine, and the times are each run's wall time within them (from its deck's writing to its log's last line), with up to eight runs at once. The settling error at ss with trtol = 1 and a 0.5 ns bound was 0.0065 %. The gain error of `settle` moved by up to 0.006 % between the settings that agreed on the common mode, and by up to 0.015 % from the default, so we take it as known to about 0.01 %, against the 1 % at which the bench fails. These comparisons were ngspice runs of the sign-off decks of commit aeef2f7 with the settings edited in. The whole `signoff run` at commit 575add9 took 404 s and 39 core-minutes (user and system time) on that machine.

`settle` keeps a 2 ns bound because the trapezoidal rule's error on a decaying residue grows with the square of the step. On the first-order stand-in of `tests/test_settle.py` (a 25 ns time constant) the 5 ns bound gave a settling error 2.3 % below the exact value, outside the test's 1 %, and at ss the stage's settling error read 0.0063 % against 0.00645 % at 2 ns and 0.0065 % at 0.5 ns.

### Start-up

Starting in the steady state hides whether the CMFB can leave the power-up state at all (finding 20 of the review of the row 6 method). The `startup` testbench (`xschem/tb_mdac_startup.sch`) therefore runs `mdac` from its plain operating point, with the alternating residues of `settle`, over a limit of 24 conversions. It reads the output common mode at the end of every reset and prints `startup_conversions`, the first conversion from which every step stays below 1 mV, or 25 when the common mode never comes to rest. The stretch row `startup` holds it to the limit with a goal, and `make crossings` runs it at the slow and cold crossing too. `tests/test_startup.py` checks the count on a stand-in stage with a known drift or common-mode steps, just inside and past 1 mV, with a large and a small step in either order.

| Figure | tt | ss | ff |
|---|---|---|---|
| Output common mode at the start | 0.9 mV | 1.2 mV | 0.4 mV |
| Conversions to rest | 18 | 18 | 18 |
| Last common-mode step | 0.123 mV | 0.116 mV | 0.148 mV |
| Output common mode at the end | 0.921 V | 0.920 V | 0.923 V |

These are from `signoff run signoff/stage.toml` at commit 575add9 on the schematic. At the slow and cold crossing (ss, −40 °C, 1.62 V) the common mode comes to rest after 19 conversions at 0.921 V, with a last step of 0.167 mV (`crossings.run_startup` at commit 79ffafa, as `make crossings` runs it). The end values agree with the reset common mode of `settle` (0.922 V at tt and 0.920 V at ss), so the loop comes to the same point from 0 V as the steady start sets. A second stable point would show as a common mode at rest elsewhere.

## Step recovery

The stage serves multiplexed sensors, so a full-scale input step from one conversion to the next is normal use. When phase 1 begins, every bottom plate moves from the reference that the last amplify phase gave it to the new input. After a step from −1 V to +1 V fifteen units of the P side rise by 1 V, which kicks the P summing node by about (VREFP − VREFN) Ceq/(Ceq + CF + Cp), from 0.80 V to 1.5 V. Whatever is left of that kick, or of the amplifier's overdrive, when PHI1E falls is carried by CF into the next residue.

The `step` testbench (`xschem/tb_mdac_step.sch`) runs `mdac` through twelve conversions that alternate +1 V and −1 V inputs (X0 to X14 high, then X0 alone, for residues of +0.5 V and −0.5 V). It then converts each case once right after its step and once more after itself: +1 V after −1 V (`step_rise_mv`), −1 V after +1 V (`step_fall_mv`), and +0.125 V with eight units high after −1 V (`step_small_mv`). Each figure is the difference of the two residues over gA, referred to the input, and `step_error_mv` is the largest of the three. The run fails when the residue after itself is more than 1 % from gA (Vin − Σ Δ_i x_i). The stretch rows `step_recovery` (tt, ss and ff) and `step_recovery_cold` (ss transistors with the ss corner's high passives at −40 °C and 1.62 V) hold it to half an LSB of the converter, 0.98 mV, with goals. `make crossings` runs the same deck on `mdac` with the extracted `resamp` and `capdac` at the slow and cold crossing, with typical and with high passives. `tests/test_step.py` checks the figures on a stand-in MDAC that carries a known share of the previous input, against a hand calculation, with each case the largest in turn and with the 1 % check just inside and past.

At the slow and cold crossing the first design missed the goal by a factor of 4 to 11. Its summing-node switch was an NMOS alone with its gate at VDD, and with its source at VCMI it has a VGS of 0.82 V, about its threshold at ss and −40 °C. It took about 200 ns to pull the kicked node back. In the meantime resamp's input was overdriven, and its outputs were still 26 mV apart when PHI1E fell. Two changes mend it, and the sizing now makes both (doc/resamp.md, Sizing, step 6).

1. The summing-node switch is a transmission gate, with a PMOS twice as wide on phi1eb, which pulls the node down from 1.5 V where the NMOS is nearly off. It is sized to bring the full kick back within 1 mV in half the early phase.
2. With both of resamp's shorts closed, the amplifier keeps a gain from its inputs to its outputs, and through CF that gain multiplies CF on the summing node. With the first design's shorts the sizing's model puts it at 4.6 at the crossing, and with the transmission gate alone a scratch run still showed the node and the outputs coming together with a time constant of about 40 ns. The first-stage short is now twice as wide and the output short a transmission gate of 21/42 µm, which holds that gain to 1, and the summing-node gate is sized for CF times two.

The wider output short loads the outputs, and it took 1.2° from amp_ac's phase margin at ff, which fell to 44.97° against the 45° goal. The nulling resistor was therefore raised from 1.5/gm2 to 2/gm2, which gives 49.3° at ff.

| Figure, referred to the input | Before (commit e3495a3) | Now |
|---|---|---|
| `step_recovery_cold`, schematic, passives high | 11.15 mV | 0.010 mV |
| `step_recovery` at tt, ss and ff, schematic | | 0.0019 to 0.0090 mV |
| Slow and cold, extracted resamp and capdac, typical passives | 4.38 mV | 0.0085 mV |
| Slow and cold, extracted resamp and capdac, passives high | 10.85 mV | 0.024 mV |
| The same, rise, fall and small separately | −10.32, +10.85, −2.67 mV | −0.024, +0.024, −0.018 mV |

The "before" figures of the schematic are from `signoff sim signoff/stage.toml step --corner ss --at temp=-40 --schematic` at commit e3495a3, and those of the extracted cells from the step case of `make crossings` on that commit's extracted netlists. The "now" figures are from `signoff run signoff/stage.toml` and the same step case at commit 63d221b. The bench drives the MDAC's own clock buffers from ideal 1 ns edges. With standard-cell buffers in front of them the first design left more, 9.2 mV with typical passives and 17.9 mV with high passives. The widened shorts moved the extracted resamp's phase-1 offset, which `signoff/pending` lists under the layout's symmetry.

## Supply current (row 3)

Row 3 runs on the whole stage. The `power` testbench (`xschem/tb_stage_power.sch`) starts resamp's CMFB in its switched steady state, runs four conversions, then eight measured ones. The inputs sit half a threshold step from the nearest threshold, at ±7.5, ±6.5, ±0.5 and ±3.5 steps of 125 mV, so every comparator has at least 62.5 mV of overdrive and a wrong decision is a real fault rather than noise. They are driven through 1 kΩ per side, the sensor multiplexer's on-resistance, so the row's threshold capacitors load the source as they will in use. The fifteen comparators decide when PHI1E falls, and the testbench's DES turns D[14:0] and its PN bit into X[15:0] by equation (6) of the lead paper (section III-A). The DES is behavioural logic in the testbench and outside every cell: XSPICE bridges read the decisions at half the supply, digital gates route them, and a DAC bridge drives X with 1 ns ramps, 10 ns after the decision that moved them. The selection number S is 4 for the first four conversions and 12 for the last four, so units on both sides of the shift are used, and PN follows a fixed pattern. The deck's heading lists each conversion with its decisions, S, PN and the expected residue of ±0.25 V.

Each source's average current is taken over exactly eight periods, from the middle of one gap to the middle of another, so every clock edge counts once. IBIAS has a supply of its own, so its 5 µA is not counted in VDD's figure. The clocks enter through the MDAC's buffers, which also clock the row, so every switch gate's charge is drawn from VDD (finding 13 of the review of the stage plan). A source that sinks current on average (VREFN) counts by its magnitude, because its buffer must carry it. VREFP and VREFN carry the ladder as well as the DAC.

Besides the current the bench prints three figures with goals of our own. `decision_errors` counts the decisions that disagree with the stimulus, read in the middle of each phase 2 (goal: none), so a swapped or late decision fails even where the residue would still fit the output range. `select_margin_ns` and `edge_order_ns` are described under "Timing after PHI1E falls" (goals: at least 0 ns). The run fails when an output leaves 0.4 V to 1.4 V or the output common mode still moves by more than 1 mV per conversion. `tests/test_power.py` checks every figure on stand-in stages with known currents, decisions and edge times: a swap of D13 and D14 gives two wrong decisions, a DES delay that puts X after PHI2 gives a negative margin, two tails at unequal delays in either order give the earlier one, and the DES's routing for S = 1, 9 and 16 matches a hand table of equation (6). A DES given a decision count other than the comparators' is refused when the testbench is emitted, and `vetstage emit` refuses a power testbench that leaves one of the six supply ports without a measured source.

| Figure | tt | ss | ff |
|---|---|---|---|
| VDD (MDAC, row and all clock buffers) | 72.15 µA | 71.57 µA | 72.40 µA |
| IBIAS | 5.00 µA | 5.00 µA | 5.00 µA |
| VREFP (DAC and ladder) | 7.54 µA | 6.78 µA | 8.62 µA |
| VREFN (sinks) | 7.85 µA | 7.25 µA | 8.74 µA |
| VCM, VCMI | below 0.002 µA | below 0.001 µA | below 0.001 µA |
| Row 3 (at most 200 µA) | 92.53 µA | 90.60 µA | 94.76 µA |
| Wrong decisions (goal: none) | 0 | 0 | 0 |
| Select margin to PHI2 (goal: at least 0 ns) | 11.96 ns | 11.68 ns | 11.75 ns |
| Edge order, PHI1ED to the first tail (goal: at least 0 ns) | 0.22 ns | 0.29 ns | 0.17 ns |
| Lowest and highest output | 0.630 V, 1.199 V | 0.632 V, 1.181 V | 0.606 V, 1.253 V |

These are from `signoff run signoff/stage.toml` at commit 63d221b on the schematics of `stage` and of every cell in it. The select margin is the 25 ns from PHI1E to PHI2 less the comparators' decision (about 3 ns on the schematic at 62.5 mV of overdrive) and the DES's 10 ns. The edge order is small but of the right sign, because each comparator's tail gate is a NOR of PHI1ED and its window latch, so the tail cannot turn on before PHI1ED has fallen. Note that the summing-node switch is already off when its gate passes half the supply, since its source sits at VCMI (0.80 V), so the real margin is larger than the figure.

### Its parts

The same stage's parts, each from its own bench in the same run:

| Part | tt | ss | ff |
|---|---|---|---|
| MDAC alone (`power_mdac` less the allowance, full-scale sine, ideal selects) | 72.99 µA | 73.07 µA | 72.46 µA |
| Row of fifteen comparators with their clock charge (`subadc`, `row_ua`) | 6.50 µA | 7.89 µA | 7.04 µA |
| Ladder out of VREFP and into VREFN (`subadc`) | 6.77, 7.16 µA | 5.95, 6.39 µA | 7.88, 8.22 µA |
| Sub-ADC in all (`subadc_ua`) | 20.42 µA | 20.23 µA | 23.14 µA |

The MDAC and the sub-ADC add up to 93.4 µA, 93.3 µA and 95.6 µA, a little above the whole stage's figure, because `power_mdac` runs a full-scale sine whose residues swing further than the stage's ±0.25 V. The schematic comparator draws much less than the extracted one. On the extracted comparator the row drew 15.3 µA to 18.9 µA (doc/comparator.md), about 9 µA to 11 µA more than here, so the extracted stage should come to about 100 µA to 105 µA, near the plan's aim of 100 µA and half of row 3.

An amplifier offset shifts the second stage's current (finding 12 of the review of the stage plan), so the stretch row `supply_current_mismatch` runs `power_mdac` on 10 fixed-seed mismatch samples at tt, with a goal at the row 3 limit. That testbench is the MDAC with an ideal sub-ADC giving its selects, and it adds the sub-ADC's allowance of 36 µA (the row's 20 µA and twice the ladder's 8 µA aim, which the `subadc_current` goal holds the measured sub-ADC to). The samples draw 102.8 µA to 111.5 µA with the allowance (same run). The sizing's prediction of the MDAC's current, and how it compares with the bench, is in the table below, from the run at commit 560a780, when `power` still ran on the MDAC alone.

| Source (µA) | Predicted | tt | ss | ff |
|---|---|---|---|---|
| VDD | 75.6 | 66.66 | 66.57 | 66.14 |
| IBIAS | 5.0 | 5.00 | 5.00 | 5.00 |
| VREFP | 3.0 with VREFN | 0.70 | 0.77 | 0.63 |
| VREFN (sinks) | | 0.66 | 0.77 | 0.55 |
| VCM, VCMI | 0 | below 0.001 | below 0.001 | below 0.001 |
| comparators and ladder (allowance) | 35.9 | 36 | 36 | 36 |
| Row 3 (at most 200 µA) | 119.6 | 109.01 | 109.12 | 108.33 |

The prediction is build/sizing/report.md, and the measured figures are from `signoff run signoff/stage.toml` in the CI run at commit 560a780 on the schematic. The stage's own sources measured the same at commit 575add9, when the comparators and the ladder still entered at the plan's 15 µA. The sizing predicts the ladder twice at its highest sized current (7.97 µA at ff) where the bench adds twice its 8 µA aim. The sizing takes the amplifier's branches at the corner where they are largest, with the tail mirror's loss and the first-stage loop's shift of the second stage (35.5 µA for both sides at tt instead of the nominal 40 µA). A run of the same deck at ff with resamp on a supply of its own (an ngspice run outside signoff) gave 60.6 µA for resamp and 5.6 µA for the clock buffers, select logic and select inverters. Against the same corner the sizing predicts 63.2 µA for resamp's branches and charges 10.2 µA for every clocked gate, so of the 9.4 µA gap at VDD, 4.6 µA is in the clocked gates, 2.6 µA is resamp itself at ff, and the rest is the largest corner (ss) that the prediction takes. The sizing charges each gate with its on-state capacitance through the whole supply, while a switch whose channel sits near 0.9 V forms its channel only over the top part of the swing. That estimate is an upper bound, and we keep it.

## Small-signal testbenches

The `noise`, `psrr` and `gain` testbenches hold the stage in one phase with DC clocks and linearise it. The summing nodes, resamp's CMFB hold capacitors and (in phase 2) CF touch only plates, gates and open switches, so they have no DC operating point of their own. Each summing node therefore sits behind 1 TΩ at the voltage that nulls the differential output and holds the summing-node common mode at VCMI. Both of those loops are closed at DC only (1 TΩ into 1 F), so they add nothing above a fraction of a hertz. The common-mode loop is needed because the drain junction of the open VCMI switch leaks about as much current as 1 TΩ carries, and without it the summing nodes drifted down to 0.40 V at tt. The hold capacitors keep VCM − vbref through 100 MΩ, as in amp_ac. A testbench fails with an `Error:` line when the output common mode at its operating point leaves 0.8 V to 1.0 V or the differential output exceeds 10 mV. `tests/test_small_signal.py` runs all three on a linear stand-in with known answers, including cases just past each of those limits.

The amplify-phase operating point sets X0 to X7 high for `noise`, which subtracts nothing, and every select high for `psrr` and `gain`. With every select high, all units of one side go to VREFP and all of the other to VREFN, so the reference pair drives Ceq differentially.

## Noise (row 4)

The `noise` testbench runs `.noise` twice. In phase 1 (PHI1 and PHI1E high) its output is a B source that forms the charge on each summing node over Ceq, (1 + (CF + Cp)/Ceq) v(sum) − Σ v(b_i)/16 − (CF/Ceq) v(out), which is exactly the charge that the node keeps when PHI1E opens it, referred to the input. In phase 2 its output is the differential residue, divided by gA = 4. The two parts add in power. Both are integrated from 244 Hz, one bin of the 8192-point FFT of row 6 at 2 MS/s, to 1 THz. Noise below one bin falls into the DC bin that the SNDR leaves out. The upper end is far out because the summing-node switch and the input gates have time constants near 100 ps. At 10 GHz the track part read 0.5 % (ss) to 6 % (ff) low, and going on to 10 THz adds less than 1 %. Starting at 10 kHz instead of 244 Hz lowered the amplify part at tt by 2 %, so flicker noise is a small part of it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Track phase, referred to the input | 87.4 µVrms | 87.2 µVrms | 82.0 µVrms |
| Amplify phase, over gA | 160.7 µVrms | 167.0 µVrms | 149.6 µVrms |
| Row 4, both in power, on `stage` (at most 250 µVrms) | 182.9 µVrms | 188.4 µVrms | 170.6 µVrms |
| The same on `mdac` | 183.1 µVrms | 188.5 µVrms | 170.7 µVrms |

These figures are from `signoff run signoff/stage.toml` at commit 63d221b on the schematics. The track part rose from 85.6 µV at tt when the inputs were driven by ideal sources to 88.2 µV through the 1 kΩ a side (at commit 7fe936b), whose own noise the sampling capacitors now take. The sizing aimed at 200 µVrms at 85 °C, and predicted 99.7 µV and 172.7 µV for the two parts there. Over 10 fixed-seed mismatch samples at tt the total moves by less than 0.4 µV (`signoff sim signoff/stage.toml noise --schematic --samples 10`).

From ideal sources the track part came out below 2kT(Ceq + CF + Cp)/Ceq², by 6 % at tt (85.6 µV against 91.3 µV) and by 7 % at ss, where the capacitors' high corner brings the formula to 92.8 µV. The formula is a law of equilibrium and holds for any resistances, so the difference lies in the kit's channel noise. A lone 17.6 µm nfet switch at VDS = 0 into 1 pF gives 59.6 µVrms at tt against the 64.4 µV of kT/C, and a pfet of the same width 55.5 µV (ngspice runs of that switch alone). Widening the input gates a hundredfold moved the track part by less than 0.2 %. We keep the formula in the sizing, which makes the track share an upper bound. With the sizing's 99.7 µV (nominal capacitors at 85 °C) in place of the measured track part, row 4 at ss would be 193.6 µV.

### Cross-check

`make crosscheck` runs `noise_mdac` and `gain` on the `mdac` schematic at tt and holds the sizing's predictions against them within a factor of 1.4. It fails on a planted factor of 2 either way (`tests/test_sizing.py`).

| Figure at tt | Predicted | ngspice | Ratio |
|---|---|---|---|
| track-phase noise, 2kT(Ceq + CF + Cp)/Ceq² | 91.3 µVrms | 88.5 µVrms | 1.03 |
| amplify-phase noise over gA | 158.1 µVrms | 159.7 µVrms | 0.99 |
| closed-loop gain error against Ceq/CF | −0.0390 % | −0.0443 % | 0.88 |

These are from the CI run at commit aed9473 on the `mdac` schematic, with the inputs through 1 kΩ a side.

## Gain error

The `gain` testbench drives the reference pair with 1 V differential at 1 kHz and reads the closed-loop gain, which is 3.99823 at tt against Ceq/CF = 4. The sizing first predicted −0.030 % from Ceq/(CF + (CF + Ceq + Cp)/A0). A series source between the summing node and resamp's input then measured 500 fF of input capacitance at low frequency against 66 fF of gate capacitance (an ngspice run of the gain deck at tt). The rest is the gate-drain overlap capacitance of the input device, 3.4 fF, multiplied by the first stage's gain of 124. At the end of the amplify phase the first-stage outputs stand still, so that Miller capacitance loads the summing node as fully as Cp does. The sizing now adds Cgd (1 + A1) from the gm/ID tables, which carry the overlap capacitance per µm, and predicts −0.039 %. The remaining 12 % comes mostly from A0, which the tables put 19 % above ngspice. The cross-check also fails when the sign of the error is flipped.

## PSRR

The `psrr` testbench puts 1 V at 1 kHz on VDD in the amplify phase and reads the differential residue. We report the rejection at the residue itself, which is 12 dB harder than the usual input-referred figure (`psrr_input_db`). A nominal stage is symmetric, so its rejection comes only from the selects, which put PMOS switches on one side and NMOS switches on the other.

| Figure | tt | ss | ff |
|---|---|---|---|
| PSRR at the residue (stretch, at least 50 dB) | 114.0 dB | 111.6 dB | 115.5 dB |

The figures are from `signoff run signoff/stage.toml` at commit 63d221b on the schematic of `stage`, and `psrr_mdac` gives the same to the first decimal. Mismatch sets the real figure. Over 10 fixed-seed samples of `mdac` at tt the worst is 87.5 dB (the stretch row `psrr_mismatch`, with its goal at 50 dB, in the same run).

## mdac against stage

Rows 2, 3 and 4 and the PSRR are held on `stage` at tt, ss and ff. Everything that repeats a bench runs on `mdac`: row 6's thirty samples, the stretch variants of `settle`, the mismatch samples of `power` and `psrr`, `startup`, and the faults. The split follows the signal. In the amplify phase and in the `.ac` weight measurement the sub-ADC is not in the MDAC's signal path. It reaches the MDAC through the input nets, the supplies and references, the clock buffers, and later the layout's wiring. Its kickback comes after the summing-node switch has opened, when the sampled charge is already fixed, and the edge order of `power` holds that.

`vetstage equivalence` (`make equivalence`, after `signoff run` in CI) reads the runs of the last sign-off run and fails when, at any corner, the settling error of `settle` and `settle_mdac` differs by more than 0.001 % of full scale, the noise of `noise` and `noise_mdac` by more than 2 %, or the `.ac` gain or any element's weight of mismatch samples 1 and 2 differs by more than 0.2 of the element deviation sigma between `weights_stage` (the `sndr` bench's weight measurement on `stage`, with `--weights-only`) and `sndr` on `mdac`. The gain of `settle` is not compared, because it moves with the integration history by up to 0.01 % (finding 22). Each run's cell is read from its deck or its netlist and its corner from signoff's own heading, so a run of the wrong cell or corner fails rather than compares. Its report is build/equivalence/equivalence.md.

| Corner | Settling error, stage and mdac | Noise, stage and mdac | Gain and weights, samples 1 and 2 |
|---|---|---|---|
| tt | 0.000605 %, 0.000615 % | 182.94 µV, 183.07 µV | equal to 0.000 sigma |
| ss | 0.00893 %, 0.00899 % | 188.39 µV, 188.47 µV | equal to 0.000 sigma |
| ff | 0.000045 %, 0.000045 % | 170.60 µV, 170.74 µV | equal to 0.000 sigma |

These are from `signoff run signoff/stage.toml` and `make equivalence` at commit 63d221b on the schematics. On the schematics the comparison can see the sub-ADC's load on the input source and on the clock buffers, and nothing else, so the differences are small. The weights agree exactly because the `.ac` runs hold the clocks at DC and the sub-ADC draws no signal current there. It cannot see the kickback of the sampling instant, because the MDAC's charge is fixed before the comparators fire, which is what the edge order of `power` holds. The comparison earns its keep once the cells are laid out and their wiring couples.

### What it costs

A transient of the whole stage costs four to five times one of `mdac`, because the row adds about 770 devices to the MDAC's 540. Each figure below is the time of one run at tt on one core of an idle machine (`signoff sim signoff/stage.toml BENCH --corner tt --schematic --samples 0 -j 1` at commit 7fe936b, with the model loading), times the runs of `signoff run`. Before the split, at commit 1b4626a, the MDAC ran these benches under the name `stage`, and `power` took 18.4 s and `settle` 12.0 s a run.

| Bench | Cell | Runs in `signoff run` | Seconds a run | Core-minutes |
|---|---|---|---|---|
| `power` | stage | 3 | 68.4 | 3.4 |
| `settle` | stage | 3 | 51.2 | 2.6 |
| `noise` | stage | 3 | 10.1 | 0.5 |
| `psrr` | stage | 3 | 5.3 | 0.3 |
| `weights_stage` | stage | 6 | 11.0 | 1.1 |
| `power_mdac` | mdac | 10 | 15.6 | 2.6 |
| `settle_mdac` | mdac | 10 | 11.4 | 1.9 |
| `startup` | mdac | 3 | 38.3 | 1.9 |
| `noise_mdac` | mdac | 3 | 3.6 | 0.2 |
| `psrr_mdac` | mdac | 13 | 2.2 | 0.5 |
| `subadc` | subadc | 3 | 89.2 | 4.5 |

Before the split, `power` (13 runs at 18.4 s), `settle` (10 at 12.0 s), `startup`, `noise` and `psrr` on the MDAC came to about 8.6 core-minutes, and `subadc` on fifteen extracted comparators, without the trip-point search, to 6.5 core-minutes in the run at commit 560a780. The stage's own runs add about 7.9 core-minutes, and the search of the row's decision time about 3 core-minutes, against the plan's estimate of about 100 core-minutes more for a flat stage in every bench. The whole `signoff run` at commit 7fe936b took 318 s and 28.9 core-minutes (user and system time) on the idle 8-core machine.
