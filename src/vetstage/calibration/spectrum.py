"""SNDR of a coherently sampled sine."""

import math

import numpy as np


class SpectrumError(ValueError):
    pass


def coherent_bin(frequency, sample_rate, points):
    """The FFT tone of a coherent test frequency; fails for one that leaks."""
    cycles = frequency * points / sample_rate
    tone = round(cycles)
    if abs(cycles - tone) > 1e-6 * max(1, abs(cycles)):
        raise SpectrumError(f"test frequency {frequency:.6g} Hz is not coherent: it makes {cycles:.4f} cycles in "
                            f"{points} points at {sample_rate:.6g} Hz; the nearest coherent one is "
                            f"{nearest_coherent(frequency, sample_rate, points):.6g} Hz")
    if not 0 < tone < points // 2 or math.gcd(tone, points) != 1:
        raise SpectrumError(f"test frequency {frequency:.6g} Hz makes {tone} cycles in {points} points, which must be "
                            f"between 0 and {points // 2} and share no factor with {points}; the nearest good one is "
                            f"{nearest_coherent(frequency, sample_rate, points):.6g} Hz")
    return tone


def nearest_coherent(frequency, sample_rate, points):
    """The coherent frequency nearest to frequency whose cycle count shares no factor with points."""
    cycles = frequency * points / sample_rate
    candidates = [tone for tone in range(1, points // 2) if math.gcd(tone, points) == 1]
    if not candidates:
        raise SpectrumError(f"{points} points hold no coherent test frequency")
    return min(candidates, key=lambda tone: (abs(tone - cycles), tone)) * sample_rate / points


def sndr(samples, tone):
    """Signal over everything else but DC, in dB, from the one-sided power spectrum."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8 or not np.all(np.isfinite(samples)):
        raise SpectrumError("the SNDR needs a finite record of at least 8 samples")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(len(samples) + 1) // 2] *= 2
    signal = power[tone]
    rest = power[1:].sum() - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)
