# vetstage

vetstage sizes the front stage of a 10-bit, 2 MS/s pipelined ADC on SKY130 and proves the sizing in ngspice 45 on the laid-out, extracted stage. The stage is a fully differential multi-bit switched-capacitor MDAC (cap_mim_m3_1 units on one summing node and a residue amplifier) with a row of dynamic comparators. Its DAC mismatch is calibrated by the statistics-based estimator of *Digital Calibration of DAC Unit Elements Mismatch in Pipelined ADCs* (Mafi, Yavari, Shamsi).

This release holds the sizing tool and the cells it sizes. The residue amplifier `resamp`, the comparator and the capacitor array `capdac` have schematics, layouts and testbenches, and sign off on their extracted netlists. The stage is split as the signal is: `mdac` holds `capdac`, the switches, select logic, clock buffers and `resamp`, `subadc` holds the threshold ladder and the fifteen comparators, and `stage` places both and clocks the row from the MDAC's buffers. These three are schematics only so far. Rows 2, 3 and 4 of the specification run on `stage`, row 3 with the comparators deciding and a DES in the testbench that turns their decisions into the DAC selects. The runs that repeat a bench (row 6's Monte Carlo samples, the stretch variants and mismatch samples) run on `mdac`, and `vetstage equivalence` shows at each corner that `mdac` gives the same settling, noise and weights as `stage` (`doc/stage.md`). The estimator of the DAC step sizes runs in a behavioural model of the whole converter (`vetstage calibrate`, `doc/estimator.md`), and the `sndr` bench measures the step sizes and gain of each Monte Carlo sample of `mdac` and runs that converter on them (row 6). The comparator, its offset bench (row 5) and the row on the ladder are described in `doc/comparator.md`, the layouts in `doc/layout.md`. Everything not built or not met yet is listed in `signoff/pending`.

The flow reads like the Makefile:

| Step | Command | Output |
|---|---|---|
| gm/ID tables | `vetstage gmid` | `build/gmid/`: nfet_01v8 and pfet_01v8, an nfet mirror and res_high_po_0p35, at every corner and at the slow and cold crossing; switch conductance at that crossing; the threshold mismatch of both devices at tt (`mismatch.csv`, `mismatch.json`) |
| sizing | `vetstage size` | `build/sizing/stage.json` and `report.md` |
| schematics | `vetstage emit` | `xschem/`: each cell's symbol and schematic, and a testbench `tb_CELL_BENCH.sch` for each bench template, two for `settle`, `noise`, `psrr` and `power` (`BENCH` on `stage`, `BENCH_mdac` on `mdac`; committed, and the build compares a fresh copy) |
| netlists | `make netlists` | `build/xschem/CELL.spice`, and the decks `build/benches/BENCH.spice` that xschem writes from the testbenches |
| layout | `vetstage layout` | `build/gds/resamp.gds`, `build/gds/comparator.gds` and `build/gds/capdac.gds` |
| layout rules | `vetstage check-layout` | the guard ring of `resamp` and of `comparator`, the interdigitation of their input pairs, and the dummy ring and group centroids of `capdac` |
| pictures | `make pictures` | `doc/capdac.png`, the drawn array for `doc/layout.md` (committed) |
| sign-off | `signoff run signoff/stage.toml` | `build/signoff/stage/` |
| equivalence | `make equivalence` | `mdac` against `stage` at tt, ss and ff from the last sign-off run: settling error, noise, and the `.ac` gain and weights of mismatch samples 1 and 2 (`build/equivalence/`) |
| cross-check | `vetstage crosscheck` | predicted A0, output noise, the MDAC's gain error and the noise of each phase against ngspice at tt, and the unity-gain frequency at tt and ss |
| calibration | `vetstage calibrate` | `build/calibration/`: the estimator in the behavioural converter on drawn or given DAC weights, with the raw and calibrated SNDR, the estimated weights, the convergence record and a plot (`make calibrate` runs ten seeds on the sized capacitors) |
| row 6 | `vetstage sndr` | one sample's step sizes and gain of `mdac` by `.ac` and the calibrated and raw SNDR; `signoff` runs it for each corner and sample, and with `--weights-only` on `stage` for the equivalence |
| capdac steps | `make capdac-steps` | each unit's capacitance to its summing node with its wiring in the last sign-off run's extraction of `capdac`, per group against the sizing's unit sigma, the summing nodes' wiring against the sizing's allowance, with one ngspice check (`build/steps/capdac_steps.json`) |
| offset check | `make offset-check` | row 5's offset sigma at tt in the last sign-off run against the one that sizing rule 3 predicts (`build/sizing/offset_check.json`) |
| weights | `make weights` | the `.ac` weights of `mdac` against a transient of one conversion per select pattern, at tt on one mismatch seed (`build/weights/methods.md`) |
| weight spread | `make weight-spread` | the spread of the weights of the last sign-off run against the sizing's sigma (`build/weights/spread.md`) |
| long Monte Carlo | `make mc-long` | row 5 on 400 samples per corner, and row 6 on 200 with every element's spread, outside CI (`build/mc-long/`) |
| crossings | `make crossings` | the benches of the extracted `resamp` and `offset` of the extracted comparator, `subadc` on the sub-ADC schematic, `settle` and `startup` of the `mdac` schematic, `step` of `mdac` with the extracted `resamp` and `capdac`, and `power` of the `stage` schematic, at the crossings, outside CI (`build/crossings/`) |

`make bench` prints the wall time of the sweeps and of the sizing (`make bench-sweeps`), and the conversions per second of the calibration: a whole run, its loop compiled by numba, and the plain Python reference of that loop (`make bench-calibration`). CI runs only the calibration's part, because its build has just run the sweeps and the sizing.

## Use

Set up and build everything, including the sign-off run:

    make

Run the tests, spread over the cores by pytest-xdist:

    make test

The first `make` makes its own virtual environment in `.venv`, with numba besides numpy, scipy, pandas, matplotlib, jinja2, klayout, pytest and pytest-xdist, because the estimator's loop is compiled with it. `make` needs `PDK_ROOT` pointing at the kits (sky130A), and xschem, ngspice, Magic, Netgen and KLayout on the PATH.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and configured in `signoff/stage.toml`. It runs the kit's DRC and LVS, extracts parasitics, runs the netlisted testbenches in `build/benches/` on the extracted netlists at the corners of the specification, and holds each figure against `signoff/stage.limits.toml`, the locked copy of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `spec/stage.toml` | the architecture choices; every limit is in `signoff/stage.limits.toml` |
| `src/vetstage/` | the package: `spec`, `ngspice`, `sweeps/` (the gm/ID, mirror, switch, resistor and threshold mismatch sweeps of the kit), `sizing/` (which reads their tables), `netlists`, `emit` with `templates/`, `layout/`, `calibration/`, `benches/` (the command benches and their weight checks), `cli` |
| `xschem/` | symbols, schematics and testbenches written by `vetstage emit`, committed |
| `signoff/` | `stage.toml`, the locked `stage.limits.toml`, `pending` |
| `tests/` | pytest, with `cases/` for inputs we write, `faults/` for deliberate test bugs |
| `doc/` | design notes and the design review table |
