"""Sizing rules of the front stage: capacitors from kT/C, the amplifier from settling."""

import math
from dataclasses import dataclass, asdict

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GRID = 0.05


class InfeasibleError(Exception):
    pass


def up(value, step=GRID):
    return round(math.ceil(value / step - 1e-9) * step, 4)


def near(value, step=GRID):
    return round(round(value / step) * step, 4)


# capacitors

@dataclass
class Capacitors:
    unit_f: float
    unit_side_um: float
    unit_sigma_pct: float
    ceq_f: float
    feedback_f: float
    parasitic_f: float
    track_noise_v: float
    track_share_v: float
    track_share_fraction: float


def mim_capacitance(side, sizing):
    return sizing["mim_f_per_um2"] * (side + sizing["mim_edge_um"]) ** 2


def mim_side(capacitance, sizing):
    return math.sqrt(capacitance / sizing["mim_f_per_um2"]) - sizing["mim_edge_um"]


def poly_resistance(length, sizing):
    """The high-resistance poly resistor of the nulling network at a drawn length, heads included."""
    return sizing["poly_head_ohm"] + sizing["poly_sheet_ohm"] * (length + sizing["poly_length_bias_um"]) / sizing["poly_width_um"]


def poly_length(resistance, sizing):
    """The drawn length of that resistor for a resistance, on the grid."""
    return near((resistance - sizing["poly_head_ohm"]) * sizing["poly_width_um"] / sizing["poly_sheet_ohm"]
                - sizing["poly_length_bias_um"])


def track_noise(ceq, feedback, parasitic, kelvin):
    """Differential input-referred noise sampled when the summing node opens."""
    return math.sqrt(2 * BOLTZMANN * kelvin * (ceq + feedback + parasitic)) / ceq


def noise_shares(spec, fraction):
    """The noise target split in power, fraction of it to the track phase."""
    if not 0 < fraction < 1:
        raise InfeasibleError(f"a track-phase share of {fraction} leaves nothing for one phase")
    target = spec.limits["noise"] * 1e-6 * spec["sizing"]["noise_fraction"]
    return target * math.sqrt(fraction), target * math.sqrt(1 - fraction)


def capacitors(spec, parasitic, fraction):
    """Smallest unit capacitor whose track-phase noise meets its share at the hottest temperature."""
    sizing, stage = spec["sizing"], spec["stage"]
    elements = stage["comparators"] + 1
    feedback_ratio = stage["feedback_units"] / elements
    kelvin = max(spec["supply"]["temperature_c"]) + KELVIN
    share, _ = noise_shares(spec, fraction)

    # a v^2 Ceq^2 - 2kT (1 + CF/Ceq) Ceq - 2kT Cp = 0
    thermal = 2 * BOLTZMANN * kelvin
    a, b, c = share ** 2, -thermal * (1 + feedback_ratio), -thermal * parasitic
    ceq = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    if ceq > sizing["max_capacitance_f"]:
        raise InfeasibleError(f"the noise share of {share * 1e6:.1f} uV needs Ceq = {ceq * 1e12:.2f} pF, "
                              f"above the {sizing['max_capacitance_f'] * 1e12:.0f} pF allowed")

    side = up(mim_side(ceq / elements, sizing))
    unit = mim_capacitance(side, sizing)
    area = (side + sizing["mim_edge_um"]) ** 2
    ceq, feedback = elements * unit, stage["feedback_units"] * unit
    return Capacitors(unit, side, sizing["mim_mismatch_pct_um"] / math.sqrt(area), ceq, feedback, parasitic,
                      track_noise(ceq, feedback, parasitic, kelvin), share, fraction)


# amplifier

def closed_loop_gain(ceq, feedback, parasitic, a0):
    return ceq / (feedback + (feedback + ceq + parasitic) / a0)


def output_noise(gamma, load_ratio, second_ratio, cc, load, beta, kelvin):
    """Differential output noise of the Miller OTA in feedback.

    The input pair and its loads give 2kT gamma (1 + gm3/gm1) / (beta Cc). The second
    stage and its loads drive the output node straight above the loop bandwidth, which
    adds 2kT gamma (1 + gm7/gm6) / CL.
    """
    thermal = 2 * BOLTZMANN * kelvin * gamma
    return math.sqrt(thermal * ((1 + load_ratio) / (beta * cc) + (1 + second_ratio) / load))


def amplify_noise(spec, load_ratio, second_ratio, cc, load, beta, gain):
    """The same at the hottest corner, referred to the input."""
    kelvin = max(spec["supply"]["temperature_c"]) + KELVIN
    return output_noise(spec["sizing"]["noise_gamma"], load_ratio, second_ratio, cc, load, beta, kelvin) / gain


def slew_rate(tail, second_current, cc, load):
    """The slower of the first stage charging Cc and the second stage charging load and Cc."""
    return min(tail / cc, second_current / (load + cc))


def fingers(width, maximum, minimum=0.0, multiple=1):
    """Finger count and width on the grid for a total width, the count a multiple of multiple."""
    count = max(1, math.ceil(width / maximum - 1e-9))
    count = math.ceil(count / multiple) * multiple
    finger = max(near(width / count), minimum, 0.42)
    return count, near(finger)


def comparator_offset_target(spec):
    """Offset sigma: the smaller of the row 5 limit and the redundancy over its sigmas."""
    stage, converter = spec["stage"], spec["converter"]
    reference = converter["full_scale_v"] / 2
    gain = (stage["comparators"] + 1) * stage["ideal_output_range"] / 2
    redundancy = (1 - stage["ideal_output_range"]) * reference / gain
    return min(spec.limits["comparator_offset"] * 1e-3, redundancy / spec["sizing"]["comparator_sigmas"]), redundancy


def as_dict(item):
    return asdict(item)
