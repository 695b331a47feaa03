"""The calibration loop compiled by numba: one conversion of the first stage and one sign update at a time."""

import hashlib
import math
from pathlib import Path
import tempfile

import numba

from vetstage.calibration import estimator
from vetstage.calibration.estimator import sign_step

_step = numba.njit(inline="always")(sign_step)

# Numba checks a cached loop against this file alone, so an edit of the inlined sign_step would
# run a stale loop. The cache therefore sits in a folder named by both sources, and an edit of
# either compiles afresh.
_SOURCES = hashlib.sha256(Path(__file__).read_bytes() + Path(estimator.__file__).read_bytes()).hexdigest()[:16]
numba.config.CACHE_DIR = str(Path(tempfile.gettempdir()) / "vetstage-numba" / _SOURCES)


@numba.njit(cache=True, nogil=True)
def calibrate(weights, table, steps, levels, stage_gain, nominal_gain, noise_sigma, backend_step, half,
              level, noise, pn, dither, start, block, mu):
    """Conversions of a settled input level, with the weights updated in place.

    levels are the comparators' thresholds plus their offsets, sorted in rising order, and
    table[S, count] is Σ over i ≠ S of Δ_i x_i with the lowest `count` of them high. noise
    is in units of noise_sigma, and pn is True for +1/2.
    """
    elements = len(weights)
    comparators = len(levels)
    spacing = (levels[-1] - levels[0]) / (comparators - 1) if comparators > 1 else 1.0

    # S and the place in its block are counted rather than divided out, because two
    # integer divisions per conversion cost as much as the rest of it
    channel = start // block % elements
    place = start % block
    weight = weights[channel]
    for n in range(len(level)):
        held = level[n]

        # comparators high: a guess from the spacing, then the exact count from the sorted levels
        count = min(max(math.floor((held - levels[0]) / spacing) + 1, 0), comparators)
        while count > 0 and held < levels[count - 1]:
            count -= 1
        while count < comparators and held >= levels[count]:
            count += 1

        sign = pn[n] - 0.5
        dac = table[channel, count] + steps[channel] * sign
        output = stage_gain * (held + noise_sigma * noise[n] - dac)
        code = min(max(math.floor(output / backend_step), -half), half - 1)
        digitised = (code + 0.5) * backend_step / nominal_gain
        weight = _step(weight, sign, digitised, dither[n], mu)

        place += 1
        if place == block:
            weights[channel] = weight
            place = 0
            channel = channel + 1 if channel + 1 < elements else 0
            weight = weights[channel]
    weights[channel] = weight
