"""gm/ID tables of the kit's 1.8 V devices: the ngspice sweeps and the lookups on them."""

import bisect
import json
import math
import os
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vetstage import ngspice, spec
from vetstage.ngspice import SimulationError
from vetstage.sweeps import DEVICES, mirror, mismatch, resistor, switches, tables

LIMITS = Path("signoff/stage.limits.toml")
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4)
WIDTH = 10
# fingers of 2.5 um, near the drawn ones, whose current per um is some 6 % below a 10 um finger's
FINGERS = 4
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.01
SUPPLY = 1.8
BIAS = {
    "nfet": "source and bulk at 0 V, VGS swept, VDS 0.9 V",
    "pfet": "source and bulk at 1.8 V, VSG swept, VSD 0.9 V; magnitudes recorded",
}
MIN_VGS = 0.2
CROSSING = "cold"

COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "cgd_per_um")
DECK = "sweep.spice"
OUTPUT = "sweep.dat"

# The device's cgg leaves out the overlap capacitances; cgso, cgdo and cgbo are
# added so that ft sees the gate capacitance an ac analysis measures. The gate-drain
# capacitance is the overlap alone, because in saturation the channel adds next to nothing.
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")
FT_FORMULA = "gm / (2 pi (cgg + cgso + cgdo + cgbo))"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    l_um: float
    gm_id: float
    vgs: float
    id_per_um: float
    gm_gds: float
    ft_hz: float
    cgd_per_um: float


@dataclass(frozen=True)
class Size:
    w_um: float
    l_um: float
    gm_id: float
    id: float
    vgs: float
    gm_gds: float
    ft_hz: float


def load_corners(path=LIMITS):
    """The kit and the corners of a limits file."""
    path = Path(path)
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    kit = limits.get("kit")
    if not kit:
        raise ValueError(f"{path}: no kit named")
    entries = limits.get("corner", [])
    if not entries:
        raise ValueError(f"{path}: no [[corner]] entries")

    corners = []
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"]))
    return kit, corners


# sweep

def sweep(out_dir, corners, devices=("nfet", "pfet"), lengths=LENGTHS, jobs=None, kit="sky130", report=None):
    """Sweep every device at every corner, one ngspice session each, and write `{device}_{corner}.csv`.

    All checks come before the first run, so a bad kit, corner or tool leaves
    `out_dir` untouched. `report` is called with one line per finished session.
    """
    out_dir = Path(out_dir)
    corners, devices, lengths = list(corners), list(devices), [float(length) for length in lengths]
    if jobs is None:
        jobs = os.cpu_count() or 1

    # checks
    if not corners:
        raise ValueError("no corners to sweep")
    unknown = [device for device in devices if device not in DEVICES]
    if unknown or not devices:
        raise ValueError(f"unknown devices {unknown}; known devices: {', '.join(DEVICES)}")
    if not lengths or lengths != sorted(set(lengths)) or lengths[0] <= 0:
        raise ValueError(f"lengths must be positive and ascending, got {lengths}")
    if not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs must be a positive count, got {jobs!r}")
    library = ngspice.model_library(kit)
    models = {corner.name: ngspice.model_line(corner.process, kit) for corner in corners}
    if shutil.which("ngspice") is None:
        raise SimulationError(out_dir, "ngspice not found on PATH")

    # sessions
    sessions = [(device, corner) for corner in corners for device in devices]
    (out_dir / "runs").mkdir(parents=True, exist_ok=True)
    paths = {}
    with ThreadPoolExecutor(max_workers=min(jobs, len(sessions))) as pool:
        futures = {
            pool.submit(_session, device, corner, lengths, models[corner.name], library, out_dir): (device, corner)
            for device, corner in sessions
        }
        for future in as_completed(futures):
            device, corner = futures[future]
            try:
                path, points, seconds = future.result()
            except BaseException:
                for pending in futures:
                    pending.cancel()
                raise
            paths[device, corner.name] = path
            if report is not None:
                report(f"{device} {corner.name}: {points} points in {seconds:.1f} s, {path}")
    return [paths[device, corner.name] for device, corner in sessions]


def _session(device, corner, lengths, model, library, out_dir):
    started = time.monotonic()
    stem = f"{device}_{corner.name}"
    run_dir = out_dir / "runs" / stem
    if run_dir.exists():
        shutil.rmtree(run_dir)

    names = [_saved(device, index, quantity) for index in range(1, len(lengths) + 1) for quantity in QUANTITIES]
    ngspice.batch(_deck(device, corner, lengths, model, names), DECK, run_dir)
    vgs, values = read_wrdata(run_dir / OUTPUT, names, _vgs_points(), run_dir)

    rows, count = [], len(QUANTITIES)
    for index, length in enumerate(lengths):
        block = dict(zip(QUANTITIES, values[:, index * count:(index + 1) * count].T))
        current, gm, gds = (np.abs(block[name]) for name in ("id", "gm", "gds"))
        gate = block["cgg"] + block["cgso"] + block["cgdo"] + block["cgbo"]
        if np.any(current <= 0) or np.any(gds <= 0) or np.any(gate <= 0) or np.any(block["cgdo"] == 0):
            raise SimulationError(run_dir, f"zero or negative id, gds or gate capacitance at L = {length:g} um")
        columns = (current / WIDTH, gm / current, gm / gds, gm / (2 * math.pi * gate), np.abs(block["cgdo"]) / WIDTH)
        rows += [(length, vgs[row], *(column[row] for column in columns)) for row in range(len(vgs))]

    # JSON first, so that a table never stands without its description
    about = {
        "device": DEVICES[device],
        "corner": corner.name,
        "process": corner.process,
        "temp_c": corner.temp,
        "w_um": WIDTH,
        "fingers": FINGERS,
        "vds_v": VDS,
        "vsb_v": 0,
        "vgs_v": {"start": 0, "stop": VGS_STOP, "step": VGS_STEP},
        "lengths_um": lengths,
        "bias": BIAS[device],
        "ft": FT_FORMULA,
        "models": str(library),
        "written_by": "vetstage gmid",
    }
    _write(out_dir / f"{stem}.json", json.dumps(about, indent=2) + "\n")
    lines = [f"# {DEVICES[device]} at {corner.name}, W {WIDTH} um in {FINGERS} fingers, VDS {VDS} V, {corner.temp} C; written by vetstage gmid",
             ",".join(COLUMNS)]
    lines += [",".join(f"{value:.7g}" for value in row) for row in rows]
    path = out_dir / f"{stem}.csv"
    _write(path, "\n".join(lines) + "\n")
    return path, len(rows), time.monotonic() - started


def _saved(device, index, quantity):
    return f"@m.xm{index}.m{DEVICES[device]}[{quantity}]"


def _vgs_points():
    return np.arange(round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP


def _deck(device, corner, lengths, model, names):
    model_name = DEVICES[device]
    lines = [
        f"* gm/ID sweep of {model_name} at {corner.name}",
        f".options itl1={ngspice.MAX_ITERATIONS} itl2={ngspice.MAX_ITERATIONS}",
        model,
        f".temp {corner.temp}",
    ]

    # The pfet's source and bulk sit on the supply and its gate source is
    # stacked below them, so the swept value is VSG and the figures stay positive.
    if device == "nfet":
        lines += ["Vgs g 0 0", f"Vds d 0 {VDS}"]
        sweep_source, source = "Vgs", "0"
    else:
        lines += [f"Vsupply s 0 {SUPPLY}", "Vsg s g 0", f"Vsd s d {VDS}"]
        sweep_source, source = "Vsg", "s"
    lines += [f"XM{index} d g {source} {source} {model_name} W={WIDTH} L={length:g} nf={FINGERS}"
              for index, length in enumerate(lengths, 1)]

    lines += [
        ".control",
        "save " + " ".join(names),
        f"dc {sweep_source} 0 {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {OUTPUT} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(path, names, vgs, run_dir):
    """The sweep column and the saved vectors of a `wrdata` file, checked against the expected names and points."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(run_dir, f"sweep output not written: {path.name}")
    lines = path.read_text(errors="replace").split("\n")
    header, rows = lines[0].split(), [line for line in lines[1:] if line.strip()]
    if header[1:] != list(names):
        raise SimulationError(run_dir, f"garbled sweep output {path.name}: header does not name the saved vectors")
    if len(rows) != len(vgs):
        raise SimulationError(run_dir, f"garbled sweep output {path.name}: {len(rows)} rows, expected {len(vgs)}")
    if any(len(row.split()) != len(names) + 1 for row in rows):
        raise SimulationError(run_dir, f"garbled sweep output {path.name}: ragged rows")
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows])
    except ValueError as error:
        raise SimulationError(run_dir, f"garbled sweep output {path.name}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise SimulationError(run_dir, f"garbled sweep output {path.name}: non-finite values")
    if not np.allclose(table[:, 0], vgs, rtol=0, atol=1e-6):
        raise SimulationError(run_dir, f"garbled sweep output {path.name}: sweep points differ from the VGS grid")
    return np.asarray(vgs, dtype=float), table[:, 1:]


def _write(path, text):
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    os.replace(partial, path)


# lookup

class Table:
    """One device at one corner, read from a CSV that `sweep` wrote."""

    def __init__(self, path):
        self.path = Path(path)
        self.lengths, self._branches = _read_table(self.path)

    def gm_id_range(self, l):
        """The lowest and highest gm/ID the lookup covers at length `l`."""
        lower, upper = self._neighbours(l)
        ranges = [(float(self._branches[length][0][0]), float(self._branches[length][0][-1]))
                  for length in {lower, upper}]
        return max(low for low, _ in ranges), min(high for _, high in ranges)

    def at(self, l, gm_id):
        """Point at gm/ID `gm_id` (1/V) and length `l` (um): linear in gm/ID within a length, then linear in L."""
        l, gm_id = float(l), float(gm_id)
        lower, upper = self._neighbours(l)
        low, high = self.gm_id_range(l)
        if not low <= gm_id <= high:
            raise ValueError(f"gm/ID = {gm_id:g} /V is outside {low:.4g} to {high:.4g} /V "
                             f"at L = {l:g} um in {self.path.name}")

        below = self._along(lower, gm_id)
        if upper == lower:
            return Point(l, gm_id, *below)
        above = self._along(upper, gm_id)
        weight = (l - lower) / (upper - lower)
        return Point(l, gm_id, *(a + weight * (b - a) for a, b in zip(below, above)))

    def at_density(self, l, id_per_um):
        """Point of a drawn device at current density `id_per_um` (A/um) and length `l` (um), for the corners
        where the device was not sized: gm/ID is whatever the table gives at that density."""
        l, density = float(l), float(id_per_um)
        if not density > 0:
            raise ValueError(f"current density must be positive, got {id_per_um!r}")
        lower, upper = self._neighbours(l)
        below = self._along_density(lower, density)
        if upper == lower:
            return Point(l, below[0], *below[1:])
        above = self._along_density(upper, density)
        weight = (l - lower) / (upper - lower)
        values = [a + weight * (b - a) for a, b in zip(below, above)]
        return Point(l, values[0], *values[1:])

    def at_vgs(self, l, vgs):
        """Point at gate-source voltage `vgs` (V) and length `l` (um), on the branch that the lookup by gm/ID uses."""
        l, vgs = float(l), float(vgs)
        lower, upper = self._neighbours(l)
        below = self._along_vgs(lower, vgs)
        if upper == lower:
            return Point(l, *below)
        above = self._along_vgs(upper, vgs)
        weight = (l - lower) / (upper - lower)
        return Point(l, *(a + weight * (b - a) for a, b in zip(below, above)))

    def size(self, gm, gm_id, l):
        """Width in um for transconductance `gm` (S) at gm/ID `gm_id` (1/V) and length `l` (um)."""
        if not gm > 0:
            raise ValueError(f"gm must be positive, got {gm!r}")
        point = self.at(l, gm_id)
        current = gm / gm_id
        return Size(current / point.id_per_um, point.l_um, point.gm_id, current, point.vgs, point.gm_gds, point.ft_hz)

    def _neighbours(self, l):
        shortest, longest = self.lengths[0], self.lengths[-1]
        if not shortest <= l <= longest:
            raise ValueError(f"L = {l:g} um is outside {shortest:g} to {longest:g} um in {self.path.name}")
        index = bisect.bisect_left(self.lengths, l)
        if math.isclose(self.lengths[index], l, rel_tol=1e-9):
            return self.lengths[index], self.lengths[index]
        return self.lengths[index - 1], self.lengths[index]

    def _along_density(self, length, density):
        gm_ids, values = self._branches[length]
        densities = np.log(values[1])
        if not densities[-1] <= math.log(density) <= densities[0]:
            raise ValueError(f"{density * 1e6:.4g} uA/um is outside {values[1][-1] * 1e6:.4g} to "
                             f"{values[1][0] * 1e6:.4g} uA/um at L = {length:g} um in {self.path.name}")
        # density falls as gm/ID rises along the branch, so both are reversed for interp
        key = math.log(density)
        gm_id = float(np.interp(key, densities[::-1], gm_ids[::-1]))
        vgs, _, gm_gds, ft, cgd = (float(np.interp(key, densities[::-1], column[::-1])) for column in values)
        return gm_id, vgs, density, gm_gds, ft, cgd

    def _along_vgs(self, length, vgs):
        gm_ids, values = self._branches[length]
        # VGS falls as gm/ID rises along the branch, so both are reversed for interp
        voltages = values[0][::-1]
        if not voltages[0] <= vgs <= voltages[-1]:
            raise ValueError(f"VGS = {vgs:g} V is outside {voltages[0]:.4g} to {voltages[-1]:.4g} V "
                             f"at L = {length:g} um in {self.path.name}")
        gm_id = float(np.interp(vgs, voltages, gm_ids[::-1]))
        _, density, gm_gds, ft, cgd = (float(np.interp(vgs, voltages, column[::-1])) for column in values)
        return gm_id, vgs, density, gm_gds, ft, cgd

    def _along(self, length, gm_id):
        gm_ids, values = self._branches[length]
        return tuple(float(np.interp(gm_id, gm_ids, column)) for column in values)


def _read_table(path):
    if not path.is_file():
        raise FileNotFoundError(f"gm/ID table not found: {path}")

    rows = []
    for number, line, fields in tables.data_lines(path, COLUMNS):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: unreadable row {line!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")

    table = np.array(rows)
    lengths = sorted(float(length) for length in set(table[:, 0]))
    branches = {length: _branch(path, length, table[table[:, 0] == length]) for length in lengths}
    return lengths, branches


def _branch(path, length, rows):
    """gm/ID ascending with vgs, id_per_um, gm_gds, ft_hz and cgd_per_um beside it, on the monotonic part of one length's curve.

    The branch starts at the highest VGS and runs down while gm/ID rises, but
    not below MIN_VGS. The kit's pfet has a dip and hump in gm/ID in moderate
    inversion; the branch stops at the hump, so larger gm/ID raise rather than
    map to two operating points.
    """
    rows = rows[np.argsort(rows[:, 1])]
    rows = rows[rows[:, 1] >= MIN_VGS - 1e-9]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows from VGS = {MIN_VGS} V at L = {length:g} um")
    if np.any(np.diff(rows[:, 1]) <= 0):
        raise ValueError(f"{path}: repeated VGS at L = {length:g} um")

    gm_id = rows[:, 3]
    start = len(rows) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    if start == len(rows) - 1:
        raise ValueError(f"{path}: gm/ID does not fall with VGS at the top of L = {length:g} um")

    branch = rows[start:][::-1]
    return branch[:, 3], branch[:, [1, 2, 4, 5, 6]].T


# command

def main(out="build/gmid", jobs=None, limits=LIMITS, spec_path=None):
    """The device and switch tables at every corner, the device tables at the slow and cold crossing
    that spec/stage.toml names (as corner "cold"), the ladder's resistor at all of them, and the
    threshold mismatch at tt."""
    started = time.monotonic()
    kit, corners = load_corners(limits)
    stage = spec.load(spec_path or spec.SPEC, limits)
    sizing = stage["sizing"]
    corners.append(Corner(CROSSING, sizing["switch_corner"], sizing["switch_vdd_v"], sizing["switch_temperature_c"]))
    # the crossing keeps the passives at nominal, as the combined library's sections do
    passives = {entry["name"]: (entry.get("res"), entry.get("cap")) for entry in stage.corners}
    segment = resistor.segment_voltage(stage["converter"], stage.arch.get("ladder", {}).get("segments"))
    with ThreadPoolExecutor(max_workers=2) as side:
        # the mismatch sweep goes first, because its two sessions are the longest
        pairs = side.submit(mismatch.sweep, out, tuple(DEVICES), kit=kit)
        crossing = side.submit(switches.sweep, out, sizing, kit)
        mirrors = [side.submit(mirror.sweep, out, corner, sizing["bias_length_um"], kit) for corner in corners]
        resistors = [side.submit(resistor.sweep, out, corner, segment, *passives.get(corner.name, (None, None)), kit)
                     for corner in corners]
        paths = sweep(out, corners, jobs=jobs, kit=kit, report=print)
        path, seconds = crossing.result()
        mirror_paths = [future.result()[0] for future in mirrors]
        resistor_paths = [future.result()[0] for future in resistors]
        mismatch_path, mismatch_seconds = pairs.result()
    print(f"switch: {path} in {seconds:.1f} s")
    print(f"resistor: {', '.join(str(item) for item in resistor_paths)}")
    print(f"mismatch: {mismatch_path} in {mismatch_seconds:.1f} s")
    sessions = len(paths) + 1 + len(mirror_paths) + len(resistor_paths) + len(DEVICES)
    print(f"gmid: {sessions} sessions in {time.monotonic() - started:.1f} s")
    return paths + [path] + mirror_paths + resistor_paths + [mismatch_path]
