"""Sizing rules of the front stage: capacitors from kT/C, the amplifier from settling."""

import math
from dataclasses import dataclass, asdict

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GRID = 0.05


class InfeasibleError(Exception):
    pass


def _up(value, step=GRID):
    return round(math.ceil(value / step - 1e-9) * step, 4)


def _near(value, step=GRID):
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


def mim_capacitance(side, sizing):
    return sizing["mim_f_per_um2"] * (side + sizing["mim_edge_um"]) ** 2


def mim_side(capacitance, sizing):
    return math.sqrt(capacitance / sizing["mim_f_per_um2"]) - sizing["mim_edge_um"]


def track_noise(ceq, feedback, parasitic, kelvin):
    """Differential input-referred noise sampled when the summing node opens."""
    return math.sqrt(2 * BOLTZMANN * kelvin * (ceq + feedback + parasitic)) / ceq


def noise_shares(spec):
    sizing = spec["sizing"]
    target = spec.limits["noise"] * 1e-6 * sizing["noise_fraction"]
    track = target * math.sqrt(sizing["track_noise_share"])
    amplify = target * math.sqrt(1 - sizing["track_noise_share"])
    return track, amplify


def capacitors(spec, parasitic):
    """Smallest unit capacitor whose track-phase noise meets its share at the hottest temperature."""
    sizing, stage = spec["sizing"], spec["stage"]
    elements = stage["comparators"] + 1
    feedback_ratio = stage["feedback_units"] / elements
    kelvin = max(spec["supply"]["temperature_c"]) + KELVIN
    share, _ = noise_shares(spec)

    # a v^2 Ceq^2 - 2kT (1 + CF/Ceq) Ceq - 2kT Cp = 0
    thermal = 2 * BOLTZMANN * kelvin
    a, b, c = share ** 2, -thermal * (1 + feedback_ratio), -thermal * parasitic
    ceq = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    if ceq > sizing["max_capacitance_f"]:
        raise InfeasibleError(f"the noise share of {share * 1e6:.1f} uV needs Ceq = {ceq * 1e12:.2f} pF, "
                              f"above the {sizing['max_capacitance_f'] * 1e12:.0f} pF allowed")

    side = _up(mim_side(ceq / elements, sizing))
    unit = mim_capacitance(side, sizing)
    area = (side + sizing["mim_edge_um"]) ** 2
    ceq, feedback = elements * unit, stage["feedback_units"] * unit
    return Capacitors(unit, side, sizing["mim_mismatch_pct_um"] / math.sqrt(area), ceq, feedback, parasitic,
                      track_noise(ceq, feedback, parasitic, kelvin), share)


# amplifier

@dataclass
class Amplifier:
    beta: float
    tau_s: float
    ugf_hz: float
    load_f: float
    cc_f: float
    cc_side_um: float
    cc_noise_f: float
    cc_pole_f: float
    first_current_a: float
    second_current_a: float
    tail_units: int
    second_units: int
    gm1_s: float
    gm2_s: float
    first_node_f: float
    nulling_ohm: float
    nulling_length_um: float
    a0: float
    second_pole_hz: float
    zero_hz: float
    phase_margin_deg: float
    slew_v_per_s: float
    slew_s: float
    settling_error_pct: float
    gain: float
    gain_error_pct: float
    amplify_noise_v: float


def closed_loop_gain(ceq, feedback, parasitic, a0):
    return ceq / (feedback + (feedback + ceq + parasitic) / a0)


def stage_gain(a1, a2):
    return a1 * a2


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


def settling_budget(spec):
    """Loop time constant: slewing first, then enough time constants to leave the settling limit."""
    sizing = spec["sizing"]
    error = spec.limits["settling"] / 100 * spec["converter"]["full_scale_v"]
    linear = (spec["timing"]["amplify_ns"] - sizing["slew_ns"]) * 1e-9
    if linear <= 0:
        raise InfeasibleError("the slewing budget leaves no time for linear settling")
    return linear / (math.log(sizing["largest_step_v"] / error) + sizing["settling_margin_nepers"])


def second_stage_current(gm2, gm_id, slew, load):
    """The larger of the current for gm2 and the current that slews the load."""
    return max(gm2 / gm_id, slew * load)


def slew_rate(tail, second_current, cc, load):
    """The slower of the first stage charging Cc and the second stage charging load and Cc."""
    return min(tail / cc, second_current / (load + cc))


def amplifier(spec, caps, nfet, pfet):
    sizing, timing, stage = spec["sizing"], spec["timing"], spec["stage"]
    unit = sizing["unit_current_a"]
    ceq, feedback, parasitic = caps.ceq_f, caps.feedback_f, caps.parasitic_f
    beta = feedback / (feedback + ceq + parasitic)
    nominal_gain = ceq / feedback

    amplify = timing["amplify_ns"] * 1e-9
    tau = settling_budget(spec)
    ugf = 1 / (2 * math.pi * beta * tau)

    # output load: next stage, CF in series with the summing node, hold capacitor, junctions
    load = (stage["load_f"] + feedback * (ceq + parasitic) / (feedback + ceq + parasitic)
            + sizing["hold_f"] + sizing["junction_f"])

    # second stage from the second pole, in whole units of the replica current
    pair, second = sizing["pair_gm_id"], sizing["second_gm_id"]
    gm2 = sizing["second_pole_ratio"] * 2 * math.pi * ugf * load
    slew = sizing["largest_step_v"] / 2 / (sizing["slew_ns"] * 1e-9)
    second_current = second_stage_current(gm2, second, slew, load)
    second_units = math.ceil(second_current / unit - 1e-9)
    second_current = second_units * unit
    gm2 = second_current * second
    second_point = nfet.at(sizing["second_length_um"], second)
    first_node = 1.5 * gm2 / (2 * math.pi * second_point.ft_hz)

    # compensation: the larger of the noise and pole-splitting bounds
    _, share = noise_shares(spec)
    load_ratio = sizing["first_load_gm_id"] / pair
    second_ratio = sizing["second_load_gm_id"] / second
    thermal = 2 * BOLTZMANN * (max(spec["supply"]["temperature_c"]) + KELVIN) * sizing["noise_gamma"]
    room = (nominal_gain * share) ** 2 - thermal * (1 + second_ratio) / load
    if room <= 0:
        raise InfeasibleError("the second stage alone uses up the amplify-phase noise share")
    cc_noise = thermal * (1 + load_ratio) / (beta * room)
    cc_pole = sizing["first_pole_capacitance_ratio"] * first_node
    cc = max(cc_noise, cc_pole)

    # first stage in whole units per side, Cc grown to keep the unity-gain frequency
    gm1 = 2 * math.pi * ugf * cc
    first_units = math.ceil(gm1 / pair / unit - 1e-9)
    first_current = first_units * unit
    gm1 = first_current * pair
    cc = gm1 / (2 * math.pi * ugf)
    side = _near(mim_side(cc, sizing))
    cc = mim_capacitance(side, sizing)
    ugf = gm1 / (2 * math.pi * cc)

    # gain from the swept intrinsic gains
    first = pfet.at(sizing["first_load_length_um"], sizing["first_load_gm_id"])
    input_point = nfet.at(sizing["pair_length_um"], pair)
    a1 = 1 / (1 / input_point.gm_gds + load_ratio / first.gm_gds)
    second_load = pfet.at(sizing["second_load_length_um"], sizing["second_load_gm_id"])
    a2 = 1 / (1 / second_point.gm_gds + sizing["second_load_gm_id"] / second / second_load.gm_gds)
    a0 = stage_gain(a1, a2)

    # poles, nulling zero and phase margin
    nulling = sizing["nulling_factor"] / gm2
    length = _near((nulling - sizing["poly_head_ohm"]) * sizing["poly_width_um"] / sizing["poly_sheet_ohm"]
                   - sizing["poly_length_bias_um"])
    pole2 = gm2 * cc / (first_node * cc + first_node * load + cc * load) / (2 * math.pi)
    zero = 1 / (2 * math.pi * cc * (nulling - 1 / gm2))
    pole3 = 1 / (2 * math.pi * nulling * first_node)
    margin = 90 - math.degrees(math.atan(ugf / pole2)) + math.degrees(math.atan(ugf / zero)) \
        - math.degrees(math.atan(ugf / pole3))

    # slewing and the settling error it leaves
    rate = slew_rate(2 * first_current, second_current, cc, load)
    tau = 1 / (2 * math.pi * beta * ugf)
    slewing = max(0.0, sizing["largest_step_v"] / 2 / rate - tau)
    left = sizing["largest_step_v"] * math.exp(-(amplify - slewing) / tau)
    settling = left / spec["converter"]["full_scale_v"] * 100

    gain = closed_loop_gain(ceq, feedback, parasitic, a0)
    return Amplifier(beta, tau, ugf, load, cc, side, cc_noise, cc_pole, first_current, second_current,
                     2 * first_units, second_units, gm1, gm2, first_node, nulling, length, a0, pole2, zero,
                     margin, rate, slewing, settling, gain, (gain / nominal_gain - 1) * 100,
                     amplify_noise(spec, load_ratio, second_ratio, cc, load, beta, nominal_gain))


def fingers(width, maximum, minimum=0.0, multiple=1):
    """Finger count and width on the grid for a total width, the count a multiple of multiple."""
    count = max(1, math.ceil(width / maximum - 1e-9))
    count = math.ceil(count / multiple) * multiple
    finger = max(_near(width / count), minimum, 0.42)
    return count, _near(finger)


def comparator_offset_target(spec):
    """Offset sigma: the smaller of the row 5 limit and the redundancy over its sigmas."""
    stage, converter = spec["stage"], spec["converter"]
    reference = converter["full_scale_v"] / 2
    gain = (stage["comparators"] + 1) * stage["ideal_output_range"] / 2
    redundancy = (1 - stage["ideal_output_range"]) * reference / gain
    return min(spec.limits["comparator_offset"] * 1e-3, redundancy / spec["sizing"]["comparator_sigmas"]), redundancy


def as_dict(item):
    return asdict(item)
