"""The behavioural converter: the first stage with its DES, and an ideal backend."""

from dataclasses import dataclass, field, replace
import math

import numpy as np


class ConverterError(ValueError):
    pass


@dataclass(frozen=True)
class Converter:
    comparators: int = 15
    gain: float = 4.0
    gain_error: float = 0.0
    backend_bits: int = 8
    offset_sigma: float = 0.008
    noise_sigma: float = 250e-6
    sample_rate: float = 2e6
    # differential level against delay of the held value behind a moving input
    track_levels: tuple = ()
    track_delays: tuple = ()

    def __post_init__(self):
        if not isinstance(self.comparators, int) or self.comparators < 1:
            raise ConverterError(f"the first stage needs at least one comparator, not {self.comparators!r}")
        if not 0 < self.gain <= self.comparators + 1:
            raise ConverterError(f"stage gain {self.gain} is outside (0, L + 1 = {self.comparators + 1}]")
        if not -0.5 < self.gain_error < 0.5:
            raise ConverterError(f"stage gain error {self.gain_error:.3%} is not a plausible fraction")
        if not isinstance(self.backend_bits, int) or not 1 <= self.backend_bits <= 24:
            raise ConverterError(f"backend bits {self.backend_bits!r} must be a whole number from 1 to 24")
        for name in ("offset_sigma", "noise_sigma"):
            if not math.isfinite(getattr(self, name)) or getattr(self, name) < 0:
                raise ConverterError(f"{name} must be zero or positive, not {getattr(self, name)}")
        if len(self.track_levels) != len(self.track_delays):
            raise ConverterError("the track delay table needs one delay per level")
        if len(self.track_levels) == 1 or np.any(np.diff(self.track_levels) <= 0):
            raise ConverterError("the track delay table needs two or more rising levels")
        if not all(math.isfinite(delay) and delay >= 0 for delay in self.track_delays):
            raise ConverterError("every track delay must be zero or positive")

    @property
    def elements(self):
        return self.comparators + 1

    @property
    def step(self):
        """Nominal DAC step size and threshold spacing, ΔQS."""
        return 2 / self.elements

    @property
    def thresholds(self):
        return (np.arange(1, self.elements) - self.elements / 2) * self.step

    @property
    def backend_step(self):
        return 2 / 2 ** self.backend_bits


@dataclass(frozen=True)
class Stage:
    """One drawn first stage. steps holds the step sizes Δ_i of the differential DAC."""

    steps: np.ndarray
    offsets: np.ndarray
    gain: float
    sides: np.ndarray = field(default=None)


def stage_from_sides(converter, sides, offsets, gain_factor=1.0):
    """A stage from the step sizes of each side, sides[0] for P and sides[1] for N.

    The differential DAC takes the mean of the two sides. A mismatch of the sides'
    closed-loop gains moves that mean by the product of two mismatches, which is left out.
    """
    sides = np.asarray(sides, dtype=float)
    if sides.shape != (2, converter.elements):
        raise ConverterError(f"the stage needs {converter.elements} weights per side, not {sides.shape[-1]}")
    if not np.all(np.isfinite(sides)) or np.any(sides <= 0):
        raise ConverterError("every DAC weight must be a positive number")
    if np.any(np.abs(sides / converter.step - 1) > 0.2):
        raise ConverterError(f"a DAC weight lies more than 20 % from the nominal step {converter.step:.6g}")
    gain = converter.gain * (1 + converter.gain_error) * gain_factor
    return Stage(steps=sides.mean(axis=0), offsets=np.asarray(offsets, dtype=float), gain=gain, sides=sides)


def draw_capacitors(converter, unit_sigma, rng):
    """Step sizes of both sides and the gain factor, from unit capacitors of relative sigma unit_sigma.

    CF is (L + 1) / gA units, drawn as one capacitor of that many units.
    """
    units = 1 + unit_sigma * rng.standard_normal((2, converter.elements))
    feedback_units = converter.elements / converter.gain
    feedback = feedback_units * (1 + unit_sigma / math.sqrt(feedback_units) * rng.standard_normal(2))
    sides = 2 * units / units.sum(axis=1, keepdims=True)
    gain_factor = float(np.mean(units.sum(axis=1) / feedback) / converter.gain)
    return sides, gain_factor


def draw_offsets(converter, rng):
    return converter.offset_sigma * rng.standard_normal(converter.comparators)


# the DES, Digital Calibration of DAC Unit Elements Mismatch in Pipelined ADCs, section III-A, equation (6)

def rising(converter, stage):
    """The comparators in the order of their levels (threshold plus offset), lowest first.

    A held value sets exactly the comparators whose level it reaches, so the high ones are
    the first `count` of this order even where offsets put two thresholds out of order.
    """
    return np.argsort(converter.thresholds + stage.offsets, kind="stable")


def selects(converter, selection, count, order=None):
    """x_i of every element but S, for selection S (0 based) and count comparators high.

    The high comparators are the first `count` of order, the rising order of their levels,
    which is the thermometer order when it is not given. Element S carries the PN and is
    returned as 0.
    """
    order = np.arange(converter.comparators) if order is None else order
    da = np.full(converter.comparators, -0.5)
    da[order[:count]] = 0.5
    return np.concatenate([da[:selection], [0.0], da[selection:]])


def select_table(converter, weights, order=None):
    """Σ over i ≠ S of weights_i x_i, for every selection S and count of high comparators in order."""
    table = np.empty((converter.elements, converter.elements))
    for selection in range(converter.elements):
        for count in range(converter.elements):
            table[selection, count] = selects(converter, selection, count, order) @ weights
    return table


def loop_tables(converter, stage):
    """The select table of the stage's steps and the comparators' levels, both in rising order, for the compiled loop."""
    order = rising(converter, stage)
    return select_table(converter, stage.steps, order), (converter.thresholds + stage.offsets)[order]


def selection(converter, start, count, block):
    """S (0 based) of conversions start to start + count; S moves on every block conversions."""
    index = np.arange(start, start + count)
    return ((index // block) % converter.elements).astype(np.int64)


def decisions(converter, stage, held):
    """How many comparators decide high, each against its threshold plus its offset.

    The count fixes every decision through the rising order of the levels.
    """
    levels = converter.thresholds + stage.offsets
    return (held[:, None] >= levels[None, :]).sum(axis=1)


def residue(converter, stage, held, count, chosen, pn):
    """Vo = gA (Vin - Σ Δ_i x_i), with the PN (±1/2) on element S."""
    dac = select_table(converter, stage.steps, rising(converter, stage))[chosen, count] + stage.steps[chosen] * pn
    return stage.gain * (held - dac)


def backend(converter, output):
    """The ideal backend: a mid-rise quantiser over [-1, 1] that clips."""
    step = converter.backend_step
    half = 2 ** (converter.backend_bits - 1)
    code = np.clip(np.floor(output / step), -half, half - 1)
    return (code + 0.5) * step


def track_error(converter, level, slope):
    """Held value less input for a differential level moving at slope (per second)."""
    if not converter.track_levels:
        return np.zeros_like(level)
    return -np.interp(level, converter.track_levels, converter.track_delays) * slope


@dataclass
class Conversions:
    """Per-conversion quantities of a run: S, PN (True for +1/2), comparator count and digitised residue.

    order is the comparators' rising order, which the count is taken in.
    """

    chosen: np.ndarray
    pn: np.ndarray
    count: np.ndarray
    digitised: np.ndarray
    order: np.ndarray


def convert(converter, stage, level, slope, noise, pn, start, block):
    """Conversions of the input level (normalised) moving at slope (per second).

    noise is the input-referred noise of each conversion, in units of its sigma, and pn
    is True where the PN is +1/2. The comparators see the held input without the noise.
    """
    held = level + track_error(converter, level, slope)
    count = decisions(converter, stage, held)
    chosen = selection(converter, start, len(level), block)
    output = residue(converter, stage, held + converter.noise_sigma * noise, count, chosen, np.where(pn, 0.5, -0.5))
    return Conversions(chosen=chosen, pn=pn, count=count, digitised=backend(converter, output) / converter.gain,
                       order=rising(converter, stage))


def digital_output(converter, conversions, weights):
    """Dout = Dst1 + Dres, with the DMC weights of equation (8)."""
    first = select_table(converter, weights, conversions.order)[conversions.chosen, conversions.count]
    first += weights[conversions.chosen] * np.where(conversions.pn, 0.5, -0.5)
    return first + conversions.digitised


def with_track(converter, table, reference):
    """The converter with the track delay table of the sizing, its levels in volts over the reference Vr."""
    return replace(converter, track_levels=tuple(level / reference for level in table["level_v"]),
                   track_delays=tuple(table["delay_s"]))
