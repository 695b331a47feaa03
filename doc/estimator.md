# The estimator of the DAC step sizes

The first stage carries its DAC mismatch and its gain error into the digital output, and we remove both with the statistics-based estimator of *Digital Calibration of DAC Unit Elements Mismatch in Pipelined ADCs* (section III). This note describes how we model it, how the step size and the run length were chosen, and what a study of the model shows. The package is `vetstage.calibration` and the command is `vetstage calibrate`.

## How the estimator works

Signals are normalised to the reference (Vr = 1.0 V differential), so the input range is [-1, 1] and the nominal step of each of the 16 DAC elements is ΔQS = 2/16 = 0.125.

Each conversion, the 15 comparators give the decisions da_1 to da_15 (±1/2), a thermometer code unless offsets reorder two thresholds. The DES (section III-A, equation (6)) routes them to the 16 elements and puts a fair two-level PN (x = ±1/2) on element S. S moves on to the next element every M = 32 conversions and cycles through all 16. The residue is Vo = gA (Vin − Σ Δ_i x_i), and the ideal 8-bit backend digitises it. The digital output is Dout = Σ g_i x_i + Do1/gA, with the estimated step sizes g_i as the DMC weights.

Only channel S of the SDME is active. It compares the digitised residue with −g_S/2 when the PN is +1/2 and with +g_S/2 when it is −1/2, and moves g_S by ±μ by the sign of the comparison (equations (23) to (27)). On average the move is μ (Δ_S − g_S)/ΔQS for a uniform quantisation error, so g_S settles on the true step, scaled by the actual over the nominal stage gain (equation (29)). Every g_i starts at ΔQS, as in Fig. 7.

We add one thing to the method of the paper. A digital dither, uniform over one backend LSB and drawn fresh every conversion, is added to the comparison level. Without it the digitised residue sits on the backend's grid (1.95 mV at the input), the mean update is a staircase in g_S, and the weights stop up to one LSB away from their true values.

## The behavioural converter

| Part | Model | Default and where it comes from |
|---|---|---|
| calibration input | a new level every conversion, uniform over ±0.944 (−0.5 dBFS) and settled, so it carries no track error | `[calibration]` in `spec/stage.toml` |
| test input | coherent sine of 409 cycles in 8192 points at 2 MS/s (99.85 kHz), −0.5 dBFS | the specification's band and FFT length |
| input switch | held value Vin − τ(Vin)·dVin/dt, with τ against the level from the sizing (3.7 ns at mid-scale, 17 ps at full scale) | `switches.input.track_delay` in the sizes, at ss, −40 °C and 1.62 V |
| comparators | thresholds (k − 8)·0.125 for k = 1 to 15, each with its own Gaussian offset | 8 mV sigma, the row 5 limit |
| DAC | 16 unit capacitors and a 4-unit CF per side, each drawn with the MIM mismatch; Δ_i = 2C_i/ΣC_j per side, and the differential step is the mean of the two sides | 0.073 % unit sigma, from the sizing report |
| noise | Gaussian, added to the MDAC's sample only | 250 µVrms, the row 4 limit |
| stage gain | gA (1 + ε), times the drawn Ceq/CF over its nominal 4 | ε = −0.039 %, the sizing's prediction at tt |
| backend | ideal 8-bit mid-rise quantiser over [−1, 1], which clips | resolution less log2(gA) |

For the calibration input the compiled loop converts and updates one conversion at a time, from numbers drawn in numpy. The test sine is converted once in numpy, and its SNDR is taken with the weights of each checkpoint frozen. The raw SNDR is the one at the start, with every weight at ΔQS and the PN still injected.

The comparators see the held input but not the sampling noise, and their own noise, kickback and a skew between their sampling and the MDAC's are not modelled. Each comparator decides against its own level, the threshold plus its offset, and the DES takes the decisions as they come.

An offset difference of more than the 125 mV spacing puts two levels out of order. At the 8 mV sigma of row 5 that never happens in practice, but at the 50 mV sigma of the paper's section IV about 43 % of the draws have at least one such pair. A held value between the two levels then sets the upper comparator and not the lower one, so the decisions are no longer a thermometer code. The high comparators are still the lowest ones in the rising order of the levels, though. The model and the compiled loop therefore count the comparators against the sorted levels, and the select table is built over that order. For example, with 3 comparators and comparator 1 raised from −0.5 to 0.1, above comparator 2 at 0, a held value of 0.05 gives da = (−1/2, +1/2, −1/2), and with S = 2 the DES gives x = (−1/2, PN, +1/2, −1/2). The compiled loop and the vectorised conversions agree with the reference on such draws (`tests/test_calibration.py::test_offsets_of_the_papers_simulations_convert_like_the_reference`).

A stage with every weight exact shows what the converter can reach. The quantiser alone gives 61.47 dB at −0.5 dBFS, the track error of the sized switch 61.91 dB and the noise 68.53 dB, which add in power to 58.25 dB. The model gives 58.27 dB for that stage on seed 9, and `tests/test_calibration.py::test_sndr_of_an_ideal_stage_adds_its_error_powers` holds the two within 0.3 dB. So 58.2 dB is the ceiling of the sized converter, 2.2 dB above row 6, and the estimator can only lose from there.

## Step size and run length

The sign update moves g_S by exactly μ every conversion of its channel. Near the target the mean move is μ (Δ_S − g_S)/ΔQS, so g_S relaxes with a time constant of ΔQS/μ updates, which is 16·ΔQS/μ conversions because each channel is active one conversion in 16. It then wanders with a standard deviation of sqrt(μ·ΔQS/2).

| μ | Time constant (conversions) | Wander | Wander as a share of ΔQS |
|---|---|---|---|
| 2·10⁻⁶ | 1.0 M | 3.5·10⁻⁴ | 0.28 % |
| 1.25·10⁻⁷ | 16 M | 8.8·10⁻⁵ | 0.071 % |

A run of the loop holds both figures (`tests/test_calibration.py::test_wander_and_time_constant_against_a_run_of_the_loop`, ideal stage, 5 % gain error, seed 11). At μ = 1.6·10⁻⁵ the mean error after one time constant is 0.389 of the starting one (e⁻¹ = 0.368), and the settled wander is 9.64·10⁻⁴ against 1.00·10⁻³. The same run at μ = 2·10⁻⁶, outside the test, gives 0.345 and 3.30·10⁻⁴ against 3.54·10⁻⁴.

The wander at μ = 2·10⁻⁶, the step of the paper's own simulations (section IV), is four times the unit mismatch of the sized capacitors (0.073 %), so it would add more error than it removes. A small μ alone is slow, because a gain error of 1 % is 14 of its wanders away and takes 2.6 of its 16 M-conversion time constants to come within one. We therefore run a schedule: μ = 2·10⁻⁶ for 4 M conversions (four time constants, which bring a gain error of a few percent within that step's wander), then μ = 1.25·10⁻⁷ for 32 M conversions. The second step starts from the first step's wander and brings it under its own in two time constants. A run of 36 M conversions takes about 2 s.

## Study

Each row below is `vetstage calibrate --sizes build/sizing/stage.json --samples 5 OPTIONS`, seeds 1 to 5, with the code and sizes of commit 93b4a6f and the defaults above. The raw and calibrated figures are the worst of the five seeds, and the median is of the calibrated figures. "Converged" is the largest number of conversions after which the calibrated SNDR of a seed never again falls more than 0.5 dB below its plateau (the median of its last 25 checkpoints). It reads 0 where the SNDR never falls below its plateau, as when the calibration only makes it worse. The weight error is the largest rms error of the final weights against their targets, as a share of ΔQS.

The first group uses the sized capacitors. The second uses units with 1 % sigma and a −1 % gain error, which shows convergence from far away.

| Options | Raw (dB) | Calibrated (dB) | Median (dB) | Converged (M) | Weight error |
|---|---|---|---|---|---|
| (defaults) | 58.11 | 58.07 | 58.15 | 10.1 | 0.119 % |
| `--no-dither` | 58.11 | 50.71 | 52.69 | 0.0 | 0.826 % |
| `--mu 2e-6 --conversions 36000000` | 58.11 | 55.89 | 57.57 | 34.2, two seeds never | 0.346 % |
| `--mu 1.25e-7 --conversions 36000000` | 58.11 | 58.13 | 58.15 | 0.0 | 0.096 % |
| `--backend-bits 9` | 60.00 | 59.83 | 60.05 | 12.6 | 0.120 % |
| `--backend-bits 10` | 60.64 | 60.43 | 60.70 | 13.3 | 0.119 % |
| `--gain-error-pct 1` | 55.59 | 58.09 | 58.21 | 9.7 | 0.120 % |
| `--gain-error-pct -1` | 55.65 | 57.98 | 58.11 | 11.5 | 0.119 % |
| `--gain-error-pct -1 --no-dither` | 55.65 | 57.04 | 57.11 | 2.5 | 0.594 % |
| `--gain-error-pct -2` | 52.08 | 58.06 | 58.08 | 10.1 | 0.116 % |
| `--gain-error-pct -2 --no-dither` | 52.08 | 57.40 | 57.64 | 1.1 | 0.459 % |
| `--unit-sigma-pct 1 --gain-error-pct -1` | 50.00 | 58.12 | 58.20 | 9.7 | 0.123 % |
| the same with `--no-dither` | 50.00 | 52.53 | 53.62 | 0.7 | 0.920 % |
| the same with `--mu 2e-6 --conversions 36000000` | 50.00 | 55.86 | 57.55 | 33.8, two seeds never | 0.332 % |
| the same with `--mu 8e-6 --conversions 36000000` | 50.00 | 52.54 | 55.49 | 35.3, two seeds never | 0.713 % |
| the same with `--mu 1.25e-7 --conversions 36000000` | 50.00 | 58.05 | 58.14 | 25.6 | 0.155 % |
| the same with `--backend-bits 10` | 50.28 | 60.46 | 60.71 | 12.6 | 0.118 % |

The dither matters most. Without it the weights stop 0.5 % to 0.9 % of a step away from their targets, on the backend's grid. With the sized capacitors, which are already matched to 0.073 %, that costs more than 7 dB and leaves the converter 5.3 dB below row 6, worse than not calibrating at all. With a gain error of 1 % to 2 % the locked weights still beat the raw converter, but they stay 0.7 dB to 0.9 dB under the dithered ones.

The paper's μ = 2·10⁻⁶ on its own misses row 6 in the worst seed (55.9 dB), and two of the five seeds never settle. Its final weight error (0.35 % at worst) is close to the hand figure of 0.28 %. A larger μ is worse. A small μ alone is as good as the schedule for the sized capacitors, because they start next to their targets. From 1 % mismatch it is still 0.16 % away after 36 M conversions, about two of its time constants. The schedule reaches 0.12 % at worst from both starts, and 0.05 % to 0.08 % in four seeds of five. In the fifth (seed 3) two weights end 0.22 % and 0.29 % off, three to four times the wander. With the comparator offsets of that seed set to zero they end 0.20 % and 0.26 % off, so the offsets do not cause it. Its convergence figure of about 10 M conversions is set by the first step's wander. For the sized capacitors that wander pulls the SNDR down from 58.1 dB to between 56.2 dB and 56.9 dB during the first 4 M conversions, and the second step then brings it back. Weights frozen during the first step would therefore be worse than none.

The backend costs 2.4 dB at 8 bits. With 10 bits the converter is limited by the track error and the noise at 60.4 dB.

The stage gain error is absorbed, as *Digital Calibration of DAC Unit Elements Mismatch in Pipelined ADCs* shows in section V. From −2 % to +1 % the calibrated SNDR stays within 0.1 dB of the figure at the predicted gain, while the raw one falls to 52 dB. The gain sweep of ±1 % on seeds 1 and 2 is also a test that holds row 6 (`tests/test_calibration.py::test_gain_swept_over_one_percent_holds_row_6`).

## Row 6 on the stage

The `sndr` bench holds row 6 in `signoff run`. It is a command bench of cell `stage` (`vetstage sndr`), which signoff runs once for each corner and mismatch sample with that sample's model header and the stage netlist, the schematic until the stage is laid out. The bench first measures the step size of each element and the stage gain in one ngspice session (`src/vetstage/templates/weights/ac.sp.j2`). The stage sits in phase 2 with the 1 TΩ holds of the small-signal testbenches, the reference pair is driven with 1 V differential at 1 kHz as in `gain`, and a one-point `.ac` runs at the operating point of each select pattern: every select low, each select high alone, and every select high. Raising X_i moves unit i of both sides to VREFP, so the all-low response less the response with X_i high is G Δ_i, the stage gain times the sum of unit i on both sides. The steps are normalised to add up to 2, so G is half the sum of the sixteen differences, and the all-high pattern must move the output by that sum within 1 %. The behavioural converter then runs on the measured steps and gain, with comparator offsets drawn at the 8 mV of row 5 from the sample's seed, the 250 µVrms of row 4, the sizing's track error, the ideal 8-bit backend and the schedule above, and the bench prints `sndr_calibrated_db` and `sndr_raw_db`.

A stage that gives no weights prints 0 dB for both figures with the reason on the next line: an output that does not fall when a select rises, a gain below half of Ceq/CF, an element more than 20 % from the nominal step, or an all-high pattern off by more than 1 %. A simulation that fails also exits non-zero. `tests/test_sndr.py` runs the bench on a stand-in stage with sixteen known elements (`tests/cases/benches/stage_weights.spice`) and holds the steps and gain to the hand values within 10⁻⁹.

Every operating point of the `.ac` deck fails ngspice's first Newton pass and is found by gmin stepping. The deck skips that pass and steps gmin by a factor of 100, which with KLU halves the cost of a pattern. The selects move only switches, so the amplifier's operating point is checked once, at the all-low pattern.

A run whose deck, model header, netlist and ngspice agree with an earlier one reads that run's weights again from `build/weights/cache` and prints `weights_cached = 1`. The `flipped_update` fault patches only the estimator, so its copy of the project measures the same stage, and its runs of row 6 cost the converter alone. A fault that changes the stage changes the netlist and is simulated afresh.

### Results

`signoff run signoff/stage.toml` at commit 6398bb8, on the stage schematic, ten samples at each corner:

| Corner | Calibrated, worst (dB) | Calibrated, median (dB) | Raw, worst (dB) | Raw, median (dB) | Stage gain error |
|---|---|---|---|---|---|
| tt | 57.96 | 58.17 | 58.12 | 58.19 | −0.066 % to −0.010 % |
| ss | 57.97 | 58.17 | 58.13 | 58.20 | −0.072 % to −0.017 % |
| ff | 57.96 | 58.17 | 58.10 | 58.19 | −0.065 % to −0.007 % |

Row 6 holds with 2 dB to spare at every corner. The stage is already close to the 58.2 dB ceiling before calibration, because the elements of the sized capacitors deviate by 0.05 % of a step and the gain error is under 0.1 %. The calibration then costs 0.23 dB on sample 10 and between −0.12 dB and +0.04 dB on the others, which is the wander of the second step of the schedule. The study above found the same for drawn capacitors. The same seed draws the same mismatch at every corner, so the three columns are not independent samples.

### Cost

One sample of `sndr` took 17.3 s of one core at tt and 24.1 s at ff, model loads, the 19 analyses and the converter included (user and system time of `vetstage sndr` on tt and ff sample 1 of the sign-off run, on one otherwise idle core while five others ran `make mc-long`). The converter's part was 3.4 s. The ff sample costs more because each of its operating points takes about 290 Newton iterations of gmin stepping against 170 at tt. Both lie within the 30 s per sample, and tt meets the aim of 20 s.

### Weight spread

The kit's cap_mim_m3_1 draws its mismatch per instance, and an element is unit i of both sides. The sizing's unit sigma (0.0734 %) therefore predicts a sigma of σu·sqrt(15/32) = 0.0503 % of a step for each element's deviation from the mean step. `make weight-spread` pools the deviations of every element about its own mean over the ten samples of each corner, so a fixed offset of one element (as from wiring after extraction) drops out, and holds the pooled spread within a factor of 1.4 either way of the prediction. On the run above it gives:

| Corner | Spread (% of a step) | Ratio to the prediction | Lowest and highest element |
|---|---|---|---|
| tt | 0.0499 | 0.993 | 0.352, 1.400 |
| ss | 0.0492 | 0.978 | 0.347, 1.380 |
| ff | 0.0507 | 1.008 | 0.357, 1.421 |

The measured spread agrees with the sizing's sigma within 2.2 %, so neither the kit's mismatch nor the sizing's figure needs correcting. The check pools the elements because ten samples scatter one element's sigma by about a quarter. With the window at 1.4, an intact stage would then put one of the 48 elements of a run outside it, as element 4 at ff shows. `make mc-long` runs 200 samples per corner, where an element's sigma scatters by 5 %, and holds every element to the window as well.

### Long Monte Carlo

`make mc-long` runs row 6 on 200 samples per corner outside CI and holds every element's spread to the window. At commit c59f182 on the schematic it gave:

| Corner | Calibrated, worst (dB) | Calibrated, median (dB) | Raw, worst (dB) | Raw, median (dB) | Pooled spread ratio | Elements, lowest and highest ratio |
|---|---|---|---|---|---|---|
| tt | 57.96 | 58.16 | 58.06 | 58.20 | 1.000 | 0.938, 1.086 |
| ss | 57.97 | 58.16 | 58.05 | 58.20 | 0.986 | 0.924, 1.070 |
| ff | 57.96 | 58.16 | 58.05 | 58.20 | 1.015 | 0.952, 1.102 |

The worst sample of the long run is sample 10 again, which the sign-off run holds too. Every element spreads within 10 % of the sizing's sigma at every corner. Before row 5 joined it, the run took 2440 s on five cores of the development machine and 179 core-minutes (user and system time of `make mc-long`), about 18 s per sample. The row 5 part of `make mc-long` is described in doc/comparator.md.

### Second simulation

`make weights` measures the weights of one sample (tt, mismatch seed 1) twice: by the `.ac` deck and by a transient of two warm-up conversions, one conversion with every select low and one with each select high alone (`src/vetstage/templates/weights/tran.sp.j2`). The input sits at −1 + 2/16 of the reference, so the residue is 0.5 V with no select high and near zero with one, and each residue is read as PHI2 starts to fall. The two must agree on every element's deviation within 0.2 of the predicted deviation sigma. Tests plant a factor of 2 in the deviations and a swap of two elements, both of which fail, and cases just inside and just past the bound (`tests/test_weights.py`).

On the schematic the largest difference is 0.007 sigma (element 0), and the gain is 3.999078 by `.ac` and 3.998935 by the transient (`make weights` in CI on a clean clone of commit ea587c7). On the `mdac` schematic of commit 3538dfc, with its inputs through 1 kΩ a side, the largest difference is 0.009 sigma at element 8, and the gain is 3.996374 by `.ac` and 3.996231 by the transient (`make weights`). The transient runs with trtol = 1 and reltol = 1e-4. At ngspice's defaults it reads a residue of 0.5 V only to about 0.5 mV, and elements 0 and 3 then lay 0.55 and 0.27 sigma from `.ac` on that schematic, past the 0.2 sigma at which the comparison fails. The same error is the likely reason why element 3 alone had moved to 0.126 sigma at commit aed9473; that run was not repeated with the new settings. The transient costs about 250 s of one core, so CI runs it beside the sign-off run.

## Speed

`make bench` runs a whole calibration of 16 M conversions (draws, conversions and updates), the compiled loop alone on drawn conversions, and the plain Python reference, each on one thread. Three runs at commit 93b4a6f on the 8-core development machine, with nothing else running, printed 21.6 to 26.7 M conversions per second for a whole run, 41 to 60 M per second for the compiled loop and 0.10 to 0.17 M per second for the reference. The spread is the machine's, since the same code varied that much between runs a minute apart. Three earlier runs at commit 43a1356, whose loop is the same, gave 18.5 to 25.2 M per second for a whole run, so a whole run meets the aim of 20 M conversions per second most of the time but not always. Drawing the Gaussian noise is about half of its cost.

The reference is written from equations (6), (7) and (23) to (27) and shares no code with the vectorised conversions or the compiled loop. On the same draws the two give the same weights within 10⁻¹² after 20 000 conversions, and the same digitised residue of the test sine exactly (`tests/test_calibration.py`).

## Files

`vetstage calibrate` writes into `build/calibration/` by default:

| File | Contents |
|---|---|
| `summary.json` | the parameters, and for each seed the raw and calibrated SNDR, the conversions to converge and the weight error; the worst seed |
| `seed_N/dac_weights.csv` | the drawn step sizes of each side (`element,p,n`), which `--weights` reads back |
| `seed_N/estimated.csv` | the final DMC weights against their targets |
| `seed_N/convergence.csv` | SNDR, rms weight error and every weight at each checkpoint |
| `convergence.png` | the SNDR and the weight error against conversions, for every seed |

A weights file holds one row per element, numbered from 1, with the normalised step size of each side (nominal 2/(L + 1)). Given with `--weights`, it takes the place of the drawn capacitors, and the comparators, input and noise of each seed stay as they were drawn. CF is not in the file, so the stage gain is then the nominal one with its given error. A missing, garbled, out-of-order or wrong-length file fails, as does a step more than 20 % from nominal. Parameters come from the specification and the sizes, then from a TOML file given with `--config` (the same names as the options, with underscores), then from the command line.
