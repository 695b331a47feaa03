"""Reading and writing the small CSV tables of the mirror and switch sweeps."""

import os
from pathlib import Path

import numpy as np

from vetstage.ngspice import SimulationError


def sweep_output(run_dir, name, columns, rows=None):
    """The wrdata output of a sweep as an array, which must have `columns` columns (and `rows` rows)."""
    output = Path(run_dir) / name
    if not output.is_file():
        raise SimulationError(run_dir, f"sweep output not written: {name}")
    try:
        data = np.loadtxt(output, skiprows=1)
    except ValueError as error:
        raise SimulationError(run_dir, f"garbled sweep output {name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or (rows is not None and len(data) != rows) \
            or not np.all(np.isfinite(data)):
        raise SimulationError(run_dir, f"garbled sweep output {name}")
    return data


def write(path, lines):
    """Write a table whole or not at all."""
    path = Path(path)
    partial = path.with_name(path.name + ".part")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


def read(path, columns, what):
    """The rows of a table whose header names `columns`, as floats; comment lines start with #."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{what} table not found: {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != list(columns):
        raise ValueError(f"{path}: not a {what} table (header {lines[:1]})")
    try:
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: garbled row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(columns) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: garbled or empty {what} table")
    return rows


def data_lines(path, columns):
    """(line number, text, fields) of each data row of a CSV table whose first other line is the
    header `columns`; blank lines and lines starting with # are skipped."""
    header = None
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != tuple(columns):
                raise ValueError(f"{path}:{number}: header {line.strip()!r}, expected {','.join(columns)}")
            header = fields
            continue
        yield number, line.strip(), fields
