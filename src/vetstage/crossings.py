"""The shortest benches of resamp and of the stage once at the crossings the specification's ranges allow, outside CI."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vetstage import ngspice

# name, model section, temperature, supply
CROSSINGS = [
    ("slow and cold", "ss", -40, 1.62),
    ("fast and hot at low supply", "ff", 85, 1.62),
    ("typical devices, passives high", "hh", 27, 1.8),
    ("typical devices, passives low", "ll", 27, 1.8),
    ("resistors high, capacitors low", "hl", 27, 1.8),
    ("resistors low, capacitors high", "lh", 27, 1.8),
]
FIGURES = {"amp_ac": ["dc_gain_db", "ugf_mhz", "phase_margin_deg", "op_vocm_v"], "reset": ["reset_diff_mv"]}
SETTLE = ["settling_error_pct", "gain_error_pct", "output_low_v", "output_high_v"]
# cases of the stage at the slow and cold crossing beside the plain settle run: the ends of the
# input common mode, and a small residue that leaves the outputs near 0.9 V to 1.0 V
STARTUP = ["startup_conversions", "startup_step_mv", "startup_common_mode_v"]
CASES = {"input common mode 0.8 V": {"input_common_mode": 0.8}, "input common mode 1.0 V": {"input_common_mode": 1.0},
         "residue 0.15 V": {"residue": 0.15}}


def run(netlist, out_dir, benches=Path("build/benches"), jobs=None):
    out_dir = Path(out_dir)
    runs = [(crossing, bench) for crossing in CROSSINGS for bench in FIGURES]

    def one(item):
        (name, corner, celsius, vdd), bench = item
        deck = ngspice.bench_deck(Path(benches) / f"{bench}.spice", netlist, corner, celsius, vdd)
        return ngspice.run(deck, out_dir / f"{corner}_{celsius:g}_{vdd:g}" / bench, figures=FIGURES[bench])

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, runs))
    table = {}
    for (crossing, bench), figures in zip(runs, results):
        table.setdefault(crossing, {}).update({name: figures[name] for name in FIGURES[bench]})
    return table


def run_stage(netlist, out_dir, benches=Path("build/benches"), jobs=None):
    """settle at every crossing, and its cases at the slow and cold one."""
    out_dir = Path(out_dir)
    runs = [(crossing, "plain", {}) for crossing in CROSSINGS]
    runs += [(CROSSINGS[0], case, parameters) for case, parameters in CASES.items()]

    def one(item):
        (name, corner, celsius, vdd), case, parameters = item
        deck = ngspice.bench_deck(Path(benches) / "settle.spice", netlist, corner, celsius, vdd, parameters)
        folder = out_dir / f"{corner}_{celsius:g}_{vdd:g}" / ("settle" + "".join(f"_{key}_{value:g}" for key, value in parameters.items()))
        return ngspice.run(deck, folder, figures=SETTLE)

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, runs))
    return {(crossing, case): {name: figures[name] for name in SETTLE} for (crossing, case, _), figures in zip(runs, results)}


def run_startup(netlist, out_dir, benches=Path("build/benches")):
    """startup at the slow and cold crossing, where the CMFB's loop is slowest."""
    name, corner, celsius, vdd = CROSSINGS[0]
    deck = ngspice.bench_deck(Path(benches) / "startup.spice", netlist, corner, celsius, vdd)
    figures = ngspice.run(deck, Path(out_dir) / f"{corner}_{celsius:g}_{vdd:g}" / "startup", figures=STARTUP)
    return {CROSSINGS[0]: {figure: figures[figure] for figure in STARTUP}}


STEP = ["step_error_mv", "step_rise_mv", "step_fall_mv", "step_small_mv", "rise_residue_v", "fall_residue_v", "small_residue_v"]
# the slow and cold crossing with typical passives, and with the ss corner's high passives
STEP_PASSIVES = {"typical": None, "high": ("high", "high")}


def extracted_mdac(netlist, extracted, out):
    """mdac's schematic netlist with the subcircuits that the extracted netlists define taken from them.

    A cell that `extracted` does not define, or a netlist that is missing, fails.
    """
    paths = [Path(netlist), *map(Path, extracted)]
    for path in paths:
        if not path.is_file():
            raise ngspice.SimulationError(path.parent, f"netlist not found: {path}")
    texts = [path.read_text() for path in paths[1:]]
    defined = {name for text in texts for name in ngspice.subcircuits(text)}
    kept, dropped = ngspice.without_subcircuits(paths[0].read_text().split("\n"), defined)
    defined -= dropped
    if defined:
        raise ngspice.SimulationError(Path(out).parent, f"the schematic of mdac holds no {', '.join(sorted(defined))}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* mdac's schematic with " + ", ".join(str(path) for path in paths[1:]) + ", written by vetstage crossings\n"
                   + "\n".join(texts) + "\n" + "\n".join(kept))
    return out


def run_step(netlist, out_dir, benches=Path("build/benches"), jobs=None):
    """step at the slow and cold crossing, with typical passives and with high passives: what a
    full-scale input step leaves in the next residue, on the netlist of mdac given."""
    out_dir = Path(out_dir)
    name, corner, celsius, vdd = CROSSINGS[0]

    def one(passives):
        models = ngspice.corner_models(corner, *STEP_PASSIVES[passives]) if STEP_PASSIVES[passives] else None
        deck = ngspice.bench_deck(Path(benches) / "step.spice", netlist, corner, celsius, vdd, models=models)
        folder = out_dir / f"{corner}_{celsius:g}_{vdd:g}" / f"step_passives_{passives}"
        ngspice.run(deck, folder)
        return read_log(folder / "run.log", STEP)

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, STEP_PASSIVES))
    return {(CROSSINGS[0], passives): figures for passives, figures in zip(STEP_PASSIVES, results)}


COMPARATOR = {
    "offset": ["offset_mv", "decision_ns", "kickback_mv", "tap_peak_mv"],
}
ROW = ["row_decision_ns", "row_decision_k1_ns", "row_decision_k8_ns", "row_decision_k15_ns", "decision_errors", "row_ua",
       "ladder_ua", "subadc_ua", "tap_error_mv"]
POWER = ["decision_errors", "select_margin_ns", "edge_order_ns"]
# margins are worst at their least, every other figure at its greatest
LEAST_IS_WORST = {"select_margin_ns", "edge_order_ns"}


def run_comparator(netlist, out_dir, bench, benches=Path("build/benches"), jobs=None):
    """A comparator bench at every crossing, without mismatch: offset gives the built-in offset at the
    outermost threshold, its decision time and what it leaves on the taps, subadc the row on the ladder."""
    out_dir = Path(out_dir)
    names = COMPARATOR[bench]

    def one(crossing):
        _, corner, celsius, vdd = crossing
        deck = ngspice.bench_deck(Path(benches) / f"{bench}.spice", netlist, corner, celsius, vdd)
        return ngspice.run(deck, out_dir / f"{corner}_{celsius:g}_{vdd:g}" / bench, figures=names)

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, CROSSINGS))
    return {crossing: {name: figures[name] for name in names} for crossing, figures in zip(CROSSINGS, results)}


def run_row(netlist, out_dir, benches=Path("build/benches"), jobs=None):
    """subadc at every crossing: the row's decision time, decisions, current and taps."""
    out_dir = Path(out_dir)

    def one(crossing):
        _, corner, celsius, vdd = crossing
        folder = out_dir / f"{corner}_{celsius:g}_{vdd:g}" / "subadc"
        ngspice.run(ngspice.bench_deck(Path(benches) / "subadc.spice", netlist, corner, celsius, vdd), folder)
        return read_log(folder / "run.log", ROW)

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, CROSSINGS))
    return dict(zip(CROSSINGS, results))


def run_power(netlist, out_dir, benches=Path("build/benches")):
    """power of the whole stage at the slow and cold crossing: wrong decisions, the select margin
    before PHI2 and the order of the sampling edge and the comparators' window."""
    _, corner, celsius, vdd = CROSSINGS[0]
    folder = Path(out_dir) / f"{corner}_{celsius:g}_{vdd:g}" / "power"
    ngspice.run(ngspice.bench_deck(Path(benches) / "power.spice", netlist, corner, celsius, vdd), folder)
    return {CROSSINGS[0]: read_log(folder / "run.log", POWER)}


def read_log(log, names):
    """The figures `names` from the log of a finished run. A missing log or figure, an error line
    or a figure line that does not parse fails."""
    log = Path(log)
    if not log.is_file():
        raise ngspice.SimulationError(log.parent, f"no run log {log.name}")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if ngspice.ERROR_LINE.search(line) and not ngspice.FIGURE.match(line):
            raise ngspice.SimulationError(log.parent, f"the run reported: {line.strip()}")
    printed = ngspice.read_figures(text.split("\n* stderr\n", 1)[0], log.parent)
    missing = [name for name in names if name not in printed]
    if missing:
        raise ngspice.SimulationError(log.parent, f"figures not printed: {', '.join(missing)}")
    return {name: printed[name] for name in names}


def worst(table, names):
    """Each figure's worst value over the crossings of `table`."""
    if not table:
        raise ValueError("no crossings to take the worst of")
    picked = {}
    for name in names:
        values = [figures[name] for figures in table.values()]
        picked[name] = min(values) if name in LEAST_IS_WORST else max(values)
    return picked


def _per_crossing(table, names):
    lines = ["| Crossing | Section | Temperature | Supply | " + " | ".join(names) + " |", "|" + "---|" * (4 + len(names))]
    for (name, corner, celsius, vdd), figures in table.items():
        lines.append(f"| {name} | {corner} | {celsius} C | {vdd} V | "
                     + " | ".join(f"{figures[figure]:.4g}" for figure in names) + " |")
    return "\n".join(lines) + "\n"


def report_comparator(table, bench):
    return _per_crossing(table, COMPARATOR[bench])


def _with_worst(table, names):
    values = worst(table, names)
    return _per_crossing(table, names) + "| worst | | | | " + " | ".join(f"{values[name]:.4g}" for name in names) + " |\n"


def report_row(table):
    return _with_worst(table, ROW)


def report_power(table):
    return _with_worst(table, POWER)


def report_startup(table):
    return _per_crossing(table, STARTUP)


def report_stage(table):
    lines = ["| Crossing | Section | Temperature | Supply | Case | " + " | ".join(SETTLE) + " |",
             "|" + "---|" * (5 + len(SETTLE))]
    for ((name, corner, celsius, vdd), case), figures in table.items():
        lines.append(f"| {name} | {corner} | {celsius} C | {vdd} V | {case} | "
                     + " | ".join(f"{figures[figure]:.4g}" for figure in SETTLE) + " |")
    return "\n".join(lines) + "\n"


def report_step(table):
    lines = ["| Crossing | Section | Temperature | Supply | Passives | " + " | ".join(STEP) + " |", "|" + "---|" * (5 + len(STEP))]
    for ((name, corner, celsius, vdd), passives), figures in table.items():
        lines.append(f"| {name} | {corner} | {celsius} C | {vdd} V | {passives} | "
                     + " | ".join(f"{figures[figure]:.4g}" for figure in STEP) + " |")
    return "\n".join(lines) + "\n"


def report(table):
    return _per_crossing(table, [name for names in FIGURES.values() for name in names])
