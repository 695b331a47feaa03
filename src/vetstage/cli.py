"""The vetstage command."""

import argparse
import json
import sys
import time
from pathlib import Path

from vetstage import emit, netlists, sizing, spec
from vetstage.layout import check
from vetstage.ngspice import SimulationError
from vetstage.sizing import crosscheck, rules, switches
from vetstage.sweeps import gmid, mismatch, switches as switch_sweep

# what a command reports as its own failure, in one line and with exit status 1
FAILURES = (spec.SpecError, rules.InfeasibleError, sizing.TableError, netlists.SizesError, check.LayoutError, SimulationError,
            crosscheck.CrossCheckError, ValueError, KeyError, OSError)


def _emit(arguments):
    stage = spec.load(arguments.spec, arguments.limits)
    for path in emit.emit(arguments.out, arguments.sizes, stage):
        print(f"wrote {path}")


def _layout(arguments):
    from vetstage.layout import capdac, comparator, resamp

    result = netlists.load_result(arguments.sizes)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, module in (("resamp", resamp), ("comparator", comparator)):
        devices = netlists.CELLS[name]["devices"](result)
        print(f"wrote {module.write(out / f'{name}.gds', devices)}")
    print(f"wrote {capdac.write(out / 'capdac.gds', result)}")


def _size(arguments):
    started = time.monotonic()
    stage = spec.load(arguments.spec, arguments.limits)
    tables = sizing.load_tables(arguments.tables, stage)
    switch = switches.Conductance(switch_sweep.table_path(arguments.tables))
    try:
        coefficients = mismatch.load(arguments.tables)
    except ValueError as error:
        raise SystemExit(f"size: {error}")
    result = sizing.size(stage, tables, switch, coefficients)
    path = sizing.write(result, arguments.out)
    print(f"wrote {path} and its report in {time.monotonic() - started:.1f} s")


def _offset_check(arguments):
    from vetstage.benches import offset
    try:
        report = offset.check(arguments.sizes, arguments.runs, arguments.out, arguments.corner, arguments.samples)
    except offset.OffsetError as error:
        raise SystemExit(f"offset-check: {error}")
    print(f"offset-check {report['corner']}: predicted {report['predicted_sigma_mv']:.3f} mV, measured "
          f"{report['measured_sigma_mv']:.3f} mV over {report['samples']} samples (mean {report['measured_mean_mv']:+.3f} mV), "
          f"ratio {report['ratio']:.2f}")
    if not report["agree"]:
        raise SystemExit(f"offset-check: the ratio lies outside 1/{report['tolerance']:g} to {report['tolerance']:g}")


def _crosscheck(arguments):
    crosscheck.check_netlist(arguments.mdac_netlist)
    stage = spec.load(arguments.spec, arguments.limits)
    result = json.loads(Path(arguments.sizes).read_text())
    crosscheck.bench_loads(result)
    predicted = crosscheck.predictions(result, stage)
    simulated = crosscheck.run(result, stage, arguments.netlist, arguments.mdac_netlist, Path(arguments.out) / "runs")
    tolerance = stage["sizing"]["ugf_tolerance"]
    ratios, failures = crosscheck.compare(predicted, simulated, tolerance)
    crosscheck.write(Path(arguments.out) / "crosscheck.json", predicted, simulated, ratios, failures, tolerance)
    for name in predicted:
        ratio = f"{ratios[name]:.2f}" if name in ratios else "outside"
        print(f"crosscheck {name}: predicted {predicted[name]:.4g}, simulated {simulated[name]:.4g}, ratio {ratio}")
    if failures:
        raise crosscheck.CrossCheckError("; ".join(failures))


def _check_layout(arguments):
    results = check.check(arguments.gds, arguments.cell)
    found = []
    if "guard_ring" in results:
        found.append("guard ring closed")
    if "interdigitation" in results:
        found.append(f"input pair {results['interdigitation']} with a dummy at each end")
    if "dummy_ring" in results:
        found.append(f"dummy ring complete ({results['dummy_ring']})")
    if "centroid" in results:
        offsets = ", ".join(f"{title} {x:+.3f}/{y:+.3f}" for title, (x, y) in results["centroid"].items())
        found.append(f"centroids within 0.1 pitch of the array centre (x/y pitches: {offsets})")
    print(f"check-layout: {arguments.cell}: {', '.join(found)}")


def _capdac_steps(arguments):
    from vetstage.layout import steps

    result = steps.run(arguments.netlist, arguments.sizes, spec.load(arguments.spec, arguments.limits), arguments.out)
    print(steps.table(result))
    if result["failures"]:
        raise steps.StepsError("; ".join(result["failures"]))


def _picture(arguments):
    from vetstage.layout import picture

    print(f"wrote {picture.draw(arguments.gds, arguments.cell, arguments.out)}")


def _crossings(arguments):
    from vetstage import crossings

    out = Path(arguments.out)
    text = crossings.report(crossings.run(arguments.netlist, out / "runs", jobs=arguments.jobs))
    stage = crossings.report_stage(crossings.run_stage(arguments.stage_netlist, out / "runs", jobs=arguments.jobs))
    stage += "\n" + crossings.report_startup(crossings.run_startup(arguments.mdac_netlist, out / "runs"))
    stage += "\n" + crossings.report_power(crossings.run_power(arguments.stage_netlist, out / "runs"))
    merged = crossings.extracted_mdac(arguments.mdac_netlist, arguments.extracted, out / "runs" / "mdac_extracted.spice")
    stage += "\n" + crossings.report_step(crossings.run_step(merged, out / "runs", jobs=arguments.jobs))
    comparator = "\n".join(crossings.report_comparator(crossings.run_comparator(arguments.comparator_netlist, out / "runs", bench,
                                                                                jobs=arguments.jobs), bench)
                           for bench in crossings.COMPARATOR)
    row = crossings.report_row(crossings.run_row(arguments.subadc_netlist, out / "runs", jobs=arguments.jobs))
    out.mkdir(parents=True, exist_ok=True)
    (out / "resamp.md").write_text("Written by vetstage crossings.\n\n" + text)
    (out / "stage.md").write_text("Written by vetstage crossings.\n\n" + stage)
    (out / "comparator.md").write_text("Written by vetstage crossings.\n\n" + comparator)
    (out / "subadc.md").write_text("Written by vetstage crossings.\n\n" + row)
    print(text + "\n" + stage + "\n" + comparator + "\n" + row, end="")


def _calibrate(arguments):
    from vetstage.calibration import converter as model
    from vetstage.calibration import options, report, run
    from vetstage.calibration import weights as weights_file

    stage = spec.load(arguments.spec, arguments.limits)
    sizes = json.loads(Path(arguments.sizes).read_text()) if arguments.sizes else None
    values = options.defaults(stage, sizes)
    if arguments.config:
        values.update(options.read_config(arguments.config))
    given = {name: getattr(arguments, name) for name in options.PARAMETERS if getattr(arguments, name) is not None}
    values.update(options.checked(given, "command line"))
    converter, settings = options.build(stage, values, sizes)
    if arguments.weights:
        sides = weights_file.read(arguments.weights, converter.elements)
    elif "unit_sigma_pct" not in values:
        raise model.ConverterError("drawn weights need the unit mismatch: give --sizes or --unit-sigma-pct, or --weights")

    out = Path(arguments.out)
    results = []
    for seed in range(values["seed"], values["seed"] + values["samples"]):
        generators = run.streams(seed)
        if arguments.weights:
            factor = 1.0
        else:
            sides, factor = model.draw_capacitors(converter, values["unit_sigma_pct"] / 100, generators["capacitors"])
        offsets = model.draw_offsets(converter, generators["offsets"])
        stage_drawn = model.stage_from_sides(converter, sides, offsets, factor)
        result = run.run(converter, stage_drawn, settings, seed)
        report.write_sample(out, result)
        results.append(result)
        settled = ("not settled by the last checkpoint" if result.converged_after is None
                   else f"converged after {result.converged_after / 1e6:.2f} M conversions")
        print(f"calibrate: seed {seed}: raw {result.raw_db:.2f} dB, calibrated {result.calibrated_db:.2f} dB, {settled}, "
              f"{settings.total / result.seconds / 1e6:.1f} M conversions/s")
    report.write_summary(out, results, values)
    report.plot(out, results, converter.step)
    worst = min(results, key=lambda result: result.calibrated_db)
    print(f"calibrate: worst calibrated SNDR {worst.calibrated_db:.2f} dB (seed {worst.seed}), "
          f"worst raw {min(result.raw_db for result in results):.2f} dB over {len(results)} samples; wrote {out}")


def _sndr(arguments):
    from vetstage.benches import sndr

    lines, status = sndr.main(arguments.sizes, arguments.spec, arguments.limits, cache=arguments.cache,
                              weights_only=arguments.weights_only)
    print("\n".join(lines))
    return status


def _weights(arguments):
    from vetstage.benches import compare

    text, agree = compare.methods(arguments.sizes, arguments.spec, arguments.limits, arguments.netlist,
                                  arguments.corner, arguments.seed, Path(arguments.out))
    print(text, end="")
    if not agree:
        raise compare.stage_weights.WeightsError("the .ac and transient weights disagree; see " + arguments.out)


def _spread(arguments):
    from vetstage.benches import compare

    corners = arguments.corners.split(",") if arguments.corners else None
    text, within = compare.spread(arguments.sizes, arguments.runs, Path(arguments.out), arguments.each, corners,
                                  arguments.samples)
    print(text, end="")
    if not within:
        raise compare.stage_weights.WeightsError("the weight spread lies outside its window; see " + arguments.out)


def _equivalence(arguments):
    from vetstage.benches import equivalence

    lines, status = equivalence.main(arguments.runs, arguments.sizes, arguments.out, arguments.corners, arguments.samples,
                                     arguments.limits)
    print("\n".join(lines))
    return status


def _gmid(arguments):
    gmid.main(arguments.out, arguments.jobs, arguments.limits, arguments.spec)


def calibration_parameters():
    from vetstage.calibration import options

    return options.PARAMETERS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vetstage")
    commands = parser.add_subparsers(dest="command", required=True)
    inputs = argparse.ArgumentParser(add_help=False)
    inputs.add_argument("--spec", default=str(spec.SPEC))
    inputs.add_argument("--limits", default=str(spec.LIMITS))

    command = commands.add_parser("emit", parents=[inputs], help="write the xschem symbols, schematics and testbenches")
    command.add_argument("--out", default="xschem")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.set_defaults(run=_emit)

    command = commands.add_parser("layout", help="draw the layouts")
    command.add_argument("--out", default="build/gds")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.set_defaults(run=_layout)

    command = commands.add_parser("size", parents=[inputs], help="size the stage from its specification")
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--out", default="build/sizing")
    command.set_defaults(run=_size)

    command = commands.add_parser("crosscheck", parents=[inputs], help="predicted gain, noise and unity-gain frequency against ngspice")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--netlist", default="build/xschem/resamp.spice")
    command.add_argument("--mdac-netlist", default="build/xschem/mdac.spice")
    command.add_argument("--out", default="build/sizing")
    command.set_defaults(run=_crosscheck)

    command = commands.add_parser("offset-check", help="row 5's offset sigma from the sign-off run against sizing rule 3")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--runs", default="build/signoff/stage/spec/offset")
    command.add_argument("--out", default="build/sizing/offset_check.json")
    command.add_argument("--corner", default="tt")
    command.add_argument("--samples", type=int, default=40)
    command.set_defaults(run=_offset_check)

    command = commands.add_parser("crossings", help="the benches of resamp and the stage at the crossings, outside CI")
    command.add_argument("--stage-netlist", default="build/xschem/stage.spice")
    command.add_argument("--mdac-netlist", default="build/xschem/mdac.spice")
    command.add_argument("--subadc-netlist", default="build/xschem/subadc.spice")
    command.add_argument("--comparator-netlist", default="build/xschem/comparator.spice")
    command.add_argument("--netlist", default="build/xschem/resamp.spice")
    command.add_argument("--extracted", nargs="+", default=["build/signoff/stage/netlists/resamp.spice", "build/signoff/stage/netlists/capdac.spice"],
                         help="netlists whose cells take the place of mdac's own in the step case")
    command.add_argument("--out", default="build/crossings")
    command.add_argument("--jobs", type=int, default=None)
    command.set_defaults(run=_crossings)

    command = commands.add_parser("check-layout", help="layout rules beyond the kit's decks")
    command.add_argument("gds")
    command.add_argument("--cell", default="resamp")
    command.set_defaults(run=_check_layout)

    command = commands.add_parser("picture", help="a PNG of a drawn cell for the documents")
    command.add_argument("gds")
    command.add_argument("--cell", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=_picture)

    command = commands.add_parser("capdac-steps", parents=[inputs], help="DAC step sizes of the extracted capdac, with one ngspice check")
    command.add_argument("--netlist", default="build/signoff/stage/netlists/capdac.spice")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--out", default="build/steps")
    command.set_defaults(run=_capdac_steps)

    command = commands.add_parser("gmid", parents=[inputs], help="sweep the gm/ID tables and the threshold mismatch of the 1.8 V devices")
    command.add_argument("--out", default="build/gmid")
    command.add_argument("--jobs", type=int, default=None)
    command.set_defaults(run=_gmid)

    command = commands.add_parser("calibrate", parents=[inputs], help="the estimator in the behavioural converter")
    command.add_argument("--sizes", default=str(netlists.SIZES), help="sized stage; '' for none")
    command.add_argument("--weights", help="DAC step sizes per side (element,p,n) instead of drawn ones")
    command.add_argument("--config", help="TOML file of parameters")
    command.add_argument("--out", default="build/calibration")
    for name, (kind, about) in calibration_parameters().items():
        flag = "--" + name.replace("_", "-")
        if kind is bool:
            command.add_argument(flag, action=argparse.BooleanOptionalAction, default=None, help=about)
        elif kind is list:
            command.add_argument(flag, type=float, nargs="+", default=None, help=about)
        else:
            command.add_argument(flag, type=kind, default=None, help=about)
    command.set_defaults(run=_calibrate)

    command = commands.add_parser("sndr", parents=[inputs], help="row 6 for one sample under signoff: weights, then the converter")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--cache", default=None, help="folder of earlier .ac runs by digest, read again where all inputs agree")
    command.add_argument("--weights-only", action="store_true", help="measure and keep the weights, and run no converter")
    command.set_defaults(run=_sndr)

    command = commands.add_parser("weights", parents=[inputs],
                                  help="the weights of mdac (or stage) by .ac and by a transient on one mismatch sample, compared")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--netlist", default="build/xschem/mdac.spice")
    command.add_argument("--corner", default="tt")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--out", default="build/weights")
    command.set_defaults(run=_weights)

    command = commands.add_parser("weight-spread", parents=[inputs],
                                  help="spread of the sndr bench's weights over the samples of each corner")
    command.add_argument("runs", help="folder holding the sndr runs of signoff")
    command.add_argument("--each", action="store_true", help="hold every element to the window too, for long runs")
    command.add_argument("--corners", default=None, help="the corners the runs must hold, comma separated")
    command.add_argument("--samples", type=int, default=None, help="the samples, 1 to N, that each corner must hold")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--out", default="build/weights")
    command.set_defaults(run=_spread)

    command = commands.add_parser("equivalence", help="mdac against stage at each corner, from the runs of the last signoff run")
    command.add_argument("runs", nargs="?", default="build/signoff/stage/spec", help="the spec folder of the signoff run")
    command.add_argument("--corners", default="tt,ss,ff", help="the corners to compare, comma separated")
    command.add_argument("--samples", default="1,2", help="the weights_stage samples, each compared with sndr's of the same seed")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--limits", default=str(spec.LIMITS))
    command.add_argument("--out", default="build/equivalence")
    command.set_defaults(run=_equivalence)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except FAILURES as error:
        print(f"{arguments.command}: FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
