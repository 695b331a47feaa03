"""mdac against the whole stage at each corner, from the runs of the last sign-off run."""

import json
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from vetstage import ngspice, spec
from vetstage.benches import weights as stage_weights

RUNS = Path("build/signoff/stage/spec")
SIZES = Path("build/sizing/stage.json")
OUT = Path("build/equivalence")
CORNERS = "tt,ss,ff"
SAMPLES = "1,2"
REPORT = "equivalence.json"
TABLE = "equivalence.md"

# bounds: percentage points of full scale, a fraction of the mdac noise, and element deviation sigmas
SETTLING_BOUND = 0.001
NOISE_BOUND = 0.02
WEIGHT_BOUND = 0.2

# bench on stage, its partner on mdac, and the figure they share
DECK_PAIRS = (("settle", "settle_mdac", "settling_error_pct"), ("noise", "noise_mdac", "input_noise_uvrms"))
WEIGHT_PAIR = ("weights_stage", "sndr")
CELLS = {"settle": "stage", "noise": "stage", "weights_stage": "stage",
         "settle_mdac": "mdac", "noise_mdac": "mdac", "sndr": "mdac"}
PASSIVES = ("res", "cap", "hbt")


class EquivalenceError(ValueError):
    """Runs that cannot be compared, with the reason in one line."""


# arguments

def corner_names(text):
    names = [name.strip() for name in str(text).split(",")]
    if not all(re.fullmatch(r"\w+", name) for name in names) or len(set(names)) != len(names):
        raise EquivalenceError(f"corners {text!r} are not distinct names separated by commas")
    return names


def sample_numbers(text):
    words = [word.strip() for word in str(text).split(",")]
    if not all(re.fullmatch(r"\d+", word) for word in words):
        raise EquivalenceError(f"samples {text!r} are not whole numbers separated by commas")
    numbers = [int(word) for word in words]
    if min(numbers) < 1 or len(set(numbers)) != len(numbers):
        raise EquivalenceError(f"samples {text!r} must be distinct and start at 1")
    return numbers


def read_corners(limits_path, names):
    """Process, supply, temperature and passives of each named corner, from the limits file."""
    path = Path(limits_path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise EquivalenceError(f"limits file {path} is unreadable: {error}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise EquivalenceError(f"limits file {path} holds no [[corner]] table")
    defined = {entry.get("name"): entry for entry in entries}
    corners = {}
    for name in names:
        entry = defined.get(name)
        if entry is None:
            raise EquivalenceError(f"limits file {path} defines no corner {name}")
        try:
            corners[name] = {"process": str(entry["process"]).lower(), "vdd": float(entry["vdd"]),
                             "temp": float(entry["temp"])} | {part: str(entry.get(part, "typ")).lower() for part in PASSIVES}
        except (KeyError, TypeError, ValueError):
            raise EquivalenceError(f"limits file {path}: corner {name} lacks a process, vdd or temp") from None
    return corners


def read_sizes(sizes_path):
    path = Path(sizes_path)
    try:
        result = json.loads(path.read_text())
        sigma, units = stage_weights.deviation_sigma(result), stage_weights.units_of(result)
    except (OSError, ValueError, KeyError, TypeError, ZeroDivisionError) as error:
        raise EquivalenceError(f"sizing result {path} gives no element deviation sigma: {error!r}") from None
    if not (math.isfinite(sigma) and sigma > 0) or units < 2:
        raise EquivalenceError(f"sizing result {path} gives a deviation sigma of {sigma} over {units} elements")
    return sigma, units


# where a run says it ran

def describe(corner):
    passives = [f"{part} {corner[part]}" for part in PASSIVES if corner.get(part, "typ") != "typ"]
    return ", ".join([corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", *passives])


def parse_corner(text, where):
    """signoff's description of a corner (ss, 1.62 V, 85 C, res high, cap high) as a dictionary."""
    parts = [part.strip().lower() for part in text.split(",")]
    found = {"process": parts[0]} | {part: "typ" for part in PASSIVES}
    for part in parts[1:]:
        if match := re.fullmatch(rf"({ngspice.NUMBER}) v", part):
            found["vdd"] = float(match[1])
        elif match := re.fullmatch(rf"({ngspice.NUMBER}) c", part):
            found["temp"] = float(match[1])
        elif match := re.fullmatch(rf"({'|'.join(PASSIVES)}) (\w+)", part):
            found[match[1]] = match[2]
        else:
            raise EquivalenceError(f"{where}: unreadable corner {text.strip()!r}")
    if not re.fullmatch(r"\w+", found["process"]) or "vdd" not in found or "temp" not in found:
        raise EquivalenceError(f"{where}: unreadable corner {text.strip()!r}")
    return found


def check_corner(found, name, expected, where):
    same = (found["process"] == expected["process"] and math.isclose(found["vdd"], expected["vdd"], abs_tol=1e-9)
            and math.isclose(found["temp"], expected["temp"], abs_tol=1e-9)
            and all(found[part] == expected[part] for part in PASSIVES))
    if not same:
        raise EquivalenceError(f"{where} ran at {describe(found)}, not at corner {name} ({describe(expected)})")


def joined_lines(text):
    """The lines of a netlist with continuation lines put back on the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_cell(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else None


def deck_cell(deck):
    """The cell that the deck's one Xdut line places."""
    placed = [line.split() for line in joined_lines(deck.read_text(errors="replace")) if re.match(r"(?i)xdut\s", line)]
    if len(placed) != 1 or instance_cell(placed[0]) is None:
        raise EquivalenceError(f"{deck}: {len(placed)} Xdut lines, not one that names a cell")
    return instance_cell(placed[0])


def top_cell(netlist):
    """The one subcircuit of a netlist that no other places."""
    defined, placed, inside = [], set(), False
    for line in joined_lines(netlist.read_text(errors="replace")):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            defined.append(words[1].lower())
            inside = True
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("x"):
            placed.add(instance_cell(words))
    tops = [name for name in defined if name not in placed]
    if len(tops) != 1:
        raise EquivalenceError(f"{netlist}: {len(tops)} top cells ({', '.join(tops) or 'none'}), not one")
    return tops[0]


def check_cell(found, bench, where):
    if found.lower() != CELLS[bench]:
        raise EquivalenceError(f"{where} places {found}, but {bench} must run on {CELLS[bench]}")


# deck runs

def read_figure(log, figure):
    lines = [line for line in log.read_text(errors="replace").splitlines()
             if ngspice.FIGURE_SHAPE.match(line) and line.split("=")[0].strip().lower() == figure]
    if len(lines) != 1:
        raise EquivalenceError(f"{log}: {len(lines)} {figure} lines, not one")
    match = ngspice.FIGURE.match(lines[0])
    if match is None or not math.isfinite(float(match[2])):
        raise EquivalenceError(f"{log}: unreadable line {lines[0].strip()!r}")
    return float(match[2])


def read_deck_run(runs, bench, partner, name, corner, figure):
    """The figure of one run of a deck, after its cell and corner are checked."""
    folder = runs / bench / name
    if not folder.is_dir():
        alone = f", so the {partner} run there has no partner" if (runs / partner / name).is_dir() else ""
        raise EquivalenceError(f"{bench} has no run at {name} ({folder} not found){alone}")
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise EquivalenceError(f"{path} not found")

    # deck
    title = deck.read_text(errors="replace").partition("\n")[0]
    match = re.fullmatch(r"\*\s*\S+\s+at\s+(.+?)\s*", title)
    if match is None:
        raise EquivalenceError(f"{deck}: title {title.strip()!r} names no corner")
    check_corner(parse_corner(match[1], deck), name, corner, deck)
    check_cell(deck_cell(deck), bench, deck)

    # log
    text = log.read_text(errors="replace")
    for described in re.findall(r"(?im)^circuit:\s*\*\s*\S+\s+at\s+(.+?)\s*$", text):
        check_corner(parse_corner(described, log), name, corner, log)
    for line in text.splitlines():
        if ngspice.ERROR_LINE.search(line) and not ngspice.FIGURE.match(line):
            raise EquivalenceError(f"{log} reports an error: {line.strip()}")
    return read_figure(log, figure)


# weight runs

def check_header(header, name, corner, sample, seed):
    """The corner, sample and seed that signoff wrote into the header of a command bench."""
    lines = header.read_text(errors="replace").splitlines()
    words = lines[0].lstrip("*").split() if lines else []
    if words != [name, "sample", str(sample)]:
        raise EquivalenceError(f"{header} is for {' '.join(words) or 'nothing'}, not {name} sample {sample}")
    text = "\n".join(lines)
    settings = (("seed", r"(?im)^\.option\s+seed\s*=\s*(\S+)", seed), ("temp", r"(?im)^\.temp\s+(\S+)", corner["temp"]),
                ("vdd", r"(?im)^\.param\s+vdd\s*=\s*(\S+)", corner["vdd"]))
    for option, pattern, value in settings:
        given = re.findall(pattern, text)
        if not given:
            raise EquivalenceError(f"{header} sets no {option}")
        for word in given:
            if not re.fullmatch(ngspice.NUMBER, word) or not math.isclose(float(word), value, abs_tol=1e-9):
                raise EquivalenceError(f"{header} sets {option} {word}, not {value:g}")


def read_weight_run(runs, bench, partner, name, corner, sample, units):
    """The weights and seed of one sample of a command bench, after its cell and corner are checked."""
    folder = runs / bench / f"{name}_sample_{sample}"
    path = folder / "weights.json"
    if not path.is_file():
        alone = (f", so the {partner} run there has no partner"
                 if (runs / partner / folder.name / "weights.json").is_file() else "")
        raise EquivalenceError(f"{bench} has no weights at {name} sample {sample} ({path} not found){alone}")
    try:
        about, weights = stage_weights.read(path)
    except stage_weights.WeightsError as error:
        raise EquivalenceError(str(error)) from None
    if not isinstance(about, dict):
        raise EquivalenceError(f"weights file {path} is not a JSON object")
    steps = np.asarray(weights.steps)
    if steps.ndim != 1 or steps.size != units or not np.all(np.isfinite(steps)):
        raise EquivalenceError(f"weights file {path} holds no {units} finite steps")
    if not (math.isfinite(weights.gain) and weights.gain > 0):
        raise EquivalenceError(f"weights file {path} holds a gain of {weights.gain}")

    # cell, where signoff hands a command bench its cell's netlist as cells.spice
    cells = []
    if "cell" in about:
        cells.append((str(about["cell"]), path))
    if (folder / "cells.spice").is_file():
        cells.append((top_cell(folder / "cells.spice"), folder / "cells.spice"))
    if not cells:
        raise EquivalenceError(f"{folder} names no cell: weights.json has no cell and there is no cells.spice")
    for found, where in cells:
        check_cell(found, bench, where)

    # corner and seed
    recorded = about.get("corner")
    if recorded not in (None, "") and recorded != name:
        raise EquivalenceError(f"weights file {path} was measured at corner {recorded}, not {name}")
    seed = about.get("seed")
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise EquivalenceError(f"weights file {path} names no seed")
    # signoff writes every command bench's header, and only the header names its corner for sure
    header = folder / "header.spice"
    if not header.is_file():
        raise EquivalenceError(f"{header} not found, so the corner and seed of {path} are unknown")
    check_header(header, name, corner, sample, seed)
    return weights, seed, path


def sample_folders(runs, bench, name):
    found = set()
    if (runs / bench).is_dir():
        for folder in (runs / bench).iterdir():
            if match := re.fullmatch(rf"{re.escape(name)}_sample_(\d+)", folder.name):
                found.add(int(match[1]))
    return sorted(found)


# comparisons

def compare_settling(stage, mdac, bound=SETTLING_BOUND):
    """Settling errors in % of full scale, so their difference is in percentage points."""
    difference = stage - mdac
    return {"figure": "settling_error_pct", "stage": stage, "mdac": mdac, "difference": difference,
            "unit": "points of full scale", "bound": bound, "fraction_of_bound": abs(difference) / bound,
            "passed": abs(difference) <= bound}


def compare_noise(stage, mdac, bound=NOISE_BOUND):
    if not mdac > 0 or not stage > 0:
        raise EquivalenceError(f"input noise of {stage} uVrms on stage and {mdac} uVrms on mdac cannot be compared")
    difference = stage / mdac - 1
    return {"figure": "input_noise_uvrms", "stage": stage, "mdac": mdac, "difference": difference,
            "unit": "of mdac", "bound": bound, "fraction_of_bound": abs(difference) / bound,
            "passed": abs(difference) <= bound}


def compare_weights(stage, mdac, sigma, bound=WEIGHT_BOUND):
    """The gain and the worst element of two measurements of the weights, in units of the deviation sigma.

    Element deviations are taken relative to the nominal step as the comparison of the two
    measuring methods takes them, and the gain as its relative difference.
    """
    try:
        gap, element, _ = stage_weights.compare_methods(stage, mdac, sigma, bound)
    except stage_weights.WeightsError as error:
        raise EquivalenceError(str(error)) from None
    if not math.isfinite(gap):
        raise EquivalenceError("a weight is not a finite number")
    step = 2 / len(stage.steps)
    deviations = [float(weights.deviations[element] / step) for weights in (stage, mdac)]
    difference = (deviations[0] - deviations[1]) / sigma
    gain = (stage.gain / mdac.gain - 1) / sigma
    return [{"figure": "gain", "stage": stage.gain, "mdac": mdac.gain, "difference": gain, "unit": "sigma",
             "bound": bound, "fraction_of_bound": abs(gain) / bound, "passed": abs(gain) <= bound},
            {"figure": "element", "element": element, "stage": deviations[0], "mdac": deviations[1],
             "difference": difference, "unit": "sigma", "bound": bound, "fraction_of_bound": gap / bound,
             "passed": gap <= bound}]


# the check

def compare(runs, sizes_path, corners=CORNERS, samples=SAMPLES, limits_path=spec.LIMITS):
    """Every comparison of the two cells, as the report that check writes."""
    runs = Path(runs)
    names, numbers = corner_names(corners), sample_numbers(samples)
    if not runs.is_dir():
        raise EquivalenceError(f"{runs} not found; run signoff run signoff/stage.toml first")
    definitions = read_corners(limits_path, names)
    sigma, units = read_sizes(sizes_path)

    rows = []
    for name in names:
        corner = definitions[name]

        # settling and noise
        for stage_bench, mdac_bench, figure in DECK_PAIRS:
            stage = read_deck_run(runs, stage_bench, mdac_bench, name, corner, figure)
            mdac = read_deck_run(runs, mdac_bench, stage_bench, name, corner, figure)
            compared = compare_settling(stage, mdac) if stage_bench == "settle" else compare_noise(stage, mdac)
            rows.append({"corner": name, "sample": None} | compared)

        # weights by sample
        stage_bench, mdac_bench = WEIGHT_PAIR
        extra = sorted(set(sample_folders(runs, stage_bench, name)) - set(numbers))
        if extra:
            raise EquivalenceError(f"{stage_bench} holds {name} sample {extra[0]}, which is not among samples "
                                   f"{', '.join(map(str, numbers))}")
        for sample in numbers:
            stage, stage_seed, stage_path = read_weight_run(runs, stage_bench, mdac_bench, name, corner, sample, units)
            mdac, mdac_seed, mdac_path = read_weight_run(runs, mdac_bench, stage_bench, name, corner, sample, units)
            if stage_seed != mdac_seed:
                raise EquivalenceError(f"{stage_path} has seed {stage_seed} but its partner {mdac_path} has seed {mdac_seed}")
            if stage_seed != sample:
                raise EquivalenceError(f"{stage_path} and its partner have seed {stage_seed} in the folder of sample {sample}")
            rows += [{"corner": name, "sample": sample} | compared for compared in compare_weights(stage, mdac, sigma)]

    worst = max(rows, key=lambda row: row["fraction_of_bound"])
    return {"runs": str(runs), "corners": names, "samples": numbers, "deviation_sigma": sigma,
            "bounds": {"settling_error_pct": SETTLING_BOUND, "input_noise": NOISE_BOUND, "weights_sigma": WEIGHT_BOUND},
            "comparisons": rows, "worst": worst, "failed": sum(not row["passed"] for row in rows),
            "passed": all(row["passed"] for row in rows)}


def label(row):
    where = row["corner"] + ("" if row["sample"] is None else f" sample {row['sample']}")
    what = {"settling_error_pct": "settling error", "input_noise_uvrms": "input noise", "gain": "gain"}.get(
        row["figure"], f"element {row.get('element')}")
    return f"{where} {what}"


def amount(row):
    if row["figure"] == "settling_error_pct":
        return f"{row['difference']:+.6f} points"
    if row["figure"] == "input_noise_uvrms":
        return f"{row['difference'] * 100:+.3f} %"
    return f"{row['difference']:+.3f} sigma"


def bound(row):
    if row["figure"] == "input_noise_uvrms":
        return f"{row['bound'] * 100:g} %"
    return f"{row['bound']:g} {'points' if row['figure'] == 'settling_error_pct' else 'sigma'}"


def summary(report):
    worst = report["worst"]
    verdict = "pass" if report["passed"] else f"FAIL in {report['failed']} of {len(report['comparisons'])} comparisons"
    return f"equivalence: {verdict}, worst {label(worst)} {amount(worst)} against {bound(worst)}"


def figure_name(row):
    if row["figure"] == "settling_error_pct":
        return "settling error (% of full scale)"
    if row["figure"] == "input_noise_uvrms":
        return "input noise (uVrms)"
    if row["figure"] == "gain":
        return f"gain, sample {row['sample']}"
    return f"worst element {row['element']}, sample {row['sample']} (deviation, % of a step)"


def table(report):
    rows = ["| Corner | Figure | stage | mdac | Difference | Bound | Result |", "|---|---|---|---|---|---|---|"]
    for row in report["comparisons"]:
        if row["figure"] == "element":
            values = [f"{value * 100:+.4f}" for value in (row["stage"], row["mdac"])]
        else:
            values = [f"{value:.6g}" for value in (row["stage"], row["mdac"])]
        rows.append(f"| {row['corner']} | {figure_name(row)} | {values[0]} | {values[1]} | {amount(row)} | {bound(row)} | "
                    f"{'pass' if row['passed'] else 'FAIL'} |")
    worst = report["worst"]
    verdict = ("Every comparison passes." if report["passed"]
               else f"{report['failed']} of {len(report['comparisons'])} comparisons fail.")
    return (f"# Equivalence of mdac and stage\n\nCompared from {report['runs']}. The element deviation sigma "
            f"predicted by the sizing is {report['deviation_sigma'] * 100:.4f} % of a step.\n\n" + "\n".join(rows)
            + f"\n\n{verdict} The worst comparison is {label(worst)}, {amount(worst)} against {bound(worst)}.\n")


def write(out, report):
    """The report as JSON and as a table, both or neither."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    texts = {out / REPORT: json.dumps(report, indent=1) + "\n", out / TABLE: table(report)}
    partials = {path: path.with_name(path.name + ".partial") for path in texts}
    try:
        for path, text in texts.items():
            partials[path].write_text(text)
        for path, partial in partials.items():
            os.replace(partial, path)
    finally:
        for partial in partials.values():
            partial.unlink(missing_ok=True)


def check(runs=RUNS, sizes_path=SIZES, out=OUT, corners=CORNERS, samples=SAMPLES,
          limits_path=spec.LIMITS):
    """Compare, then write the report. An earlier report is removed first, so a failed check leaves none."""
    for name in (REPORT, TABLE):
        (Path(out) / name).unlink(missing_ok=True)
    report = compare(runs, sizes_path, corners, samples, limits_path)
    write(out, report)
    return report


def main(runs=RUNS, sizes_path=SIZES, out=OUT, corners=CORNERS, samples=SAMPLES,
         limits_path=spec.LIMITS):
    """The line to print and the exit status."""
    report = check(runs, sizes_path, out, corners, samples, limits_path)
    return [summary(report), f"report in {Path(out) / TABLE}"], 0 if report["passed"] else 1
