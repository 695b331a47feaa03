"""Sizing rule 3: the comparator's input pair and threshold capacitors from its offset target."""

import math

from vetstage.sizing import rules

GRID = 0.05


def pelgrom(coefficient_mv_um, width, length):
    """Sigma of the threshold difference of two devices, in volts."""
    return coefficient_mv_um * 1e-3 / math.sqrt(width * length)


def latch_input_node(width, choices, sizing):
    """Gate capacitance of one input device, the node's parasitics, and the threshold capacitance
    that gives the chosen attenuation, drawn as units of a whole side."""
    gate = choices["gate_f_per_um2"] * width * choices["pair_length_um"]
    fixed = gate + choices["node_parasitic_f"]
    wanted = choices["attenuation"] / (1 - choices["attenuation"]) * fixed
    side = rules.up(max(rules.mim_side(wanted / choices["threshold_units"], sizing), 1.0))
    threshold = choices["threshold_units"] * rules.mim_capacitance(side, sizing)
    return gate, side, threshold, threshold / (threshold + fixed)


def offset_sigma(width, choices, sizing, coefficients):
    """Input-referred offset sigma of a pair of this width and the terms it is made of."""
    length = choices["pair_length_um"]
    pair = pelgrom(coefficients["nfet"], width, length)
    latch_n = pelgrom(coefficients["nfet"], *choices["latch_nfet"]) / choices["latch_gain"]
    latch_p = pelgrom(coefficients["pfet"], *choices["latch_pfet"]) / choices["latch_gain"]
    _, _, _, attenuation = latch_input_node(width, choices, sizing)
    total = math.sqrt(pair ** 2 + latch_n ** 2 + latch_p ** 2) / attenuation
    return total, {"pair_v": pair, "latch_nfet_v": latch_n, "latch_pfet_v": latch_p, "attenuation": attenuation}


def size(spec, coefficients, target_v, highest_um=40.0):
    """The narrowest input pair whose offset sigma meets the aim, and the capacitors it needs."""
    choices, sizing = spec["comparator"], spec["sizing"]
    for device in ("nfet", "pfet"):
        value = coefficients.get(device)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise rules.InfeasibleError(f"no usable mismatch coefficient for the {device}: {value!r}")
    aim = min(target_v, choices["offset_aim_mv"] * 1e-3)

    width = GRID * 10
    while width <= highest_um:
        sigma, terms = offset_sigma(width, choices, sizing, coefficients)
        if sigma <= aim:
            break
        width = round(width + GRID, 4)
    else:
        raise rules.InfeasibleError(f"no input pair up to {highest_um:g} um meets an offset sigma of {aim * 1e3:.2f} mV")

    gate, side, threshold, attenuation = latch_input_node(width, choices, sizing)
    return {
        "offset_target_v": target_v,
        "offset_aim_v": aim,
        "predicted_offset_v": sigma,
        "terms": terms,
        "coefficients_mv_um": {device: coefficients[device] for device in ("nfet", "pfet")},
        "pair": [width, choices["pair_length_um"]],
        "gate_f": gate,
        "threshold_side_um": side,
        "threshold_f": threshold,
        "attenuation": attenuation,
        "threshold_units": choices["threshold_units"],
        "latch_nfet": list(choices["latch_nfet"]),
        "latch_pfet": list(choices["latch_pfet"]),
        "tail": list(choices["tail"]),
        "reset_pfet": list(choices["reset_pfet"]),
        "input_switch_um": choices["input_switch_um"],
        "reset_switch_um": choices["reset_switch_um"],
    }
