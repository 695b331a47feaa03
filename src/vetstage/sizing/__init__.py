"""vetstage size: the stage from its specification and the swept gm/ID tables."""

import json
import math
from pathlib import Path

from vetstage.sizing import rules, switches

ITERATIONS = 8


def _pair_capacitance(spec, amplifier, nfet):
    """Summing-node parasitic: wiring plus the gate capacitance of one input device."""
    sizing = spec["sizing"]
    point = nfet.at(sizing["pair_length_um"], sizing["pair_gm_id"])
    return sizing["summing_wiring_f"] + amplifier.gm1_s / (2 * math.pi * point.ft_hz)


def devices(spec, amplifier, nfet, pfet):
    """Finger widths and counts of resamp, in the schema of the schematic emitter."""
    sizing = spec["sizing"]
    unit = sizing["unit_current_a"]
    widest = sizing["max_finger_um"]

    def per_unit(table, length, gm_id):
        # Narrow fingers lose much of their intrinsic gain against the 10 um table, so
        # a unit narrower than min_finger_um is refused rather than drawn.
        width = unit / table.at(length, gm_id).id_per_um
        if width < sizing["min_finger_um"]:
            raise rules.InfeasibleError(f"a {unit * 1e6:g} uA unit at gm/ID {gm_id} and L {length} um is only "
                                        f"{width:.2f} um wide; raise gm/ID or L")
        return rules.fingers(width, widest)

    bias_fingers, bias_width = per_unit(nfet, sizing["bias_length_um"], sizing["bias_gm_id"])
    pair_width = amplifier.gm1_s / sizing["pair_gm_id"] / nfet.at(sizing["pair_length_um"], sizing["pair_gm_id"]).id_per_um
    # whole ABBA groups, so that both devices share one centroid
    pair_fingers, pair_finger = rules.fingers(pair_width, widest, sizing["min_pair_finger_um"], multiple=4)
    cmfb_width = unit / 2 / nfet.at(sizing["cmfb_length_um"], sizing["cmfb_gm_id"]).id_per_um
    cmfb_fingers, cmfb_finger = rules.fingers(cmfb_width, widest)
    load1_fingers, load1_width = per_unit(pfet, sizing["first_load_length_um"], sizing["first_load_gm_id"])
    second_fingers, second_width = per_unit(nfet, sizing["second_length_um"], sizing["second_gm_id"])
    load2_fingers, load2_width = per_unit(pfet, sizing["second_load_length_um"], sizing["second_load_gm_id"])
    first_units = amplifier.tail_units // 2

    return {
        "bias": {"unit_width": bias_width, "unit_fingers": bias_fingers, "length": sizing["bias_length_um"],
                 "tail_units": amplifier.tail_units},
        "input_pair": {"width": pair_finger, "fingers": pair_fingers, "length": sizing["pair_length_um"]},
        "first_load": {"width": load1_width, "fingers": load1_fingers * first_units, "unit_fingers": load1_fingers,
                       "length": sizing["first_load_length_um"]},
        "first_cmfb": {"width": cmfb_finger, "fingers": cmfb_fingers, "length": sizing["cmfb_length_um"]},
        "second_stage": {"width": second_width, "fingers": second_fingers * amplifier.second_units,
                         "unit_fingers": second_fingers, "length": sizing["second_length_um"]},
        "second_load": {"width": load2_width, "fingers": load2_fingers * amplifier.second_units,
                        "unit_fingers": load2_fingers, "length": sizing["second_load_length_um"]},
        "compensation": {"capacitor_side": amplifier.cc_side_um, "resistor_length": amplifier.nulling_length_um},
        "output_cmfb": dict(spec["cells"]["output_cmfb"]),
        "reset": dict(spec["cells"]["reset"]),
        "clock": dict(spec["cells"]["clock"]),
    }


def currents(spec, amplifier):
    unit = spec["sizing"]["unit_current_a"]
    branches = {
        "IBIAS": unit,
        "first stage tail": amplifier.tail_units * unit,
        "second stage": 2 * amplifier.second_current_a,
        "vbref and vref1 references": 2 * unit,
        "first-stage common-mode pairs": 2 * unit,
    }
    branches.update({name.removesuffix("_a").replace("_", " "): value for name, value in spec["budget"].items()})
    return branches


def size(spec, nfet, pfet, switch_table):
    parasitic = spec["sizing"]["summing_wiring_f"]
    for _ in range(ITERATIONS):
        caps = rules.capacitors(spec, parasitic)
        amplifier = rules.amplifier(spec, caps, nfet, pfet)
        updated = _pair_capacitance(spec, amplifier, nfet)
        if abs(updated - parasitic) < 1e-16:
            break
        parasitic = updated
    else:
        raise rules.InfeasibleError("the summing-node parasitic did not settle")

    branches = currents(spec, amplifier)
    total = sum(branches.values())
    if total > spec.limits["supply_current"] * 1e-6:
        raise rules.InfeasibleError(f"the stage draws {total * 1e6:.0f} uA, above the {spec.limits['supply_current']:.0f} uA allowed")
    offset, redundancy = rules.comparator_offset_target(spec)
    disagreement = redundancy - spec["sizing"]["comparator_sigmas"] * offset
    switch_widths = switches.switches(spec, caps, switch_table, disagreement)
    _, share = rules.noise_shares(spec)
    noise = math.hypot(caps.track_noise_v, amplifier.amplify_noise_v)
    return {
        "capacitors": rules.as_dict(caps),
        "amplifier": rules.as_dict(amplifier),
        "comparator": {"offset_sigma_v": offset, "redundancy_v": redundancy},
        "switches": switch_widths,
        "noise": {"track_v": caps.track_noise_v, "amplify_v": amplifier.amplify_noise_v, "total_v": noise,
                  "track_share_v": caps.track_share_v, "amplify_share_v": share},
        "currents": {"branches": branches, "total_a": total},
        "resamp": devices(spec, amplifier, nfet, pfet),
    }


def write(result, out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / "stage.json").write_text(json.dumps(result, indent=1) + "\n")
    from vetstage.sizing import report
    (out / "report.md").write_text(report.text(result))
    return out / "stage.json"
