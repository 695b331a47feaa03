"""Sizing rule 3: the comparator's input pair and threshold capacitors from its offset target."""

import math

from vetstage.sizing import rules, switches
from vetstage.sweeps import gmid

GRID = 0.05


def _positive(value):
    """A real, finite, positive number; a bool is not one."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def pelgrom(coefficient_mv_um, width, length):
    """Sigma of the threshold difference of two devices, in volts."""
    return coefficient_mv_um * 1e-3 / math.sqrt(width * length)


def operating_point(nfet, width, choices, vdd):
    """What the corner's nfet table gives the StrongARM: the gate capacitance of one input device
    when the comparator fires, and the pair's gain to the latch before it regenerates.

    Until PHI1E falls the tail is off and the pair's sources float up to the edge of conduction,
    so the latch inputs see the gate capacitance at the table's highest gm/ID, overlaps included.
    Once it fires, the tail's current (gate at VDD, which the tables reach up to 1.8 V) flows
    through the pair, and the drains fall by about a threshold of the latch nfet before it
    regenerates, so the gain is the pair's gm/ID times that threshold. The threshold is taken
    where gm/ID has fallen to half its weak-inversion value.
    """
    length = choices["pair_length_um"]
    edge = nfet.at(length, nfet.gm_id_range(length)[1])
    gate = edge.gm_id * edge.id_per_um / (2 * math.pi * edge.ft_hz) * width

    tail_width, tail_length = choices["tail"]
    tail = nfet.at_vgs(tail_length, min(vdd, gmid.VGS_STOP)).id_per_um * tail_width
    pair = nfet.at_density(length, tail / 2 / width)
    latch_length = choices["latch_nfet"][1]
    threshold = nfet.at(latch_length, nfet.gm_id_range(latch_length)[1] / 2).vgs
    return {"gate_f": gate, "tail_a": tail, "pair_gm_id": pair.gm_id, "latch_threshold_v": threshold,
            "latch_gain": pair.gm_id * threshold}


def threshold_capacitors(gate, choices, sizing):
    """The units a side that give at least the chosen attenuation, on the grid, and their capacitance."""
    fixed = gate + choices["node_parasitic_f"]
    wanted = choices["attenuation"] / (1 - choices["attenuation"]) * fixed
    side = rules.up(max(rules.mim_side(wanted / choices["threshold_units"], sizing), 1.0))
    return side, choices["threshold_units"] * rules.mim_capacitance(side, sizing)


def offset_sigma(width, threshold_f, point, choices, coefficients):
    """Input-referred offset sigma of a pair of this width at one corner, and its terms."""
    pair = pelgrom(coefficients["nfet"], width, choices["pair_length_um"])
    latch_n = pelgrom(coefficients["nfet"], *choices["latch_nfet"]) / point["latch_gain"]
    latch_p = pelgrom(coefficients["pfet"], *choices["latch_pfet"]) / point["latch_gain"]
    attenuation = threshold_f / (threshold_f + point["gate_f"] + choices["node_parasitic_f"])
    total = math.sqrt(pair ** 2 + latch_n ** 2 + latch_p ** 2) / attenuation
    return total, {"pair_v": pair, "latch_nfet_v": latch_n, "latch_pfet_v": latch_p, "attenuation": attenuation}


def _corners(spec, tables, width, choices, sizing, coefficients):
    points = {corner["name"]: operating_point(tables[corner["name"]][0], width, choices, corner["vdd"])
              for corner in spec.corners}
    side, threshold = threshold_capacitors(max(point["gate_f"] for point in points.values()), choices, sizing)
    figures = {}
    for name, point in points.items():
        sigma, terms = offset_sigma(width, threshold, point, choices, coefficients)
        figures[name] = {"offset_v": sigma, **terms, **point}
    return side, threshold, figures


# The kit's least channel length of each pfet model that an input gate may use, in um; the
# low-VT pfet's comes from the rule poly.1b.
PFET_LEAST_LENGTH_UM = {"pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}


def input_gate(mdac_input, threshold_f, choices):
    """The input gate of each side, with the C/W of the MDAC's input gate for its threshold capacitors.

    When the tail fires, the pair's sources fall and pull the top plates down, and the kick
    returns through the input gates to the bottom plates. The two gates differ by their
    mismatch, so part of that common kick arrives as a difference. A gate with the MDAC's C/W
    holds the bottom plates as the MDAC's sampling network holds Ceq, and it tracks the input
    with the MDAC's delay at every level. At the middle threshold both of its devices pass VCM;
    at the slow and cold crossing a standard pfet passes it near its own threshold, so the kick
    returns through conductances that the gates' mismatch makes unequal. choices names the
    pfet's model and length (input_pfet_model, input_pfet_length_um), a low-VT pfet there.
    """
    for name, value in (("the comparator's capacitance", threshold_f), ("the MDAC's input gate", mdac_input["nfet_width_um"]),
                        ("the MDAC's capacitance", mdac_input["capacitance_f"])):
        if not _positive(value):
            raise rules.InfeasibleError(f"no input gate from {name}: {value!r}")
    model, length = choices.get("input_pfet_model"), choices.get("input_pfet_length_um")
    if model not in PFET_LEAST_LENGTH_UM:
        raise rules.InfeasibleError(f"no input gate with the pfet model {model!r}; known: {', '.join(PFET_LEAST_LENGTH_UM)}")
    if not _positive(length) or length < PFET_LEAST_LENGTH_UM[model] - 1e-9:
        raise rules.InfeasibleError(f"the input gate's {model} needs a length of at least {PFET_LEAST_LENGTH_UM[model]:g} um, "
                                    f"not {length!r}")
    scaled = switches.scaled_input(mdac_input, threshold_f)
    return {"nfet_width_um": scaled["nfet_width_um"], "pfet_width_um": scaled["pfet_width_um"],
            "pfet_model": model, "pfet_length_um": length,
            "capacitance_f": threshold_f, "mdac_width_um": mdac_input["nfet_width_um"],
            "mdac_capacitance_f": mdac_input["capacitance_f"]}


def size(spec, tables, coefficients, target_v, highest_um=40.0):
    """The narrowest input pair whose offset sigma meets the aim at every corner, and its capacitors."""
    choices, sizing = spec["comparator"], spec["sizing"]
    for device in ("nfet", "pfet"):
        value = coefficients.get(device)
        if not _positive(value):
            raise rules.InfeasibleError(f"no usable mismatch coefficient for the {device}: {value!r}")
    aim = min(target_v, choices["offset_aim_mv"] * 1e-3)

    # the pair's straps need fingers of at least min_pair_finger_um, as in resamp
    width = max(GRID * 10, choices["pair_fingers"] * sizing["min_pair_finger_um"])
    while width <= highest_um:
        side, threshold, figures = _corners(spec, tables, width, choices, sizing, coefficients)
        if max(figure["offset_v"] for figure in figures.values()) <= aim:
            break
        width = round(width + GRID, 4)
    else:
        raise rules.InfeasibleError(f"no input pair up to {highest_um:g} um meets an offset sigma of {aim * 1e3:.2f} mV")

    worst = max(figures, key=lambda name: figures[name]["offset_v"])
    return {
        "offset_target_v": target_v,
        "offset_aim_v": aim,
        "predicted_offset_v": figures[worst]["offset_v"],
        "predicted_corner": worst,
        "corners": figures,
        "coefficients_mv_um": {device: coefficients[device] for device in ("nfet", "pfet")},
        "pair": [width, choices["pair_length_um"]],
        "pair_fingers": choices["pair_fingers"],
        "threshold_side_um": side,
        "threshold_f": threshold,
        "threshold_units": choices["threshold_units"],
        "latch_nfet": list(choices["latch_nfet"]),
        "latch_pfet": list(choices["latch_pfet"]),
        "tail": list(choices["tail"]),
        "reset_pfet": list(choices["reset_pfet"]),
        "tap_switch_um": choices["tap_switch_um"],
        "reset_switch_um": choices["reset_switch_um"],
    }
