"""Sizing rule 4: switch conductance at the slow and cold crossing, and the switch widths."""

import math

import numpy as np

from vetstage.sweeps import tables
# LENGTH stays reachable here, because the sizing reads the switch length as switches.LENGTH
from vetstage.sweeps.switches import COLUMNS, LENGTH

PRACTICAL_UM = 50.0
MINIMUM_UM = 0.42


class Conductance:
    """Channel conductance per um of width against the level the switch passes."""

    def __init__(self, path):
        rows = tables.read(path, COLUMNS, "switch")
        if len(rows) < 2 or np.any(rows[:, 1:] <= 0):
            raise ValueError(f"{path}: garbled or empty switch table")
        self.level, self.n, self.p = rows.T
        self.both = self.n + 2 * self.p
        self.charge = np.concatenate([[0.0], np.cumsum((self.both[1:] + self.both[:-1]) / 2 * np.diff(self.level))])

    def nfet(self, level):
        return np.interp(level, self.level, self.n)

    def pfet(self, level):
        return np.interp(level, self.level, self.p)

    def gate(self, level):
        """A transmission gate with the pfet twice as wide as the nfet, per um of nfet."""
        return np.interp(level, self.level, self.both)

    def secant(self, a, b):
        """Large-signal conductance of the gate between two levels: the integral of gate() over them."""
        a, b = np.broadcast_arrays(a, b)
        span = a - b
        close = np.abs(span) < 1e-6
        integral = np.interp(a, self.level, self.charge) - np.interp(b, self.level, self.charge)
        result = integral / np.where(close, 1.0, span)
        if close.any():
            result = np.where(close, self.gate((a + b) / 2), result)
        return result


# tracking of the input transmission gate, for many widths at once

def track(widths, table, capacitance, inputs, step):
    """Voltage on a capacitor that follows each input column through the gate, for each width.

    Returns an array of steps x widths x columns. The channel current between the
    input and the held level is the integral of the conductance over that span,
    which holds for a switch in triode; exponential Euler keeps the fast ends stable.
    """
    widths = np.asarray(widths, dtype=float)[:, None]
    held = np.repeat(inputs[:1], len(widths), axis=0)
    out = np.empty((len(inputs), len(widths), inputs.shape[1]))
    previous = inputs[0][None, :]
    for index, value in enumerate(inputs):
        # exact response to an input ramping over the step, with the conductance
        # taken at the middle of the step
        value = value[None, :]
        middle = (previous + value) / 2
        tau = capacitance / (widths * table.secant(middle, held + (middle - previous)))
        slope = (value - previous) / step
        decay = np.exp(-step / tau)
        held = value - slope * tau + (held - previous + slope * tau) * decay
        out[index] = held
        previous = value
    return out


def step_error(widths, table, capacitance, low, high, duration, step=0.1e-9):
    """Differential error left after a full-scale step, both sides stepping the opposite way."""
    count = int(round(duration / step))
    inputs = np.tile([high, low], (count + 1, 1))
    inputs[0] = [low, high]
    held = track(widths, table, capacitance, inputs, step)[-1]
    return np.abs((held[:, 0] - held[:, 1]) - (high - low))


def sinad(samples, frequency, times):
    """SINAD of each column of samples against the best-fitting sine of a known frequency."""
    samples = np.asarray(samples, dtype=float).reshape(len(times), -1)
    basis = np.column_stack([np.sin(2 * math.pi * frequency * times), np.cos(2 * math.pi * frequency * times),
                             np.ones_like(times)])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ fit
    amplitude = np.hypot(fit[0], fit[1])
    noise = np.maximum(np.sqrt(np.mean(residual ** 2, axis=0)), 1e-15)
    return 20 * np.log10(amplitude / math.sqrt(2) / noise)


def sine_tracking(widths, table, capacitance, middle, amplitude, frequency, step=2e-9):
    """SINAD of the held differential value over one period, and its largest departure from the input."""
    period = 1 / frequency
    times = np.arange(int(round(1.1 * period / step))) * step
    wave = amplitude * np.sin(2 * math.pi * frequency * times)
    inputs = np.column_stack([middle + wave, middle - wave])
    held = track(widths, table, capacitance, inputs, step)
    last = times >= 0.1 * period
    difference = held[last, :, 0] - held[last, :, 1]
    departure = np.max(np.abs(difference - 2 * wave[last][:, None]), axis=0)
    return sinad(difference, frequency, times[last]), departure


def _smallest(passes, low=MINIMUM_UM, high=2000.0, points=24):
    """Smallest width on the 0.05 um grid for which passes(widths) holds, by narrowing vectorised passes."""
    grid = np.geomspace(low, high, points)
    while True:
        good = np.asarray(passes(grid))
        if not good.any():
            return None
        first = int(np.argmax(good))
        if first == 0 or grid[first] - grid[first - 1] <= 0.05 + 1e-9:
            return max(low, round(math.ceil(grid[first] / 0.05 - 1e-9) * 0.05, 2))
        lower, upper = math.floor(grid[first - 1] / 0.05), math.ceil(grid[first] / 0.05)
        grid = np.unique(np.linspace(lower, upper, min(points, upper - lower + 1)).round()) * 0.05


def input_switch(spec, caps, table, disagreement_limit):
    converter, timing, sizing = spec["converter"], spec["timing"], spec["sizing"]
    middle, swing = converter["input_common_mode_v"], converter["full_scale_v"] / 4
    low, high = middle - swing, middle + swing
    capacitance = caps.ceq_f
    error_limit = spec.limits["settling"] / 100 * converter["full_scale_v"]
    duration = timing["track_ns"] * 1e-9
    band = converter["input_band_hz"]

    # the SINAD and the disagreement come from the same runs
    runs = {}

    def sine(widths):
        key = tuple(np.round(widths, 6))
        if key not in runs:
            runs[key] = sine_tracking(np.asarray(key), table, capacitance, middle, swing, band)
        return runs[key]

    widths = {
        "step": _smallest(lambda widths: step_error(widths, table, capacitance, low, high, duration) <= error_limit),
        "sinad": _smallest(lambda widths: sine(widths)[0] >= sizing["input_sinad_db"]),
        "disagreement": _smallest(lambda widths: sine(widths)[1] <= disagreement_limit),
    }
    if None in widths.values():
        raise ValueError(f"no input switch under 2000 um meets {[name for name, width in widths.items() if width is None]}")
    width = max(widths.values())
    figure, departure = (value[0] for value in sine([width]))
    return {"nfet_width_um": width, "pfet_width_um": round(2 * width, 2), "bound_by": max(widths, key=widths.get),
            "capacitance_f": capacitance,
            "widths_um": widths, "step_error_v": float(step_error([width], table, capacitance, low, high, duration)[0]),
            "sinad_db": float(figure), "departure_v": float(departure), "disagreement_limit_v": disagreement_limit,
            "band_hz": band}


def track_delay(width, table, capacitance, middle, swing, points=41):
    """Delay of the held differential value behind a moving input, against the differential level.

    To first order each side holds its input less tau(level) times its slope, so the
    differential value lags by the mean of the two sides' time constants. The
    behavioural converter takes its track error from this table.
    """
    levels = np.linspace(-swing, swing, points)
    delay = capacitance / (width * table.gate(middle + levels / 2)) + capacitance / (width * table.gate(middle - levels / 2))
    return {"level_v": [float(level) for level in levels], "delay_s": [float(value) for value in delay / 2]}


def recovery(widths, table, capacitance, level, kick, duration, step=0.5e-9):
    """What is left of a kick of a node held at level through a transmission gate of each width, after duration.

    The gate carries the integral of its conductance over the span, so a node kicked
    far above the level is pulled back by the pfet where the nfet alone is nearly off.
    """
    widths = np.asarray(widths, dtype=float)
    left = np.full(widths.shape, float(kick))
    for _ in range(int(round(duration / step))):
        tau = capacitance / (widths * table.secant(level + left, np.full(widths.shape, float(level))))
        left = left * np.exp(-step / tau)
    return left


def ninth(load, level, duration, conductance, fraction):
    """Width for a time constant of duration/fraction into load at one level."""
    return load * fraction / (duration * conductance(level))


def scaled_input(row, capacitance):
    """The input gate sized for row["capacitance_f"], scaled to another Ceq.

    Every figure of the gate depends on C/W alone, so the scaled gate, rounded up to
    the grid, meets the same conditions.
    """
    ratio = capacitance / row["capacitance_f"]
    scaled = dict(row, capacitance_f=capacitance, widths_um={name: width * ratio for name, width in row["widths_um"].items()})
    scaled["nfet_width_um"] = round(math.ceil(row["nfet_width_um"] * ratio / 0.05 - 1e-9) * 0.05, 2)
    scaled["pfet_width_um"] = round(2 * scaled["nfet_width_um"], 2)
    return scaled


def reset_gain(gm1, gm2, first_conductance, output_conductance):
    """Differential gain of the amplifier from its inputs to its outputs with both phase-1 shorts closed."""
    return gm1 / (2 * first_conductance) * gm2 / (2 * output_conductance)


def output_short(spec, table, gm1, gm2, first_level):
    """The amplifier's output short, a transmission gate of whole fingers, at the output common mode.

    The first-stage short, an nfet at the first stage's output level first_level, is given. The
    output short is the narrowest that holds the phase-1 gain to 1 at the slow and cold crossing,
    because that gain multiplies CF on the summing nodes while they recover from a step.
    """
    reset = spec["cells"]["reset"]
    first = reset["first_short_width"] * reset["first_short_fingers"] * float(table.nfet(first_level))
    if first <= 0:
        raise ValueError(f"the first-stage short does not conduct at {first_level:.3f} V")
    level = spec["converter"]["output_common_mode_v"]
    needed = reset_gain(gm1, gm2, first, float(table.gate(level)))
    fingers = max(1, math.ceil(needed / reset["output_short_width"] - 1e-9))
    width = round(fingers * reset["output_short_width"], 2)
    return {"kind": "transmission gate", "level_v": level, "first_level_v": first_level, "fingers": fingers,
            "width_um": width, "pfet_width_um": round(2 * width, 2), "first_conductance_s": first,
            "conductance_s": width * float(table.gate(level)),
            "gain": reset_gain(gm1, gm2, first, width * float(table.gate(level))), "practical": width <= PRACTICAL_UM}


def switches(spec, caps, table, disagreement_limit, common_mode, short, input_row=None):
    """Every switch of the stage at the slow and cold crossing; the summing nodes sit at common_mode (VCMI).

    input_row is an input gate already sized for another Ceq, which is scaled rather than sized again.
    short is the amplifier's output short, whose phase-1 gain loads the summing-node switch.
    """
    converter, timing, sizing = spec["converter"], spec["timing"], spec["sizing"]
    fraction = sizing["switch_time_constants"]
    amplify_s = timing["amplify_ns"] * 1e-9
    early_s = (timing["track_ns"] - timing["early_ns"]) * 1e-9
    rows = {
        "bottom plate to VREFP": ("pfet", converter["reference_high_v"], caps.unit_f, amplify_s, table.pfet),
        "bottom plate to VREFN": ("nfet", converter["reference_low_v"], caps.unit_f, amplify_s, table.nfet),
    }
    if input_row is None:
        result = {"input": input_switch(spec, caps, table, disagreement_limit)}
    else:
        result = {"input": scaled_input(input_row, caps.ceq_f)}
    result["input"]["track_delay"] = track_delay(result["input"]["nfet_width_um"], table, caps.ceq_f,
                                                 converter["input_common_mode_v"], converter["full_scale_v"] / 2)
    result["summing node to VCMI"] = summing_switch(spec, caps, table, common_mode, short["gain"])
    result["amplifier output short"] = short
    for name, (kind, level, load, duration, conductance) in rows.items():
        width = max(MINIMUM_UM, round(math.ceil(ninth(load, level, duration, conductance, fraction) / 0.05 - 1e-9) * 0.05, 2))
        result[name] = {"kind": kind, "level_v": level, "load_f": load, "phase_s": duration, "width_um": width,
                        "practical": width <= PRACTICAL_UM}
    return result


def summing_switch(spec, caps, table, common_mode, gain):
    """The summing-node reset, a transmission gate, sized for its small-signal time constant and for
    the kick of a full-scale input step.

    In phase 1 CF ties each summing node to the opposite output, and the amplifier, with its
    shorts closed, still has a gain of `gain`, so the switch sees CF times 1 + gain.
    When phase 1 begins after a full-scale step, every bottom plate of one side moves by up to
    VREFP - VREFN, which kicks that summing node up by that much times Ceq over the node's
    capacitance. The node must be back within the settling error in half of the early phase,
    which leaves the other half for the amplifier to recover from its overdrive.
    """
    converter, timing, sizing = spec["converter"], spec["timing"], spec["sizing"]
    node = caps.ceq_f + caps.feedback_f + caps.parasitic_f
    load = node + gain * caps.feedback_f
    duration = (timing["track_ns"] - timing["early_ns"]) * 1e-9
    kick = (converter["reference_high_v"] - converter["reference_low_v"]) * caps.ceq_f / node
    error_limit = spec.limits["settling"] / 100 * converter["full_scale_v"]
    widths = {
        "time constant": ninth(load, common_mode, duration, table.gate, sizing["switch_time_constants"]),
        "kick": _smallest(lambda widths: recovery(widths, table, load, common_mode, kick, duration / 2) <= error_limit),
    }
    if widths["kick"] is None:
        raise ValueError("no summing-node switch under 2000 um recovers from a full-scale kick")
    width = max(MINIMUM_UM, round(math.ceil(max(widths.values()) / 0.05 - 1e-9) * 0.05, 2))
    return {"kind": "transmission gate", "level_v": common_mode, "load_f": load, "phase_s": duration, "width_um": width,
            "pfet_width_um": round(2 * width, 2), "bound_by": max(widths, key=widths.get),
            "widths_um": {name: float(value) for name, value in widths.items()}, "kick_v": kick,
            "recovered_v": float(recovery([width], table, load, common_mode, kick, duration / 2)[0]),
            "error_limit_v": error_limit, "practical": width <= PRACTICAL_UM}
