"""Files of DAC step sizes, one row per element and one column per side."""

import csv
import io
import math
from pathlib import Path

import numpy as np

from vetstage.calibration.converter import ConverterError

HEADER = ["element", "p", "n"]


def write(path, sides, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {note}", ",".join(HEADER)]
    lines += [f"{index + 1},{p:.10f},{n:.10f}" for index, (p, n) in enumerate(np.asarray(sides).T)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path, elements):
    """Step sizes of both sides, shape (2, elements); a missing, garbled or short file fails."""
    path = Path(path)
    if not path.is_file():
        raise ConverterError(f"weights file {path} not found")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    table = list(csv.reader(io.StringIO("\n".join(rows))))
    if not table or [cell.strip() for cell in table[0]] != HEADER:
        raise ConverterError(f"weights file {path}: the first row must be {','.join(HEADER)}")
    values = []
    for number, row in enumerate(table[1:], start=1):
        try:
            element, p, n = (float(cell) for cell in row)
        except ValueError:
            raise ConverterError(f"weights file {path}: row {number} is not three numbers: {','.join(row)}") from None
        if element != number or not all(math.isfinite(value) for value in (p, n)):
            raise ConverterError(f"weights file {path}: row {number} is out of order or not finite: {','.join(row)}")
        values.append((p, n))
    if len(values) != elements:
        raise ConverterError(f"weights file {path} holds {len(values)} elements; the converter has {elements}")
    return np.array(values).T
