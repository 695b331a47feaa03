"""vetstage size: the stage from its specification and the swept gm/ID tables."""

import functools
import json
import math
from pathlib import Path

from vetstage import netlists
from vetstage.sizing import amplifier, comparator, ladder, mirror, rules, switches
from vetstage.sweeps import gmid, resistor

ITERATIONS = 8
CROSSING = "cold"


class TableError(Exception):
    pass


def table_names(spec):
    """Every corner whose tables the sizing reads: the locked corners and the slow and cold crossing."""
    return [corner["name"] for corner in spec.corners] + [CROSSING]


def load_tables(folder, spec):
    """The nfet, pfet, mirror and resistor tables of every corner, keyed by corner name."""
    folder = Path(folder)
    missing = [str(folder / f"{device}_{name}.csv") for name in table_names(spec)
               for device in ("nfet", "pfet", "mirror", "resistor") if not (folder / f"{device}_{name}.csv").is_file()]
    if missing:
        raise TableError(f"gm/ID tables not found: {', '.join(missing)}; run vetstage gmid first")
    return {name: (gmid.Table(folder / f"nfet_{name}.csv"), gmid.Table(folder / f"pfet_{name}.csv"),
                   mirror.Mirror(mirror.table_path(folder, name)), resistor.read(resistor.table_path(folder, name)))
            for name in table_names(spec)}


def passives(spec):
    """The kit's MIM parameters at nominal and at every capacitor corner that the locked corners name."""
    for corner in spec.corners:
        if corner["name"] != amplifier.DESIGN_CORNER and "cap" not in corner:
            raise rules.InfeasibleError(f"corner {corner['name']} names no capacitor corner (cap), "
                                        "which the settling of the amplifier depends on")
    return {cap: amplifier.mim_corner(cap, spec.kit) for cap in {None} | {corner.get("cap") for corner in spec.corners}}


def devices(spec, design):
    """Finger widths and counts of resamp, in the schema of the schematic emitter."""
    sizing = spec["sizing"]
    unit = sizing["unit_current_a"]
    nfet, pfet = design.tables[:2]
    drawn = design.drawn
    per_unit = functools.partial(amplifier.unit_fingers, spec)

    bias_fingers, bias_width = per_unit(nfet, sizing["bias_length_um"], sizing["bias_gm_id"])
    pair_fingers, pair_finger = amplifier.pair_fingers(spec, drawn.first_units, nfet)
    cmfb_width = unit / 2 / nfet.at(sizing["cmfb_length_um"], sizing["cmfb_gm_id"]).id_per_um
    cmfb_fingers, cmfb_finger = rules.fingers(cmfb_width, sizing["max_finger_um"])
    load1_fingers, load1_width = per_unit(pfet, sizing["first_load_length_um"], sizing["first_load_gm_id"])
    second_fingers, second_width = per_unit(nfet, sizing["second_length_um"], sizing["second_gm_id"])
    load2_fingers, load2_width = per_unit(pfet, sizing["second_load_length_um"], sizing["second_load_gm_id"])

    return {
        "bias": {"unit_width": bias_width, "unit_fingers": bias_fingers, "length": sizing["bias_length_um"],
                 "tail_units": 2 * drawn.first_units},
        "input_pair": {"width": pair_finger, "fingers": pair_fingers, "length": sizing["pair_length_um"]},
        "first_load": {"width": load1_width, "fingers": load1_fingers * drawn.first_units, "unit_fingers": load1_fingers,
                       "length": sizing["first_load_length_um"]},
        "first_cmfb": {"width": cmfb_finger, "fingers": cmfb_fingers, "length": sizing["cmfb_length_um"]},
        "second_stage": {"width": second_width, "fingers": second_fingers * drawn.second_units,
                         "unit_fingers": second_fingers, "length": sizing["second_length_um"]},
        "second_load": {"width": load2_width, "fingers": load2_fingers * drawn.second_units,
                        "unit_fingers": load2_fingers, "length": sizing["second_load_length_um"]},
        "compensation": {"capacitor_side": drawn.cc_side_um, "resistor_length": drawn.nulling_length_um},
        "output_cmfb": dict(spec["cells"]["output_cmfb"]),
        "reset": dict(spec["cells"]["reset"]),
        "clock": dict(spec["cells"]["clock"]),
    }


def gate_capacitance(tables):
    """Gate capacitance per um of the 0.15 um switch devices, fully on, nfet and pfet."""
    values = []
    for table in tables[:2]:
        lowest, _ = table.gm_id_range(switches.LENGTH)
        point = table.at(switches.LENGTH, lowest)
        values.append(point.gm_id * point.id_per_um / (2 * math.pi * point.ft_hz))
    return tuple(values)


def clock_current(spec, switch_widths, tables):
    """C VDD f of every gate that the clocks charge once a period, at the highest supply.

    The input gates, the summing-node switches, one reference switch of every unit,
    the select logic's clock inputs and resamp's own switches; the clock buffers add
    their overhead on top of that load.
    """
    sizing, cells = spec["sizing"], spec["cells"]
    n_per_um, p_per_um = gate_capacitance(tables)
    elements = spec["stage"]["comparators"] + 1
    reset, cmfb, clock = cells["reset"], cells["output_cmfb"], cells["clock"]

    nfet = 2 * switch_widths["input"]["nfet_width_um"] + 2 * switch_widths["summing node to VCMI"]["width_um"]
    nfet += 2 * elements * switch_widths["bottom plate to VREFN"]["width_um"] / 2
    pfet = 2 * switch_widths["input"]["pfet_width_um"] + 2 * elements * switch_widths["bottom plate to VREFP"]["width_um"] / 2
    pfet += 2 * switch_widths["summing node to VCMI"]["pfet_width_um"]
    nfet += 2 * elements * sizing["select_logic_gate_um"] / 2
    pfet += 2 * elements * sizing["select_logic_gate_um"] / 2
    short = switch_widths["amplifier output short"]
    nfet += 8 * cmfb["switch_width"] + short["width_um"]
    nfet += reset["first_short_width"] * reset["first_short_fingers"] + 2 * clock["width"]
    pfet += 8 * 2 * cmfb["switch_width"] + short["pfet_width_um"] + 4 * clock["width"]

    capacitance = (nfet * n_per_um + pfet * p_per_um) * (1 + sizing["clock_buffer_overhead"])
    return capacitance * max(spec["supply"]["vdd_v"]) * spec["converter"]["sample_rate_hz"]


def currents(spec, figures, clocked, ladder_a=None):
    """Branch currents of the stage, the amplifier's at the corner where they are largest.

    The tail mirror and the first-stage loop keep the amplifier's branches below their
    nominal units, as each corner's figures give them. A sized ladder's highest current
    takes the place of its budget.
    """
    unit = spec["sizing"]["unit_current_a"]
    branches = {
        "IBIAS": unit,
        "first stage tail": 2 * max(figure.first_current_a for figure in figures),
        "second stage": 2 * max(figure.second_current_a for figure in figures),
        "vbref and vref1 references": 2 * unit,
        "first-stage common-mode pairs": 2 * unit,
        "clocked gates at the highest supply": clocked,
    }
    branches.update({name.removesuffix("_a").replace("_", " "): value for name, value in spec["budget"].items()})
    if ladder_a is not None:
        # the ladder's current leaves VREFP and enters VREFN, and the power bench counts each source
        branches["ladder"] = 2 * ladder_a
    return branches


class _Sized:
    def __init__(self, caps, levels, drawn, figures, bounds, tables):
        self.caps, self.levels, self.drawn, self.figures, self.bounds = caps, levels, drawn, figures, bounds
        self.tables = tables


def _amplifier(spec, tables, passive, fraction, switch_table):
    """Capacitors and amplifier for one split of the noise, with the summing-node parasitic iterated."""
    sizing = spec["sizing"]
    parasitic = sizing["summing_wiring_f"]
    nfet = tables[amplifier.DESIGN_CORNER][0]
    pair = nfet.at(sizing["pair_length_um"], sizing["pair_gm_id"])
    for _ in range(ITERATIONS):
        caps = rules.capacitors(spec, parasitic, fraction)
        levels = amplifier.common_mode(spec, tables, caps, switch_table)
        found = amplifier.search(spec, caps, tables, levels, passive)
        if found is None:
            return None
        drawn, figures, bounds = found
        # wiring plus the gate capacitance of one input device
        gm1 = drawn.first_units * sizing["unit_current_a"] * sizing["pair_gm_id"]
        updated = sizing["summing_wiring_f"] + gm1 / (2 * math.pi * pair.ft_hz)
        if abs(updated - parasitic) < 1e-16:
            return _Sized(caps, levels, drawn, figures, bounds, tables[amplifier.DESIGN_CORNER])
        parasitic = updated
    raise rules.InfeasibleError("the summing-node parasitic did not settle")


def _noise(spec, sized):
    sizing = spec["sizing"]
    caps = sized.caps
    beta = caps.feedback_f / (caps.feedback_f + caps.ceq_f + caps.parasitic_f)
    cc = rules.mim_capacitance(sized.drawn.cc_side_um, sizing)
    amplify = rules.amplify_noise(spec, sizing["first_load_gm_id"] / sizing["pair_gm_id"],
                                  sizing["second_load_gm_id"] / sizing["second_gm_id"], cc,
                                  amplifier.load(spec, caps, 1.0), beta, caps.ceq_f / caps.feedback_f)
    return caps.track_noise_v, amplify, math.hypot(caps.track_noise_v, amplify)


def _output_short(spec, tables, sized, switch_table):
    """The output short at the slow and cold crossing, for the amplifier's nominal gm."""
    unit, sizing = spec["sizing"]["unit_current_a"], spec["sizing"]
    gm1 = sized.drawn.first_units * unit * sizing["pair_gm_id"]
    gm2 = sized.drawn.second_units * unit * sizing["second_gm_id"]
    return switches.output_short(spec, switch_table, gm1, gm2, amplifier.second_gate(spec, tables, CROSSING))


def size(spec, tables, switch_table, coefficients):
    """The noise split, and with it Ceq, Cc and the amplifier, that draws the least stage current."""
    sizing = spec["sizing"]
    passive = passives(spec)
    offset, redundancy = rules.comparator_offset_target(spec)
    disagreement = redundancy - sizing["comparator_sigmas"] * offset
    target = spec.limits["noise"] * 1e-6 * sizing["noise_fraction"]
    limit = spec.limits["supply_current"] * 1e-6
    sub_adc = ladder.size(spec, {name: corner[3] for name, corner in tables.items()})
    ladder_a = ladder.highest_current(sub_adc)

    # The input gate is sized once, at a reference Ceq, and scaled to every other.
    reference = rules.capacitors(spec, sizing["summing_wiring_f"], 0.5)
    input_row = switches.input_switch(spec, reference, switch_table, disagreement)
    tried = []
    best = None
    for fraction in sizing["track_share_fractions"]:
        sized = _amplifier(spec, tables, passive, fraction, switch_table)
        if sized is None:
            tried.append(f"{fraction:g}: no amplifier settles at every corner")
            continue
        noise = _noise(spec, sized)
        if noise[2] > target * (1 + 1e-9):
            tried.append(f"{fraction:g}: {noise[2] * 1e6:.1f} uV of noise")
            continue
        widths = switches.switches(spec, sized.caps, switch_table, disagreement, sized.levels.amplifier_common_mode_v,
                                   _output_short(spec, tables, sized, switch_table), input_row)
        total = sum(currents(spec, sized.figures, clock_current(spec, widths, sized.tables), ladder_a).values())
        if best is None or total < best[0] - 1e-9:
            best = (total, sized, noise)
        tried.append(f"{fraction:g}: {total * 1e6:.1f} uA")
    if best is None:
        raise rules.InfeasibleError(f"no split of the noise meets rows 2 to 4 ({'; '.join(tried)})")

    total, sized, noise = best
    widths = switches.switches(spec, sized.caps, switch_table, disagreement, sized.levels.amplifier_common_mode_v,
                               _output_short(spec, tables, sized, switch_table), input_row)
    branches = currents(spec, sized.figures, clock_current(spec, widths, sized.tables), ladder_a)
    total = sum(branches.values())
    if total > limit:
        raise rules.InfeasibleError(f"the stage draws {total * 1e6:.0f} uA, above the {limit * 1e6:.0f} uA allowed")
    comparators = comparator.size(spec, tables, coefficients, offset)
    comparators["input_gate"] = comparator.input_gate(widths["input"], comparators["threshold_f"], spec["comparator"])
    return _result(spec, sized, noise, widths, branches, total, offset, redundancy, tried, comparators, sub_adc)


def _result(spec, sized, noise, widths, branches, total, offset, redundancy, tried, comparators, sub_adc):
    sizing = spec["sizing"]
    caps, drawn, figures = sized.caps, sized.drawn, {figure.name: figure for figure in sized.figures}
    typical = figures[amplifier.DESIGN_CORNER]
    unit = sizing["unit_current_a"]
    beta = caps.feedback_f / (caps.feedback_f + caps.ceq_f + caps.parasitic_f)
    # the settled residue sees the input pair's gate-drain capacitance times the first stage's gain
    gain = rules.closed_loop_gain(caps.ceq_f, caps.feedback_f, caps.parasitic_f + typical.miller_f, typical.a0)
    nulling = rules.poly_resistance(drawn.nulling_length_um, sizing)
    _, share = rules.noise_shares(spec, caps.track_share_fraction)
    worst = max(sized.figures, key=lambda figure: figure.extracted_settling_error_pct)
    return {
        "capacitors": rules.as_dict(caps),
        "levels": amplifier.as_dict(sized.levels),
        "amplifier": {
            "beta": beta,
            "first_units": drawn.first_units,
            "second_units": drawn.second_units,
            "tail_units": 2 * drawn.first_units,
            "first_current_a": drawn.first_units * unit,
            "second_current_a": drawn.second_units * unit,
            "gm1_s": drawn.first_units * unit * sizing["pair_gm_id"],
            "gm2_s": drawn.second_units * unit * sizing["second_gm_id"],
            "cc_f": rules.mim_capacitance(drawn.cc_side_um, sizing),
            "cc_side_um": drawn.cc_side_um,
            "cc_noise_f": sized.bounds[0],
            "cc_pole_f": sized.bounds[1],
            "nulling_ohm": nulling,
            "nulling_length_um": drawn.nulling_length_um,
            "load_f": amplifier.load(spec, caps, 1.0),
            "a0": typical.a0,
            "gain": gain,
            "gain_error_pct": (gain / (caps.ceq_f / caps.feedback_f) - 1) * 100,
            "miller_f": typical.miller_f,
            "ugf_hz": typical.bench_ugf_hz,
            "phase_margin_deg": typical.bench_phase_margin_deg,
            "amplify_noise_v": noise[1],
            "settling_error_pct": worst.extracted_settling_error_pct,
            "settling_corner": worst.name,
            "layout_allowance": sizing["layout_allowance"],
            "corners": {name: amplifier.as_dict(figure) for name, figure in figures.items()},
        },
        "comparator": {"offset_sigma_v": offset, "redundancy_v": redundancy, **comparators},
        "ladder": sub_adc,
        "switches": widths,
        "noise": {"track_v": noise[0], "amplify_v": noise[1], "total_v": noise[2],
                  "track_share_v": caps.track_share_v, "amplify_share_v": share, "splits": tried},
        "currents": {"branches": branches, "total_a": total},
        "resamp": dict(devices(spec, sized), reset=dict(spec["cells"]["reset"],
                                                        output_short_fingers=widths["amplifier output short"]["fingers"])),
        "stage": netlists.stage_cells(spec["cells"]),
    }


def write(result, out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    from vetstage.sizing import report
    text = report.text(result)
    (out / "stage.json").write_text(json.dumps(result, indent=1) + "\n")
    (out / "report.md").write_text(text)
    return out / "stage.json"
