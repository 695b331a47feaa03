"""Row 5's offsets from the sign-off run against the offset sigma that sizing rule 3 predicts."""

import csv
import json
import math
from pathlib import Path

ROW = "comparator_offset"
TOLERANCE = 1.4


class OffsetError(Exception):
    pass


def read_offsets(values_path, corner="tt", samples=40, row=ROW):
    """The offsets in mV of every mismatch sample of `row` at `corner`, from signoff's values.csv."""
    path = Path(values_path)
    if not path.is_file():
        raise OffsetError(f"{path} not found; run signoff run signoff/stage.toml first")
    offsets = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise OffsetError(f"{path}: not a values table (no row, where and value columns)")
        for line in reader:
            if line["row"] != row or not line["where"].startswith(f"{corner} sample "):
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise OffsetError(f"{path}: {line['where']} has no number but {line['value']!r}") from None
            if not math.isfinite(value):
                raise OffsetError(f"{path}: {line['where']} is {value}")
            offsets[line["where"]] = value
    if len(offsets) != samples:
        raise OffsetError(f"{path}: {len(offsets)} samples of {row} at {corner}, not {samples}")
    return list(offsets.values())


def sigma(values):
    """Sample standard deviation."""
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def compare(predicted_mv, measured_mv, tolerance=TOLERANCE):
    """Measured over predicted sigma, and whether it lies within the tolerance either way."""
    if not predicted_mv > 0:
        raise OffsetError(f"the predicted offset sigma must be positive, not {predicted_mv!r}")
    ratio = measured_mv / predicted_mv
    return ratio, 1 / tolerance <= ratio <= tolerance


def check(sizes_path, values_path, out_path, corner="tt", samples=40):
    sizes = json.loads(Path(sizes_path).read_text())
    try:
        predicted = sizes["comparator"]["predicted_offset_v"] * 1e3
    except (KeyError, TypeError):
        raise OffsetError(f"{sizes_path}: no predicted comparator offset; size the stage again") from None
    offsets = read_offsets(values_path, corner, samples)
    measured = sigma(offsets)
    ratio, agree = compare(predicted, measured)
    mean = sum(offsets) / len(offsets)
    report = {"corner": corner, "samples": samples, "predicted_sigma_mv": predicted, "measured_sigma_mv": measured,
              "measured_mean_mv": mean, "ratio": ratio, "tolerance": TOLERANCE, "agree": agree}
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(json.dumps(report, indent=1) + "\n")
    return report
