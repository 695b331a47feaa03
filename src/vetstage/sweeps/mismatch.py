"""Threshold mismatch of the 1.8 V devices: pairs of diodes drawn at tt with mismatch on, and the fit of A_VT."""

import json
import math
import shutil
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from vetstage import ngspice
from vetstage.ngspice import SimulationError
from vetstage.sweeps import DEVICES, tables

SECTION = "tt_mm"
# The comparator's devices, at 0.5 um and longer. The kit scales the nfet's mismatch up at short
# lengths (2.4 times at 1/0.15 um), which one A fitted through such a size would carry into all.
SIZES = ((1, 0.5), (2, 0.5), (6, 0.5), (4, 1), (2, 2))
PAIRS = 200
SEED = 1
SUPPLY = 1.8
# Every diode carries the same current per square (I L / W), which puts each size at a
# gm/ID of 13 to 17 /V in the tt tables, in moderate inversion.
SQUARE_CURRENT = {"nfet": 1e-6, "pfet": 0.25e-6}
SAVE_GROUP = 100
OUTPUT = "mismatch.raw"

TABLE = "mismatch.csv"
SUMMARY = "mismatch.json"
COLUMNS = ("device", "w_um", "l_um", "pairs", "sigma_dvt_mv", "sigma_dvgs_mv")
# the fit in the summary must agree with a fit of the table's rounded sigmas
AGREEMENT = 1e-3


class Row(NamedTuple):
    w_um: float
    l_um: float
    pairs: int
    sigma_dvt_mv: float
    sigma_dvgs_mv: float


# sweep

def sweep(out_dir, devices=("nfet", "pfet"), sizes=SIZES, pairs=PAIRS, seed=SEED, kit="sky130", report=None):
    """One ngspice session per device with every size in it; writes mismatch.csv and mismatch.json.

    Returns the table's path and the seconds the sessions took. All checks come
    before the first run.
    """
    started = time.monotonic()
    out_dir = Path(out_dir)
    devices = list(devices)
    sizes = [tuple(size) for size in sizes]

    # checks
    unknown = [device for device in devices if device not in DEVICES]
    if unknown or not devices or len(set(devices)) != len(devices):
        raise ValueError(f"devices must be distinct and known ({', '.join(DEVICES)}), got {devices}")
    _check_sizes(sizes)
    if len(set(sizes)) != len(sizes):
        raise ValueError(f"repeated size in {sizes}")
    if not _whole(pairs) or pairs < 2:
        raise ValueError(f"pairs must be a whole number of at least 2, got {pairs!r}")
    if not _whole(seed) or seed < 1:
        raise ValueError(f"the seed must be a positive whole number, got {seed!r}")
    model = ngspice.model_line(SECTION, kit)
    if shutil.which("ngspice") is None:
        raise SimulationError(out_dir, "ngspice not found on PATH")

    # sessions
    results = {}
    for device in devices:
        run_dir = out_dir / "runs" / f"mismatch_{device}"
        results[device], seconds = _session(device, sizes, pairs, seed, model, run_dir)
        if report is not None:
            report(f"mismatch {device}: {len(sizes)} sizes of {pairs} pairs in {seconds:.1f} s")
    return write(out_dir, results, seed), time.monotonic() - started


def _session(device, sizes, pairs, seed, model, run_dir):
    started = time.monotonic()
    shutil.rmtree(run_dir, ignore_errors=True)
    ngspice.run(deck(device, sizes, pairs, seed, model), run_dir)
    values = read_raw(run_dir / OUTPUT, run_dir)

    rows = []
    for index, (width, length) in enumerate(sizes, 1):
        tags = [[f"{index}_{pair}{side}" for side in "ab"] for pair in range(1, pairs + 1)]
        try:
            vth = np.array([[values[_threshold(device, tag)] for tag in pair] for pair in tags])
            gate = np.array([[values[f"v(g{tag})"] for tag in pair] for pair in tags])
        except KeyError as error:
            raise SimulationError(run_dir, f"{OUTPUT} lacks {error.args[0]}") from None
        vgs = gate if device == "nfet" else SUPPLY - gate
        try:
            sigma_dvt, sigma_dvgs = spread(vth, vgs)
        except ValueError as error:
            raise SimulationError(run_dir, f"W {width:g} um, L {length:g} um: {error}") from None
        rows.append(Row(float(width), float(length), pairs, sigma_dvt, sigma_dvgs))
    return rows, time.monotonic() - started


def deck(device, sizes, pairs, seed, model):
    """The deck of one device: `pairs` pairs of diodes per size, each on its own current source, and one op."""
    name = DEVICES[device]
    lines = [f"* threshold mismatch of {name}, {pairs} pairs per size, seed {seed}", model, f".option seed={seed}"]

    # Each nfet sits between its gate node and ground, each pfet between the supply and its gate node,
    # with bulk on source, so the pfet's VGS is read as VSG.
    if device == "pfet":
        lines.append(f"Vsupply supply 0 {SUPPLY}")
    thresholds = []
    for index, (width, length) in enumerate(sizes, 1):
        current = SQUARE_CURRENT[device] * width / length
        for pair in range(1, pairs + 1):
            for side in "ab":
                tag = f"{index}_{pair}{side}"
                if device == "nfet":
                    lines += [f"I{tag} 0 g{tag} {current:.6g}", f"X{tag} g{tag} g{tag} 0 0 {name} W={width:g} L={length:g} nf=1"]
                else:
                    lines += [f"I{tag} g{tag} 0 {current:.6g}",
                              f"X{tag} g{tag} g{tag} supply supply {name} W={width:g} L={length:g} nf=1"]
                thresholds.append(f"@m.x{tag}.m{name}[vth]")

    # The plot is written whole as an ASCII raw file, because wrdata, let and print look up
    # each vector by name, which costs ngspice over 10 s per thousand devices.
    saves = [" ".join(thresholds[start:start + SAVE_GROUP]) for start in range(0, len(thresholds), SAVE_GROUP)]
    control = [f"save all {saves[0]}", *(f"save {group}" for group in saves[1:]), "op", "set filetype=ascii", f"write {OUTPUT}"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def _threshold(device, tag):
    return f"v(@m.x{tag}.m{DEVICES[device]}[vth])"


def read_raw(path, run_dir):
    """The vectors of a one-point ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(run_dir, f"output not written: {path.name}")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first, values = lines.index("Variables:") + 1, lines.index("Values:")
        names = [line.split()[1] for line in lines[first:values]]
        numbers = [float(line.split()[-1]) for line in lines[values + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(run_dir, f"garbled output {path.name}") from None
    if points != 1 or len(names) != count or len(numbers) != count or not all(map(math.isfinite, numbers)):
        raise SimulationError(run_dir, f"garbled output {path.name}: {len(names)} names and {len(numbers)} values "
                                       f"of {count}, {points} points")
    return dict(zip(names, numbers))


def spread(vth, vgs):
    """Sigma in mV of the difference within each pair of the threshold and of VGS, both given in V as pairs x 2.

    The threshold must differ within more than half of the pairs, so that a run
    with mismatch off (or a probe that misses the drawn shift) fails.
    """
    vth, vgs = np.asarray(vth, dtype=float), np.asarray(vgs, dtype=float)
    if vth.ndim != 2 or vth.shape[1] != 2 or vgs.shape != vth.shape:
        raise ValueError(f"expected pairs x 2 values of vth and vgs, got {vth.shape} and {vgs.shape}")
    if len(vth) < 2:
        raise ValueError(f"a spread needs at least two pairs, got {len(vth)}")
    if not (np.all(np.isfinite(vth)) and np.all(np.isfinite(vgs))):
        raise ValueError("non-finite vth or vgs")
    differ = int(np.count_nonzero(vth[:, 0] != vth[:, 1]))
    if 2 * differ <= len(vth):
        raise ValueError(f"vth differs within only {differ} of {len(vth)} pairs, so the mismatch is not drawn")
    dvt, dvgs = vth[:, 0] - vth[:, 1], vgs[:, 0] - vgs[:, 1]
    return float(np.std(dvt, ddof=1) * 1e3), float(np.std(dvgs, ddof=1) * 1e3)


# fit

def fit(sizes, sigmas):
    """A in mV um of sigma = A / sqrt(W L), by least squares through the origin, and the largest relative residual."""
    sizes, sigmas = [tuple(size) for size in sizes], np.asarray(sigmas, dtype=float)
    _check_sizes(sizes)
    if sigmas.shape != (len(sizes),) or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise ValueError(f"need one positive sigma per size, got {sigmas.tolist()} for {len(sizes)} sizes")
    x = 1 / np.sqrt(np.prod(np.array(sizes, dtype=float), axis=1))
    a = float(x @ sigmas / (x @ x))
    return a, float(np.max(np.abs(sigmas - a * x) / sigmas))


def _check_sizes(sizes):
    if not sizes:
        raise ValueError("no sizes")
    for size in sizes:
        if len(size) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                     and math.isfinite(value) and value > 0 for value in size):
            raise ValueError(f"a size is a positive (W, L) in um, got {size!r}")


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


# files

def write(out_dir, results, seed):
    """mismatch.csv from {device: [Row]} and mismatch.json with each device's fit; returns the table's path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    models = " and ".join(DEVICES[device] for device in results)
    lines = [f"# threshold mismatch of {models} pairs at {SECTION}, seed {seed}; "
             "written by vetstage gmid (generated file)", ",".join(COLUMNS)]
    summary = {}
    for device, rows in results.items():
        rounded = [row._replace(sigma_dvt_mv=float(f"{row.sigma_dvt_mv:.4g}"), sigma_dvgs_mv=float(f"{row.sigma_dvgs_mv:.4g}"))
                   for row in rows]
        lines += [f"{device},{row.w_um:g},{row.l_um:g},{row.pairs},{row.sigma_dvt_mv:.4g},{row.sigma_dvgs_mv:.4g}"
                  for row in rounded]
        a, largest = fit([(row.w_um, row.l_um) for row in rounded], [row.sigma_dvt_mv for row in rounded])
        summary[device] = {"a_vt_mv_um": round(a, 4), "largest_residual": round(largest, 4), "seed": seed,
                           "pairs": rows[0].pairs}

    # summary first, so that a table never stands without its fit
    tables.write(out_dir / SUMMARY, [json.dumps(summary, indent=2)])
    return tables.write(out_dir / TABLE, lines)


def read(folder):
    """The rows of mismatch.csv as {device: [Row]}."""
    path = Path(folder) / TABLE
    if not path.is_file():
        raise ValueError(f"mismatch table not found: {path}; run vetstage gmid first")

    result = {}
    for number, line, fields in tables.data_lines(path, COLUMNS):
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            device, pairs = fields[0], int(fields[3])
            width, length, sigma_dvt, sigma_dvgs = (float(fields[index]) for index in (1, 2, 4, 5))
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable row {line!r}") from None
        if device not in DEVICES or pairs < 2 \
                or not all(math.isfinite(value) and value > 0 for value in (width, length, sigma_dvt, sigma_dvgs)):
            raise ValueError(f"{path}:{number}: unreadable row {line!r}")
        rows = result.setdefault(device, [])
        if any((row.w_um, row.l_um) == (width, length) for row in rows):
            raise ValueError(f"{path}:{number}: {device} W {width:g} um, L {length:g} um appears twice")
        rows.append(Row(width, length, pairs, sigma_dvt, sigma_dvgs))
    if not result:
        raise ValueError(f"{path}: no rows")
    return result


def load(folder, devices=("nfet", "pfet")):
    """A_VT in mV um of each device, from mismatch.json, checked against a fit of mismatch.csv."""
    path = Path(folder) / SUMMARY
    if not path.is_file():
        raise ValueError(f"mismatch summary not found: {path}; run vetstage gmid first")
    try:
        summary = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: garbled ({error})") from None
    if not isinstance(summary, dict):
        raise ValueError(f"{path}: garbled (not an object of devices)")
    rows = read(folder)

    result = {}
    for device in devices:
        entry = summary.get(device)
        if not isinstance(entry, dict) or "a_vt_mv_um" not in entry:
            raise ValueError(f"{path}: no A_VT for {device}")
        a = entry["a_vt_mv_um"]
        if not isinstance(a, (int, float)) or isinstance(a, bool) or not math.isfinite(a) or a <= 0:
            raise ValueError(f"{path}: A_VT of {device} is {a!r}, not a positive number")
        if device not in rows:
            raise ValueError(f"{Path(folder) / TABLE}: no rows for {device}")
        refit, _ = fit([(row.w_um, row.l_um) for row in rows[device]], [row.sigma_dvt_mv for row in rows[device]])
        if not math.isclose(a, refit, rel_tol=AGREEMENT):
            raise ValueError(f"{path}: A_VT of {device} is {a:g} mV um, but the table fits {refit:g}; the files are out of step")
        result[device] = float(a)
    return result
