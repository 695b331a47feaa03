"""The vetstage command."""

import argparse
import sys
from pathlib import Path

import json
import time

from vetstage import emit, gmid, netlists, sizing, spec
from vetstage.layout import check
from vetstage.ngspice import SimulationError
from vetstage.sizing import crosscheck, rules, switches


def _emit(arguments):
    try:
        path = emit.emit_resamp(arguments.out, arguments.sizes)
    except netlists.SizesError as error:
        print(f"emit: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def _layout(arguments):
    from vetstage.layout import resamp

    try:
        devices = netlists.resamp(netlists.load_sizes(arguments.sizes))
    except netlists.SizesError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "resamp.gds"
    resamp.write(path, devices)
    print(f"wrote {path}")
    return 0


def _tables(folder, corner):
    folder = Path(folder)
    return gmid.Table(folder / f"nfet_{corner}.csv"), gmid.Table(folder / f"pfet_{corner}.csv")


def _size(arguments):
    started = time.monotonic()
    try:
        stage = spec.load(arguments.spec, arguments.limits)
        nfet, pfet = _tables(arguments.tables, "tt")
        switch = switches.Conductance(switches.table_path(arguments.tables))
        result = sizing.size(stage, nfet, pfet, switch)
    except (spec.SpecError, rules.InfeasibleError, ValueError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    path = sizing.write(result, arguments.out)
    print(f"wrote {path} and its report in {time.monotonic() - started:.1f} s")
    return 0


def _crosscheck(arguments):
    try:
        stage = spec.load(arguments.spec, arguments.limits)
        result = json.loads(Path(arguments.sizes).read_text())
        predicted = crosscheck.predictions(result, stage)
        simulated = crosscheck.run(result, stage, arguments.netlist, Path(arguments.out) / "runs")
    except (spec.SpecError, SimulationError, ValueError, KeyError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    ratios, failures = crosscheck.compare(predicted, simulated)
    crosscheck.write(Path(arguments.out) / "crosscheck.json", predicted, simulated, ratios, failures)
    for name in predicted:
        ratio = f"{ratios[name]:.2f}" if name in ratios else "outside"
        print(f"crosscheck {name}: predicted {predicted[name]:.4g}, simulated {simulated[name]:.4g}, ratio {ratio}")
    for failure in failures:
        print(f"crosscheck: FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


def _check_layout(arguments):
    try:
        check.check(arguments.gds, arguments.cell)
    except check.LayoutError as error:
        print(f"check-layout: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"check-layout: {arguments.cell}: guard ring closed")
    return 0


def _gmid(arguments):
    try:
        gmid.main(arguments.out, arguments.jobs, arguments.limits, arguments.spec)
    except (ValueError, OSError, SimulationError, spec.SpecError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vetstage")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("emit", help="write the xschem schematics")
    command.add_argument("--out", default="xschem")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.set_defaults(run=_emit)

    command = commands.add_parser("layout", help="draw the layouts")
    command.add_argument("--out", default="build/gds")
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.set_defaults(run=_layout)

    command = commands.add_parser("size", help="size the stage from its specification")
    command.add_argument("--spec", default=str(spec.SPEC))
    command.add_argument("--limits", default=str(spec.LIMITS))
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--out", default="build/sizing")
    command.set_defaults(run=_size)

    command = commands.add_parser("crosscheck", help="predicted A0 and noise against ngspice at tt")
    command.add_argument("--spec", default=str(spec.SPEC))
    command.add_argument("--limits", default=str(spec.LIMITS))
    command.add_argument("--sizes", default=str(netlists.SIZES))
    command.add_argument("--netlist", default="build/xschem/resamp.spice")
    command.add_argument("--out", default="build/sizing")
    command.set_defaults(run=_crosscheck)

    command = commands.add_parser("check-layout", help="layout rules beyond the kit's decks")
    command.add_argument("gds")
    command.add_argument("--cell", default="resamp")
    command.set_defaults(run=_check_layout)

    command = commands.add_parser("gmid", help="sweep the gm/ID tables of the 1.8 V devices")
    command.add_argument("--out", default="build/gmid")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--limits", default="signoff/stage.limits.toml")
    command.add_argument("--spec", default=str(spec.SPEC))
    command.set_defaults(run=_gmid)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments) or 0


if __name__ == "__main__":
    sys.exit(main())
