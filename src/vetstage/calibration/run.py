"""Calibration runs: draw a stage, converge the estimator on a random input, freeze the weights, take the SNDR."""

from dataclasses import dataclass, field
import math
import time

import numpy as np

from vetstage.calibration import converter as model
from vetstage.calibration import spectrum

# a chunk of conversions drawn and converted at once
CHUNK = 1 << 16


@dataclass(frozen=True)
class Settings:
    block: int = 32
    mu: tuple = (2e-6,)
    conversions: tuple = (4_000_000,)
    dither: bool = True
    input_level_dbfs: float = -0.5
    test_level_dbfs: float = -0.5
    test_frequency: float = 99853.515625
    points: int = 8192
    checkpoints: int = 100
    converged_db: float = 0.5

    def __post_init__(self):
        if not isinstance(self.block, int) or self.block < 1:
            raise model.ConverterError(f"M must be a whole number of conversions, not {self.block!r}")
        for mu in self.mu:
            if not (_number(mu) and math.isfinite(mu) and mu > 0):
                raise model.ConverterError(f"mu must be positive, not {mu!r}: the estimator would never move")
        if len(self.mu) == 0 or len(self.mu) != len(self.conversions):
            raise model.ConverterError(f"mu and conversions need one entry each per step of the schedule, "
                                       f"not {len(self.mu)} and {len(self.conversions)}")
        for count in self.conversions:
            if not (_number(count) and math.isfinite(count) and float(count).is_integer() and count >= 1):
                raise model.ConverterError(f"conversions must be positive whole numbers, not {count!r}")
        if not isinstance(self.checkpoints, int) or self.checkpoints < 1:
            raise model.ConverterError(f"checkpoints must be a positive whole number, not {self.checkpoints!r}")
        if self.input_level_dbfs > 0 or self.test_level_dbfs > 0:
            raise model.ConverterError("the input and test levels must be at or below full scale (0 dBFS)")

    @property
    def total(self):
        return int(sum(self.conversions))


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


@dataclass
class Result:
    seed: int
    stage: model.Stage
    weights: np.ndarray
    target: np.ndarray
    raw_db: float
    calibrated_db: float
    converged_after: int | None
    history: list = field(default_factory=list)
    seconds: float = 0.0


def generator(sequence):
    # SFC64 rather than the default PCG64, because it draws normals faster and the noise
    # is the largest cost of a conversion
    return np.random.Generator(np.random.SFC64(sequence))


def streams(seed):
    """Independent generators for the capacitors, the offsets and each quantity drawn per conversion.

    The offsets have their own stream, so a stage given by a weights file meets the same
    comparators, input and noise as the stage drawn with the same seed.
    """
    capacitors, offsets, calibration, test = np.random.SeedSequence(seed).spawn(4)
    names = ("level", "noise", "pn", "dither")
    return {"capacitors": generator(capacitors), "offsets": generator(offsets),
            "calibration": dict(zip(names, map(generator, calibration.spawn(4)))),
            "test": dict(zip(names, map(generator, test.spawn(4))))}


def amplitude(level_dbfs):
    return 10 ** (level_dbfs / 20)


def draws(generators, count, converter, settings, dither_on, buffers=None):
    """The random quantities of count conversions of the calibration input.

    buffers, three float arrays of at least count, are filled in place rather than allocated.
    """
    level, noise, dither = (np.empty(count) for _ in range(3)) if buffers is None else (
        buffer[:count] for buffer in buffers)
    generators["level"].random(out=level)
    level *= 2
    level -= 1
    level *= amplitude(settings.input_level_dbfs)
    generators["noise"].standard_normal(out=noise)
    pn = bits(generators["pn"], count)
    generators["dither"].random(out=dither)
    if dither_on:
        dither -= 0.5
        dither *= converter.backend_step / converter.gain
    else:
        dither[:] = 0.0
    return level, noise, pn, dither


def bits(generator, count):
    """count fair bits, True for a PN of +1/2."""
    return np.unpackbits(generator.integers(0, 256, (count + 7) // 8, dtype=np.uint8))[:count].astype(bool)


def sine_input(converter, settings, generators):
    """Conversions of the coherent test sine, which every checkpoint's weights are judged on."""
    spectrum.coherent_bin(settings.test_frequency, converter.sample_rate, settings.points)
    times = np.arange(settings.points) / converter.sample_rate
    phase = 2 * math.pi * settings.test_frequency * times
    size = amplitude(settings.test_level_dbfs)
    level, slope = size * np.sin(phase), size * 2 * math.pi * settings.test_frequency * np.cos(phase)
    noise = generators["noise"].standard_normal(settings.points)
    return level, slope, noise, bits(generators["pn"], settings.points)


def sndr(converter, settings, conversions, weights):
    tone = spectrum.coherent_bin(settings.test_frequency, converter.sample_rate, settings.points)
    return spectrum.sndr(model.digital_output(converter, conversions, weights), tone)


def calibrate(converter, stage, settings, seed, generators=None):
    """Run the estimator from ΔQS over the schedule, recording the weights at each checkpoint.

    The calibration input is a settled level each conversion, so the track error is left out here.
    """
    # numba loads only for a run
    from vetstage.calibration import compiled

    if generators is None:
        generators = streams(seed)["calibration"]
    weights = np.full(converter.elements, converter.step)
    table, levels = model.loop_tables(converter, stage)
    half = 2 ** (converter.backend_bits - 1)
    buffers = [np.empty(CHUNK) for _ in range(3)]
    interval = max(1, settings.total // settings.checkpoints)
    history = [(0, weights.copy())]
    done = 0
    for mu, count in zip(settings.mu, settings.conversions):
        end = done + int(count)
        while done < end:
            size = min(CHUNK, end - done, interval - done % interval)
            level, noise, pn, dither = draws(generators, size, converter, settings, settings.dither, buffers)
            compiled.calibrate(weights, table, stage.steps, levels, stage.gain, converter.gain, converter.noise_sigma,
                               converter.backend_step, half, level, noise, pn, dither, done, settings.block, float(mu))
            done += size
            if done % interval == 0 or done == settings.total:
                history.append((done, weights.copy()))
    return weights, history


def run(converter, stage, settings, seed):
    """One sample: calibrate, then the raw and calibrated SNDR of the test sine with the weights frozen."""
    started = time.monotonic()
    generators = streams(seed)
    level, slope, noise, pn = sine_input(converter, settings, generators["test"])
    frozen = model.convert(converter, stage, level, slope, noise, pn, 0, settings.block)
    weights, checkpoints = calibrate(converter, stage, settings, seed, generators["calibration"])

    # SNDR and rms weight error at every checkpoint
    target = stage.steps * stage.gain / converter.gain
    history = [(count, sndr(converter, settings, frozen, values), float(np.sqrt(np.mean((values - target) ** 2))), values)
               for count, values in checkpoints]
    figures = [row[1] for row in history]
    return Result(seed=seed, stage=stage, weights=weights, target=target, raw_db=figures[0], calibrated_db=figures[-1],
                  converged_after=converged(figures, [row[0] for row in history], settings.converged_db),
                  history=history, seconds=time.monotonic() - started)


def converged(figures, counts, margin):
    """Conversions after which the SNDR never again falls more than margin below its plateau.

    The plateau is the median of the last quarter of the checkpoints, so one lucky or
    unlucky last checkpoint does not move it.
    """
    plateau = float(np.median(figures[-max(1, len(figures) // 4):]))
    low = [index for index, figure in enumerate(figures) if figure < plateau - margin]
    if not low:
        return counts[0]
    if low[-1] == len(figures) - 1:
        return None
    return counts[low[-1] + 1]


def wander(mu, step):
    """Standard deviation of a converged weight under the sign update, sqrt(μ ΔQS / 2)."""
    return math.sqrt(mu * step / 2)


def time_constant(mu, step, elements):
    """Conversions for a weight to relax by 1/e: ΔQS/μ updates of its channel, one conversion in L + 1."""
    return elements * step / mu
