"""The sizing report, every predicted figure of vetstage size."""

import math


def _rows(rows):
    return "\n".join(f"| {name} | {value} |" for name, value in rows)


# the source that carries each branch of the stage current, and the power bench's figures for it
SOURCES = {
    "first stage tail": "VDD", "second stage": "VDD", "vbref and vref1 references": "VDD",
    "first-stage common-mode pairs": "VDD", "clocked gates at the highest supply": "VDD",
    "IBIAS": "IBIAS", "reference charge": "VREFP and VREFN",
    "comparators": "comparators and ladder", "ladder": "comparators and ladder",
}
BENCH_FIGURES = {
    "VDD": "vdd_ua", "IBIAS": "ibias_ua", "VREFP and VREFN": "vrefp_ua, vrefn_ua", "VCM and VCMI": "vcm_ua, vcmi_ua",
    "comparators and ladder": "budget_ua",
}


def by_source(branches):
    """Predicted current of each source, with the branches it carries, in the order of BENCH_FIGURES."""
    unknown = sorted(set(branches) - set(SOURCES))
    if unknown:
        raise KeyError(f"no source for the branches {', '.join(unknown)}")
    rows = {source: ([], 0.0) for source in BENCH_FIGURES}
    for name, value in branches.items():
        names, total = rows[SOURCES[name]]
        rows[SOURCES[name]] = (names + [name], total + value)
    return [(source, names, total) for source, (names, total) in rows.items()]


def text(result):
    caps, amp, noise, levels = result["capacitors"], result["amplifier"], result["noise"], result["levels"]
    spec_step = "1 V"
    comparator, currents, switches = result["comparator"], result["currents"], result["switches"]
    ladder = result["ladder"]
    spec_band = f"{switches['input']['band_hz'] / 1e3:g} kHz"
    summing, short = switches["summing node to VCMI"], switches["amplifier output short"]
    lines = [
        "# Sizing report",
        "",
        "Written by `vetstage size` from spec/stage.toml, signoff/stage.limits.toml and the gm/ID tables of `vetstage gmid`.",
        "",
        "## Capacitors",
        "",
        "| Figure | Value |",
        "|---|---|",
        _rows([
            ("unit capacitor Cu", f"{caps['unit_f'] * 1e15:.1f} fF ({caps['unit_side_um']:.2f} um square)"),
            ("unit mismatch sigma", f"{caps['unit_sigma_pct']:.3f} %"),
            ("Ceq per side", f"{caps['ceq_f'] * 1e12:.3f} pF"),
            ("CF per side", f"{caps['feedback_f'] * 1e15:.1f} fF"),
            ("summing-node parasitic Cp", f"{caps['parasitic_f'] * 1e15:.1f} fF"),
        ]),
        "",
        "## Amplifier",
        "",
        f"The amplifier is sized at every locked corner with that corner's tables at the drawn widths and currents. "
        f"VCMI is {levels['amplifier_common_mode_v']:.2f} V. The settling figures hold the largest half step of "
        f"{spec_step} slewed and then settled by the linear loop; the extracted column scales gm1 by the layout allowance "
        f"of {amp['layout_allowance']:.2f}.",
        "",
        "| Figure | Value |",
        "|---|---|",
        _rows([
            ("feedback factor beta", f"{amp['beta']:.3f}"),
            ("closed-loop gain gA at tt", f"{amp['gain']:.4f}"),
            ("predicted gain error at tt", f"{amp['gain_error_pct']:.3f} %"),
            ("input gate-drain capacitance times the first stage's gain, at tt", f"{amp['miller_f'] * 1e15:.0f} fF"),
            ("units of 5 uA per side, first and second stage", f"{amp['first_units']}, {amp['second_units']}"),
            ("gm1, gm2 at the design corner", f"{amp['gm1_s'] * 1e6:.0f} uS, {amp['gm2_s'] * 1e6:.0f} uS"),
            ("load per side", f"{amp['load_f'] * 1e15:.0f} fF"),
            ("Cc", f"{amp['cc_f'] * 1e15:.0f} fF ({amp['cc_side_um']:.2f} um square); noise bound {amp['cc_noise_f'] * 1e15:.0f} fF, pole bound {amp['cc_pole_f'] * 1e15:.0f} fF"),
            ("nulling resistor", f"{amp['nulling_ohm'] / 1e3:.2f} kOhm ({amp['nulling_length_um']:.2f} um)"),
        ]),
        "",
        "| Corner | Tail current | gm1 | DC gain | UGF (amp_ac load) | Phase margin | Loop crossover | Slewing | Settling error | Extracted |",
        "|---|---|---|---|---|---|---|---|---|---|",
        "\n".join(f"| {name} | {row['first_current_a'] * 2e6:.1f} uA | {row['gm1_s'] * 1e6:.0f} uS | {20 * math.log10(row['a0']):.1f} dB | "
                  f"{row['bench_ugf_hz'] / 1e6:.1f} MHz | {row['bench_phase_margin_deg']:.1f} deg | {row['loop_crossover_hz'] / 1e6:.2f} MHz | "
                  f"{row['slew_s'] * 1e9:.1f} ns | {row['settling_error_pct']:.4f} % | {row['extracted_settling_error_pct']:.4f} % |"
                  for name, row in amp["corners"].items()),
        "",
        "| Level at VCMI | " + " | ".join(levels["tail_headroom_v"]) + " |",
        "|---|" + "---|" * len(levels["tail_headroom_v"]),
        "| tail drain, input common mode high | " + " | ".join(f"{value:.3f} V" for value in levels["tail_headroom_v"].values()) + " |",
        "| pair drain to source, input common mode low | " + " | ".join(f"{value:.3f} V" for value in levels["pair_headroom_v"].values()) + " |",
        "",
        "## Noise, differential and input-referred at the hottest corner",
        "",
        "| Part | Predicted | Share |",
        "|---|---|---|",
        f"| track phase | {noise['track_v'] * 1e6:.1f} uVrms | {noise['track_share_v'] * 1e6:.1f} uVrms |",
        f"| amplify phase | {noise['amplify_v'] * 1e6:.1f} uVrms | {noise['amplify_share_v'] * 1e6:.1f} uVrms |",
        f"| total | {noise['total_v'] * 1e6:.1f} uVrms | |",
        "",
        "The split of the noise target between the phases is searched for the least stage current:",
        "",
        "| Track share of the noise power | Stage current |",
        "|---|---|",
        _rows([tuple(entry.split(": ", 1)) for entry in noise["splits"]]),
        "",
        "## Switches at the slow and cold crossing",
        "",
        f"The input transmission gate needs {switches['input']['nfet_width_um']:.2f} um of nfet and "
        f"{switches['input']['pfet_width_um']:.2f} um of pfet, bound by {switches['input']['bound_by']}. "
        f"By the conductance model, it then tracks a full-scale {spec_band} sine with a sampled SINAD of "
        f"{switches['input']['sinad_db']:.1f} dB and departs from the input by at most "
        f"{switches['input']['departure_v'] * 1e3:.2f} mV, against {switches['input']['disagreement_limit_v'] * 1e3:.0f} mV "
        "of redundancy left after the comparator offset. The track bench that would measure the built gate is not built.",
        "",
        "| Condition | Width needed |",
        "|---|---|",
        _rows([(name, f"{width:.2f} um") for name, width in switches["input"]["widths_um"].items()]),
        "",
        f"The amplifier's output short is a transmission gate of {short['width_um']:.2f} um of nfet and "
        f"{short['pfet_width_um']:.2f} um of pfet ({short['fingers']} fingers), the narrowest that holds the phase-1 gain "
        f"from the summing nodes to the outputs to 1 at VCM, with the first-stage short at {short['first_level_v']:.2f} V. "
        f"It gives a gain of {short['gain']:.2f}.",
        "",
        f"CF ties each summing node to the opposite output, so no switch sits inside the amplify loop, and in phase 1 "
        f"the summing-node gate sees CF times one plus that gain. The gate needs {summing['width_um']:.2f} um of nfet and "
        f"{summing['pfet_width_um']:.2f} um of pfet, bound by {summing['bound_by']}. After a full-scale step it brings a "
        f"kick of {summing['kick_v'] * 1e3:.0f} mV back to {summing['recovered_v'] * 1e3:.2f} mV in half the early phase, "
        f"against {summing['error_limit_v'] * 1e3:.1f} mV.",
        "",
        "| Condition | Width needed |",
        "|---|---|",
        _rows([(name, f"{width:.2f} um") for name, width in summing["widths_um"].items()]),
        "",
        "Every other switch gets a time constant of a ninth of its phase at the same crossing.",
        "",
        "| Switch | Device | Level | Load | Width |",
        "|---|---|---|---|---|",
        "\n".join(f"| {name} | {row['kind']} | {row['level_v']:.2f} V | {row['load_f'] * 1e15:.0f} fF | "
                  f"{row['width_um']:.2f} um{'' if row['practical'] else ', too wide: a boosted gate is needed'} |"
                  for name, row in switches.items() if name not in ("input", "summing node to VCMI", "amplifier output short")),
        "",
        "## Comparators",
        "",
        f"Offset sigma target {comparator['offset_sigma_v'] * 1e3:.2f} mV, from a redundancy of {comparator['redundancy_v'] * 1e3:.1f} mV, "
        f"and an aim of {comparator['offset_aim_v'] * 1e3:.2f} mV. The threshold mismatch coefficients are "
        f"{comparator['coefficients_mv_um']['nfet']:.3g} mV um (nfet) and {comparator['coefficients_mv_um']['pfet']:.3g} mV um (pfet). "
        f"Input pair {comparator['pair'][0]:g}/{comparator['pair'][1]:g} um, threshold capacitors "
        f"{comparator['threshold_units']} of {comparator['threshold_side_um']:g} um a side ({comparator['threshold_f'] * 1e15:.1f} fF). "
        f"Input gates {comparator['input_gate']['nfet_width_um']:g}/{comparator['input_gate']['pfet_width_um']:g} um "
        f"(nfet/pfet, the pfet a {comparator['input_gate']['pfet_model']} of {comparator['input_gate']['pfet_length_um']:g} um), "
        f"with the C/W of the MDAC's input gate ({comparator['input_gate']['mdac_width_um']:g} um for "
        f"{comparator['input_gate']['mdac_capacitance_f'] * 1e15:.0f} fF); tap gates {comparator['tap_switch_um']:g}/"
        f"{2 * comparator['tap_switch_um']:g} um.",
        "",
        "| Corner | Gate (fF) | Attenuation | Tail (uA) | Pair gm/ID (1/V) | Latch VT (V) | Gain to the latch "
        "| Pair (mV) | Latch nfet (mV) | Latch pfet (mV) | Offset sigma (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        *(f"| {name} | {corner['gate_f'] * 1e15:.1f} | {corner['attenuation']:.3f} | {corner['tail_a'] * 1e6:.1f} | "
          f"{corner['pair_gm_id']:.1f} | {corner['latch_threshold_v']:.3f} | {corner['latch_gain']:.2f} | "
          f"{corner['pair_v'] * 1e3:.2f} | {corner['latch_nfet_v'] * 1e3:.2f} | {corner['latch_pfet_v'] * 1e3:.2f} | "
          f"{corner['offset_v'] * 1e3:.2f} |" for name, corner in comparator["corners"].items()),
        "",
        "## Threshold ladder",
        "",
        f"The ladder has {ladder['segments']} segments of sky130_fd_pr__res_high_po_0p35, each "
        f"{ladder['segment_length_um']:g} um long, the shortest that keeps its current at or below "
        f"{ladder['aim_a'] * 1e6:g} uA at every corner. Each segment's resistance comes from a straight-line fit "
        "to the swept resistor tables. The largest tap resistance is the one seen from the middle tap, a quarter "
        "of the ladder's total.",
        "",
        "| Corner | Segment | Current | Largest tap resistance |",
        "|---|---|---|---|",
        "\n".join(f"| {name} | {row['segment_ohm']:.0f} Ohm | {row['current_a'] * 1e6:.2f} uA | "
                  f"{row['largest_tap_ohm'] / 1e3:.1f} kOhm |" for name, row in ladder["corners"].items()),
        "",
        "## Stage current",
        "",
        "The amplifier's branches are taken at the corner where they are largest, with the tail mirror's loss and "
        "the first-stage loop's shift of the second stage. The clocked gates are charged with their on-state "
        "capacitance through the whole of the highest supply, which is an upper bound.",
        "",
        "| Branch | Current |",
        "|---|---|",
        _rows([(name, f"{value * 1e6:.1f} uA") for name, value in currents["branches"].items()]),
        f"| total | {currents['total_a'] * 1e6:.1f} uA |",
        "",
        "The same current by the source that carries it, as the `power` bench measures it over eight conversions "
        "of a full-scale input. The comparators and the ladder are not in the stage schematic, so the bench adds "
        "the row's allowance and twice the ladder's aim, which the `subadc` bench holds the measured row and ladder "
        "to. The ladder enters here twice with its sized current at the corner where it is highest, because it "
        "leaves VREFP and enters VREFN. VCM and VCMI carry only switched-capacitor charge, which we take as zero. "
        "The bench measures the reference charge, so its budget is a prediction only.",
        "",
        "| Source | Branches | Predicted | Bench figure |",
        "|---|---|---|---|",
        "\n".join(f"| {source} | {', '.join(names) or 'switched-capacitor charge only'} | {total * 1e6:.1f} uA | "
                  f"{BENCH_FIGURES[source]} |" for source, names, total in by_source(currents["branches"])),
        "",
    ]
    return "\n".join(lines)
