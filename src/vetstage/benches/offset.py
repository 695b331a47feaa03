"""Row 5's offsets from the sign-off run against the offset sigma that sizing rule 3 predicts."""

import json
import math
import re
from pathlib import Path

from vetstage import ngspice

TOLERANCE = 1.4


class OffsetError(Exception):
    pass


def read_offsets(runs, corner="tt", samples=40):
    """The offset in mV that each mismatch sample's run at `corner` printed, from signoff's run folders
    (build/signoff/stage/spec/offset/CORNER_sample_N/run.log)."""
    runs = Path(runs)
    if not runs.is_dir():
        raise OffsetError(f"{runs} not found; run signoff run signoff/stage.toml first")
    offsets = []
    for sample in range(1, samples + 1):
        log = runs / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise OffsetError(f"{log} not found; the run has {len(offsets)} of {samples} samples at {corner}")
        printed = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("offset_mv")]
        if len(printed) != 1:
            raise OffsetError(f"{log}: {len(printed)} offset_mv lines, not one")
        match = re.fullmatch(rf"offset_mv = ({ngspice.NUMBER})", printed[0].strip())
        if not match or not math.isfinite(float(match[1])):
            raise OffsetError(f"{log}: unreadable line {printed[0].strip()!r}")
        offsets.append(float(match[1]))
    if (runs / f"{corner}_sample_{samples + 1}").exists():
        raise OffsetError(f"{runs} holds more than {samples} samples at {corner}")
    return offsets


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


def check(sizes_path, runs, out_path, corner="tt", samples=40):
    sizes = json.loads(Path(sizes_path).read_text())
    try:
        predicted = sizes["comparator"]["corners"][corner]["offset_v"] * 1e3
    except (KeyError, TypeError):
        raise OffsetError(f"{sizes_path}: no predicted comparator offset at {corner}; size the stage again") from None
    offsets = read_offsets(runs, corner, samples)
    measured = sigma(offsets)
    ratio, agree = compare(predicted, measured)
    mean = sum(offsets) / len(offsets)
    report = {"corner": corner, "samples": samples, "predicted_sigma_mv": predicted, "measured_sigma_mv": measured,
              "measured_mean_mv": mean, "ratio": ratio, "tolerance": TOLERANCE, "agree": agree}
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(json.dumps(report, indent=1) + "\n")
    return report
