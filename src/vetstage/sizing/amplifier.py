"""Sizing rule 2: the residue amplifier from settling at every corner, with the drawn devices at each corner's tables."""

import math
import re
from dataclasses import dataclass, asdict, field
from pathlib import Path

from vetstage import ngspice
from vetstage.sizing import loop, rules

DESIGN_CORNER = "tt"


@dataclass
class Widths:
    """Drawn widths in um, from the design corner's tables at the chosen gm/ID of each device."""
    pair: float
    first_load: float
    second: float
    second_load: float
    bias: float


@dataclass
class Design:
    first_units: int  # per side, in units of the bias current
    second_units: int
    cc_side_um: float
    nulling_length_um: float
    widths: Widths


@dataclass
class CornerFigures:
    name: str
    mirror: float
    first_current_a: float
    second_current_a: float
    gm1_s: float
    gm2_s: float
    a0: float
    cc_f: float
    load_f: float
    bench_ugf_hz: float
    bench_phase_margin_deg: float
    loop_crossover_hz: float
    loop_phase_margin_deg: float
    tau_s: float
    slew_s: float  # the whole half step at the slew rate
    settling_error_pct: float
    extracted_settling_error_pct: float
    target_pct: float
    slew_budget_s: float
    miller_f: float  # gate-drain capacitance of one input device times the first stage's gain, at DC

    @property
    def meets(self):
        return self.extracted_settling_error_pct <= self.target_pct and self.slew_s <= self.slew_budget_s


@dataclass
class Levels:
    amplifier_common_mode_v: float
    tail_headroom_v: dict = field(default_factory=dict)
    pair_headroom_v: dict = field(default_factory=dict)


# passives at a corner

def _kit_parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.MULTILINE)
    if match is None:
        raise ValueError(f"the kit's capacitor parameters do not give {name}")
    return float(match.group(1)) + float(match.group(2))


def mim_corner(cap, kit="sky130"):
    """Area capacitance (F/um2) and edge growth (um, from the kit's metres) of cap_mim_m3_1 at a capacitor corner."""
    name = {"high": "high", "low": "low", None: "nom", "nom": "nom"}.get(cap)
    if name is None:
        raise ValueError(f"unknown capacitor corner {cap!r}")
    path = Path(ngspice.model_library(kit)).parent / "continuous" / f"parameters_cap_{name}.spice"
    if not path.is_file():
        raise ValueError(f"the kit's capacitor parameters are not at {path}")
    text = path.read_text()
    return _kit_parameter(text, "sw_cap_mim_ca"), _kit_parameter(text, "sw_cap_mim_dw") * 1e6


def mim_ratio(side, nominal, corner):
    """Capacitance of a square MIM of `side` at a corner, over its nominal value."""
    (area, edge), (area0, edge0) = corner, nominal
    return area * (side + edge) ** 2 / (area0 * (side + edge0) ** 2)


# levels

def common_mode(spec, tables, caps, switch_table):
    """VCMI that balances the tail's drain voltage against the pair's, at the ends of the input common mode.

    The pair's drains sit near the gate voltage of the second stage, which the
    first-stage loop copies. Each level is taken at the drawn density of its device.
    The summing-node switch closes the range from above, because its NMOS is nearly
    off near 0.9 V at the slow and cold crossing: VCMI stays where that switch needs
    at most summing_switch_max_um.
    """
    sizing, converter, timing = spec["sizing"], spec["converter"], spec["timing"]
    low, high = converter["amplifier_common_mode_range_v"]
    shift = converter["input_common_mode_tolerance_v"] * caps.ceq_f / (caps.ceq_f + caps.feedback_f + caps.parasitic_f)
    design_n = tables[DESIGN_CORNER][0]
    pair_density = design_n.at(sizing["pair_length_um"], sizing["pair_gm_id"]).id_per_um
    second_density = design_n.at(sizing["second_length_um"], sizing["second_gm_id"]).id_per_um

    gates = {name: (n.at_density(sizing["pair_length_um"], pair_density).vgs,
                    n.at_density(sizing["second_length_um"], second_density).vgs)
             for name, (n, *_) in tables.items()}
    highest_pair = max(first for first, _ in gates.values())
    lowest_drain = min(first + second for first, second in gates.values())
    balanced = round((highest_pair + lowest_drain) / 2, 2)

    load = caps.ceq_f + caps.feedback_f + caps.parasitic_f
    early = (timing["track_ns"] - timing["early_ns"]) * 1e-9
    levels = [round(low + step * 0.01, 2) for step in range(int(round((high - low) / 0.01)) + 1)]
    switchable = [level for level in levels
                  if load * sizing["switch_time_constants"] / (early * switch_table.nfet(level)) <= sizing["summing_switch_max_um"]]
    if not switchable:
        raise rules.InfeasibleError(f"no VCMI from {low} V to {high} V lets a summing-node switch of at most "
                                    f"{sizing['summing_switch_max_um']} um settle the summing node")
    chosen = min(max(balanced, low), max(switchable))
    tail = {name: chosen - shift - first for name, (first, _) in gates.items()}
    pair = {name: first + second - chosen - shift for name, (first, second) in gates.items()}
    return Levels(chosen, tail, pair)


def second_gate(spec, tables, corner):
    """Gate voltage of the second stage, which the first-stage loop holds on o1p and o1n, at one corner."""
    sizing = spec["sizing"]
    density = tables[DESIGN_CORNER][0].at(sizing["second_length_um"], sizing["second_gm_id"]).id_per_um
    return float(tables[corner][0].at_density(sizing["second_length_um"], density).vgs)


# drawn devices

def unit_fingers(spec, table, length, gm_id):
    """Finger count and width of one bias unit at gm/ID and L, from the design corner's table.

    Narrow fingers lose much of their intrinsic gain against the table, so a unit
    narrower than min_finger_um is refused rather than drawn.
    """
    sizing = spec["sizing"]
    unit = sizing["unit_current_a"]
    width = unit / table.at(length, gm_id).id_per_um
    if width < sizing["min_finger_um"]:
        raise rules.InfeasibleError(f"a {unit * 1e6:g} uA unit at gm/ID {gm_id} and L {length} um is only "
                                    f"{width:.2f} um wide; raise gm/ID or L")
    return rules.fingers(width, sizing["max_finger_um"])


def pair_fingers(spec, first_units, table):
    """Finger count and width of each input device, in whole ABBA groups so that both share one centroid."""
    sizing = spec["sizing"]
    width = first_units * sizing["unit_current_a"] / table.at(sizing["pair_length_um"], sizing["pair_gm_id"]).id_per_um
    return rules.fingers(width, sizing["max_finger_um"], sizing["min_pair_finger_um"], multiple=4)


def widths(spec, first_units, second_units, tables):
    sizing = spec["sizing"]
    nfet, pfet = tables[DESIGN_CORNER][:2]
    fingers, finger = pair_fingers(spec, first_units, nfet)

    def drawn(table, length, gm_id, units):
        count, width = unit_fingers(spec, table, length, gm_id)
        return count * width * units

    return Widths(
        pair=fingers * finger,
        first_load=drawn(pfet, sizing["first_load_length_um"], sizing["first_load_gm_id"], first_units),
        second=drawn(nfet, sizing["second_length_um"], sizing["second_gm_id"], second_units),
        second_load=drawn(pfet, sizing["second_load_length_um"], sizing["second_load_gm_id"], second_units),
        bias=drawn(nfet, sizing["bias_length_um"], sizing["bias_gm_id"], 1),
    )


def mirror_factor(spec, tables, corner, tail_drain):
    """Tail current over its design value, from the corner's mirror sweep at the bias density.

    The first-stage loop passes the same shortfall on to the second stage, whose
    gate follows the first-stage outputs.
    """
    sizing = spec["sizing"]
    density = tables[DESIGN_CORNER][0].at(sizing["bias_length_um"], sizing["bias_gm_id"]).id_per_um
    return tables[corner][2].ratio(density, tail_drain)


def load(spec, caps, ratio):
    """Output load per side: next stage, CF in series with the summing node, CMFB hold capacitor, junctions."""
    sizing, stage = spec["sizing"], spec["stage"]
    series = caps.feedback_f * (caps.ceq_f + caps.parasitic_f) / (caps.feedback_f + caps.ceq_f + caps.parasitic_f)
    return stage["load_f"] + ratio * (series + sizing["hold_f"]) + sizing["junction_f"]


def evaluate(spec, caps, design, tables, corner, levels, passives):
    """Every figure of the drawn amplifier at one corner."""
    sizing, converter = spec["sizing"], spec["converter"]
    unit = sizing["unit_current_a"]
    nfet, pfet = tables[corner["name"]][:2]
    drawn = design.widths

    pair_gate = nfet.at_density(sizing["pair_length_um"], design.first_units * unit / drawn.pair).vgs
    mirror = mirror_factor(spec, tables, corner["name"], levels.amplifier_common_mode_v - pair_gate)
    first = mirror * design.first_units * unit

    # The first-stage loop lowers the loads to the tail's current by unbalancing its
    # sense pairs, which moves the first-stage outputs, and so the second stage's
    # gate, down by 2 (1 - mirror) / (gm/ID of a sense pair).
    density = tables[DESIGN_CORNER][0].at(sizing["cmfb_length_um"], sizing["cmfb_gm_id"]).id_per_um
    sense = nfet.at_density(sizing["cmfb_length_um"], density).gm_id
    design_second = design.second_units * unit
    shift = 2 * (1 - mirror) / sense
    second = design_second * math.exp(-nfet.at_density(sizing["second_length_um"], design_second / drawn.second).gm_id * shift)

    pair = nfet.at_density(sizing["pair_length_um"], first / drawn.pair)
    first_load = pfet.at_density(sizing["first_load_length_um"], first / drawn.first_load)
    output = nfet.at_density(sizing["second_length_um"], second / drawn.second)
    second_load = pfet.at_density(sizing["second_load_length_um"], second / drawn.second_load)
    gm1, gm2 = pair.gm_id * first, output.gm_id * second
    g1 = gm1 / pair.gm_gds + first_load.gm_id * first / first_load.gm_gds
    g2 = gm2 / output.gm_gds + second_load.gm_id * second / second_load.gm_gds
    first_node = 1.5 * gm2 / (2 * math.pi * output.ft_hz)
    miller = pair.cgd_per_um * drawn.pair * (1 + gm1 / g1)

    nominal, at_corner = passives[None], passives[corner.get("cap")]
    cc = rules.mim_capacitance(design.cc_side_um, sizing) * mim_ratio(design.cc_side_um, nominal, at_corner)
    ratio = mim_ratio(caps.unit_side_um, nominal, at_corner)
    nulling = rules.poly_resistance(design.nulling_length_um, sizing)
    circuit = loop.HalfCircuit(gm1, g1, first_node, gm2, g2, cc, nulling)

    # open loop as amp_ac loads it, then the amplify-phase loop
    bench_ugf, bench_margin = loop.crossover(circuit, spec["stage"]["load_f"] + caps.feedback_f)
    beta = caps.feedback_f / (caps.feedback_f + caps.ceq_f + caps.parasitic_f)
    output_load = load(spec, caps, ratio)
    crossing, margin = loop.crossover(circuit, output_load, beta)
    tau = 1 / (2 * math.pi * crossing)

    # slewing, then the linear step of the loop; the extracted figure scales gm1 by the layout allowance
    amplify = spec["timing"]["amplify_ns"] * 1e-9
    step, full_scale = sizing["largest_step_v"], converter["full_scale_v"]
    rate = rules.slew_rate(2 * first, second, cc, output_load)
    slewing = max(0.0, step / 2 / rate - tau)
    error = step * loop.step_error(circuit, output_load, beta, amplify - slewing) / full_scale * 100
    extracted = loop.HalfCircuit(gm1 * sizing["layout_allowance"], g1, first_node, gm2, g2, cc, nulling)
    extracted_error = step * loop.step_error(extracted, output_load, beta, amplify - slewing) / full_scale * 100

    # the crossover may miss ngspice by the cross-check's tolerance, which costs that
    # fraction of the time constants spent settling
    spent = (amplify - slewing) / tau
    target = min(sizing["settling_aim_pct"],
                 spec.limits["settling"] * math.exp(-sizing["ugf_tolerance"] * spent))
    return CornerFigures(corner["name"], mirror, first, second, gm1, gm2, circuit.dc_gain(), cc, output_load,
                         bench_ugf, bench_margin, crossing, margin, tau, step / 2 / rate, error, extracted_error, target,
                         sizing["slew_ns"] * 1e-9, miller)


def cc_bounds(spec, caps, design_tables, second_units):
    """Cc from the amplify-phase noise share and from pole splitting, the larger on the MIM grid."""
    sizing = spec["sizing"]
    _, share = rules.noise_shares(spec, caps.track_share_fraction)
    nominal_gain = caps.ceq_f / caps.feedback_f
    beta = caps.feedback_f / (caps.feedback_f + caps.ceq_f + caps.parasitic_f)
    load_ratio = sizing["first_load_gm_id"] / sizing["pair_gm_id"]
    second_ratio = sizing["second_load_gm_id"] / sizing["second_gm_id"]
    thermal = 2 * rules.BOLTZMANN * (max(spec["supply"]["temperature_c"]) + rules.KELVIN) * sizing["noise_gamma"]
    output_load = load(spec, caps, 1.0)
    room = (nominal_gain * share) ** 2 - thermal * (1 + second_ratio) / output_load
    if room <= 0:
        return None
    noise = thermal * (1 + load_ratio) / (beta * room)

    nfet = design_tables[0]
    gm2 = second_units * sizing["unit_current_a"] * sizing["second_gm_id"]
    first_node = 1.5 * gm2 / (2 * math.pi * nfet.at(sizing["second_length_um"], sizing["second_gm_id"]).ft_hz)
    pole = sizing["first_pole_capacitance_ratio"] * first_node
    side = rules.up(rules.mim_side(max(noise, pole), sizing))
    return side, noise, pole


def nulling_length(spec, second_units):
    """Nulling resistor of nulling_factor / gm2 at the design corner, as a length of high-resistance poly."""
    sizing = spec["sizing"]
    gm2 = second_units * sizing["unit_current_a"] * sizing["second_gm_id"]
    resistance = sizing["nulling_factor"] / gm2
    return rules.poly_length(resistance, sizing)


def search(spec, caps, tables, levels, passives):
    """Least current per side (first plus second stage units) whose drawn amplifier settles at every corner.

    Returns the design, its figures at every locked corner and its Cc bounds, or None.
    """
    sizing = spec["sizing"]
    limit = sizing["max_units"]
    for total in range(2, 2 * limit + 1):
        found = []
        for first_units in range(1, min(total, limit + 1)):
            second_units = total - first_units
            if second_units > limit:
                continue
            bounds = cc_bounds(spec, caps, tables[DESIGN_CORNER], second_units)
            if bounds is None:
                continue
            side, noise, pole = bounds
            design = Design(first_units, second_units, side, nulling_length(spec, second_units),
                            widths(spec, first_units, second_units, tables))
            try:
                figures = [evaluate(spec, caps, design, tables, corner, levels, passives) for corner in spec.corners]
            except ValueError:
                continue
            if all(figure.meets and figure.loop_phase_margin_deg >= sizing["min_phase_margin_deg"] for figure in figures):
                slack = min(math.log(figure.target_pct / figure.extracted_settling_error_pct) for figure in figures)
                found.append((slack, design, figures, (noise, pole)))
        if found:
            return max(found, key=lambda item: item[0])[1:]
    return None


def as_dict(item):
    return asdict(item)
