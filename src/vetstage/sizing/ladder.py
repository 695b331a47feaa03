"""The threshold ladder: its segment length from the swept resistor tables, its currents and its taps."""

import math

import numpy as np

from vetstage.sizing import rules
from vetstage.spec import SpecError

# whole steps of 0.05 um, which also lie on the kit's 0.005 um grid
STEP = 0.05
# a swept resistance may lie this far off the straight line through its table
LINEARITY = 0.01


def fit(rows, name="?"):
    """End resistance (ohm) and resistance per um of one corner's resistor table, by least squares."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise ValueError(f"resistor table of {name}: expected rows of length and resistance, at least two")
    lengths, ohms = rows[:, 0], rows[:, 1]
    per_um, end = np.polyfit(lengths, ohms, 1)
    if not per_um > 0:
        raise ValueError(f"resistor table of {name}: the resistance does not rise with length")
    stray = np.max(np.abs(end + per_um * lengths - ohms) / ohms)
    if stray > LINEARITY:
        raise ValueError(f"resistor table of {name}: a row lies {stray * 100:.1f} % off the straight line "
                         f"R = R_end + r L, more than {LINEARITY * 100:g} %")
    return float(end), float(per_um)


def taps(segments, comparators):
    """[k, p_tap, n_tap] of every threshold, a tap counted in segments up from VREFN."""
    levels = comparators + 1
    if comparators % 2 == 0 or segments % levels:
        raise SpecError(f"a ladder of {segments} segments puts no taps at VCM +- t_k/2 for {comparators} thresholds; "
                        f"the count must be a multiple of {levels}")
    middle, per_level = levels // 2, segments // levels
    return [[k, segments // 2 + per_level * (k - middle), segments // 2 - per_level * (k - middle)]
            for k in range(1, comparators + 1)]


def _settings(spec):
    try:
        ladder, budget = spec["ladder"], spec["budget"]["ladder_a"]
    except KeyError as error:
        raise SpecError(f"the ladder needs [ladder] and [budget] ladder_a in the specification (missing {error})") from None
    segments, aim = ladder.get("segments"), ladder.get("aim_a")
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 2:
        raise SpecError(f"[ladder] segments must be a whole number of at least 2, got {segments!r}")
    for label, value in (("[ladder] aim_a", aim), ("[budget] ladder_a", budget)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise SpecError(f"{label} must be a positive current, got {value!r}")
    if aim > budget:
        raise SpecError(f"[ladder] aim_a of {aim * 1e6:g} uA lies above the {budget * 1e6:g} uA budget")
    return segments, aim


def size(spec, resistors):
    """The shortest segment, on the grid, whose ladder draws at most the aim at every corner.

    `resistors` holds each corner's resistor table (rows of length and resistance). The
    lowest-resistance corner binds, so the length is the largest that any corner needs.
    """
    segments, aim = _settings(spec)
    tap_list = taps(segments, spec["stage"]["comparators"])
    missing = [corner["name"] for corner in spec.corners if corner["name"] not in resistors]
    if missing or not resistors:
        raise ValueError(f"no resistor table for the corners {', '.join(missing) or 'of the specification'}")
    converter = spec["converter"]
    span = converter["reference_high_v"] - converter["reference_low_v"]
    if not span > 0:
        raise SpecError(f"VREFP must lie above VREFN, got {converter['reference_high_v']} and {converter['reference_low_v']} V")

    # the fits hold only over the swept lengths
    fits = {name: fit(rows, name) for name, rows in resistors.items()}
    shortest = max(float(np.min(np.asarray(rows)[:, 0])) for rows in resistors.values())
    longest = min(float(np.max(np.asarray(rows)[:, 0])) for rows in resistors.values())

    wanted = span / (segments * aim)
    needed = max(max((wanted - end) / per_um for end, per_um in fits.values()), shortest)
    length = round(math.ceil(needed / STEP - 1e-9) * STEP, 3)
    if length > longest:
        raise rules.InfeasibleError(f"no ladder segment up to {longest:g} um keeps the ladder at or below "
                                    f"{aim * 1e6:g} uA at every corner ({needed:.2f} um needed)")

    corners = {}
    for name, (end, per_um) in fits.items():
        segment = end + per_um * length
        corners[name] = {"segment_ohm": segment, "current_a": span / (segments * segment),
                         "largest_tap_ohm": segments * segment / 4}
    return {"segments": segments, "segment_length_um": length, "aim_a": aim, "corners": corners, "taps": tap_list}


def highest_current(result):
    return max(corner["current_a"] for corner in result["corners"].values())
