"""The converter and estimator in plain Python, straight from the equations and apart from the compiled loop."""

import math


def calibrate(converter, stage, level, slope, noise, pn, dither, weights, mu, block, start=0, digitised_out=None):
    """Estimated step sizes after the conversions of the given draws, from the starting weights.

    digitised_out, a list, collects the digitised residue of every conversion.
    """
    thresholds = [float(value) for value in converter.thresholds]
    offsets = [float(value) for value in stage.offsets]
    steps = [float(value) for value in stage.steps]
    estimate = [float(value) for value in weights]
    levels = list(converter.track_levels)
    delays = list(converter.track_delays)
    elements = converter.elements
    step = converter.backend_step
    half = 2 ** (converter.backend_bits - 1)

    for n in range(len(level)):
        # input switch
        held = level[n]
        if levels:
            held -= _interpolate(held, levels, delays) * slope[n]

        # sub-ADC: da_k = ±1/2
        da = [0.5 if held >= thresholds[k] + offsets[k] else -0.5 for k in range(converter.comparators)]

        # DES, equation (6), with S counted from 1
        chosen = (start + n) // block % elements + 1
        noise_pn = 0.5 if pn[n] else -0.5
        x = []
        for i in range(1, elements + 1):
            if i == chosen:
                x.append(noise_pn)
            elif i < chosen:
                x.append(da[i - 1])
            else:
                x.append(da[i - 2])

        # residue and the ideal backend
        dac = sum(steps[i] * x[i] for i in range(elements))
        output = stage.gain * (held + converter.noise_sigma * noise[n] - dac)
        code = min(max(math.floor(output / step), -half), half - 1)
        digitised = (code + 0.5) * step / converter.gain
        if digitised_out is not None:
            digitised_out.append(digitised)

        # estimation errors (23) to (26) and the update (27)
        g = estimate[chosen - 1]
        if noise_pn > 0:
            upper = 1.0 if -g / 2 + dither[n] - digitised >= 0 else -1.0
            lower = 0.0
        else:
            upper = 0.0
            lower = 1.0 if g / 2 + dither[n] - digitised >= 0 else -1.0
        estimate[chosen - 1] = g + mu * (upper - lower)
    return estimate


def _interpolate(value, xs, ys):
    if value <= xs[0]:
        return ys[0]
    if value >= xs[-1]:
        return ys[-1]
    for index in range(1, len(xs)):
        if value <= xs[index]:
            fraction = (value - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    return ys[-1]
