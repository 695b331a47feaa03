"""The SDME of Digital Calibration of DAC Unit Elements Mismatch in Pipelined ADCs, section III-B: estimation errors (23) to (26) and the sign update (27)."""

import numpy as np


def instantaneous_error(digitised, pn, weight, dither=0.0):
    """IE_i of (23) for the active channel: IE+ when PN = +1/2, -IE- when PN = -1/2.

    sgn(x) is +1 for x >= 0, as in (26). The dither moves the comparison levels ±g_i/2.
    """
    upper = np.where(-weight / 2 + dither - digitised >= 0, 1.0, -1.0)
    lower = np.where(weight / 2 + dither - digitised >= 0, 1.0, -1.0)
    return np.where(pn, upper, -lower)


def estimation_error(digitised, pn, weights, dither=0.0):
    """Mean IE_i over the samples for each estimated step size in weights, the EE_i of Appendix C."""
    weights = np.atleast_1d(np.asarray(weights, dtype=float))
    return np.array([instantaneous_error(digitised, pn, weight, dither).mean() for weight in weights])


def sign_step(weight, pn, digitised, dither, mu):
    """g_S(n + 1) = g_S(n) + μ IE_S(n) for one conversion; pn is ±1/2.

    The level is -g/2 for PN = +1/2 and +g/2 for PN = -1/2, and IE takes the sign of
    the comparison for the first and its opposite for the second. Written without
    branches, because the PN and the comparison are random and a mispredicted branch
    costs more than the rest of the conversion.
    """
    above = -pn * weight + dither - digitised >= 0
    return weight + mu * (2 * pn * (2.0 * above - 1.0))
