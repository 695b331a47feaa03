"""Resistance of the ladder's high-resistance poly resistor against its length, per corner."""

import math
import shutil
import time
from pathlib import Path

import numpy as np

from vetstage import ngspice
from vetstage.sweeps import tables

MODEL = "sky130_fd_pr__res_high_po_0p35"
LENGTHS = (1, 2, 4, 8, 16)
COLUMNS = ("l_um", "resistance_ohm")


def table_path(folder, corner):
    return Path(folder) / f"resistor_{corner}.csv"


def segment_voltage(converter, segments):
    """One segment's share of VREFP - VREFN."""
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise ValueError(f"the ladder's segment count must be a positive whole number, got {segments!r}")
    span = converter["reference_high_v"] - converter["reference_low_v"]
    if not span > 0:
        raise ValueError(f"VREFP must lie above VREFN, got {converter['reference_high_v']} and {converter['reference_low_v']} V")
    return span / segments


def _name(index):
    return f"ohm_{index}"


def _deck(lengths, voltage, models, celsius):
    lines = [f"* {MODEL} at {voltage * 1e3:.4g} mV", models, f".temp {celsius}"]
    lines += [line for index, length in enumerate(lengths, 1)
              for line in (f"V{index} a{index} 0 {voltage:.9g}", f"X{index} a{index} 0 0 {MODEL} L={length:g} mult=1 m=1")]
    lines += [".control", "op"]
    lines += [line for index in range(1, len(lengths) + 1)
              for line in (f"let {_name(index)} = -v(a{index}) / i(V{index})", f'echo "{_name(index)} = $&{_name(index)}"')]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(out_dir, corner, voltage, res=None, cap=None, kit="sky130", lengths=LENGTHS):
    """One ngspice session at a corner (gmid.Corner) with its resistor and capacitor corners; writes resistor_{corner}.csv."""
    started = time.monotonic()
    out_dir = Path(out_dir)
    lengths = [float(length) for length in lengths]
    if len(lengths) < 2 or lengths != sorted(set(lengths)) or lengths[0] <= 0:
        raise ValueError(f"resistor lengths must be at least two, positive and ascending, got {lengths}")
    if not voltage > 0:
        raise ValueError(f"the voltage across each resistor must be positive, got {voltage!r}")
    models = ngspice.corner_models(corner.process, res=res, cap=cap, kit=kit)

    run_dir = out_dir / "runs" / f"resistor_{corner.name}"
    shutil.rmtree(run_dir, ignore_errors=True)
    names = [_name(index) for index in range(1, len(lengths) + 1)]
    printed = ngspice.run(_deck(lengths, voltage, models, corner.temp), run_dir, figures=names)
    ohms = [printed[name] for name in names]
    if not all(math.isfinite(value) and value > 0 for value in ohms):
        raise ngspice.SimulationError(run_dir, f"zero, negative or non-finite resistance: {ohms}")

    lines = [f"# {MODEL} at {corner.name} ({corner.process}, resistors {res or 'nominal'}, {corner.temp} C), "
             f"{voltage * 1e3:.4g} mV across each; written by vetstage gmid",
             ",".join(COLUMNS)]
    lines += [f"{length:g},{value:.6g}" for length, value in zip(lengths, ohms)]
    return tables.write(table_path(out_dir, corner.name), lines), time.monotonic() - started


def read(path):
    """Rows of (length, resistance) from a table that `sweep` wrote, checked."""
    rows = tables.read(path, COLUMNS, "resistor")
    if len(rows) < 2:
        raise ValueError(f"{path}: a resistor table needs at least two lengths")
    if np.any(rows <= 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"{path}: lengths must be positive and ascending, resistances positive")
    return rows
