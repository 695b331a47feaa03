"""DAC step sizes of the extracted capacitor array, with the wiring that Magic puts on each unit."""

import json
import math
import os
import re
import shutil
import statistics
from dataclasses import dataclass
from pathlib import Path

from vetstage import netlists, ngspice

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
NUMBER = re.compile(rf"^({ngspice.NUMBER})([afp]?)$", re.IGNORECASE)
SUMMING_MARGIN = 1.1
SUBSTRATE = "untied_substrate"
SIMULATION_TOLERANCE_PCT = 0.5
FREQUENCY_HZ = 1e3


class StepsError(ValueError):
    pass


@dataclass
class Extracted:
    ports: list
    units: list  # (device, top, bottom, length, width), dummies left out
    wiring: dict  # frozenset of the two nets -> farads


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"{path}: no such netlist")

    # logical lines, with Magic's + continuations joined
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    if not lines:
        raise StepsError(f"{path}: empty netlist")

    words = lines[0][1].split()
    if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != "capdac":
        raise StepsError(f"{path}: line {lines[0][0]}: expected .subckt capdac, found {lines[0][1].strip()!r}")
    extracted = Extracted([word.upper() for word in words[2:]], [], {})
    missing = [name for name, _ in netlists.CAPDAC_PORTS if name not in extracted.ports]
    if missing:
        raise StepsError(f"{path}: subcircuit capdac lacks the port(s) {' '.join(missing)}")

    ended = False
    for number, line in lines[1:]:
        words = line.split()
        first = words[0].lower()
        if ended:
            if first != ".end":
                raise StepsError(f"{path}: line {number}: {line.strip()!r} after .ends")
        elif first == ".ends":
            ended = True
        elif first.startswith("x"):
            extracted.units += _device(path, number, words)
        elif first.startswith("c") and len(words) == 4:
            pair = frozenset(word.upper() for word in words[1:3])
            extracted.wiring[pair] = extracted.wiring.get(pair, 0.0) + _farads(path, number, words[3])
        elif first.startswith("r") and len(words) == 4 and SUBSTRATE in (words[1], words[2]) and "0" in (words[1], words[2]):
            # the extraction ties the substrate under the array to ground, which is where its wiring ends
            continue
        else:
            raise StepsError(f"{path}: line {number}: unknown line {line.strip()!r}")
    if not ended:
        raise StepsError(f"{path}: no .ends, so the netlist is cut short")
    return extracted


def _device(path, number, words):
    parameters = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
    if len(words) != 6 or words[3].lower() != MIM or set(parameters) != {"l", "w"}:
        raise StepsError(f"{path}: line {number}: not a {MIM} with l and w: {' '.join(words)!r}")
    try:
        length, width = float(parameters["l"]), float(parameters["w"])
    except ValueError:
        raise StepsError(f"{path}: line {number}: unreadable size in {' '.join(words)!r}") from None
    top, bottom = words[1].upper(), words[2].upper()
    if top == bottom == "VSS":
        return []
    side = top.removeprefix("SUM")
    if top not in ("SUMP", "SUMN") or not re.fullmatch(rf"B{side}\d+|F{side}", bottom):
        raise StepsError(f"{path}: line {number}: {words[0]} from {top} to {bottom} is neither a unit nor a dummy")
    return [(words[0], top, bottom, length, width)]


def _farads(path, number, text):
    match = NUMBER.match(text)
    if match is None or float(match[1]) < 0:
        raise StepsError(f"{path}: line {number}: unreadable capacitance {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2].lower(), 1.0)


def kit_mim(kit):
    """The kit's tt MIM as capacitance per area (F/um2) and the growth of each side (um)."""
    source = ngspice.model_library(kit).parent / "continuous" / "parameters_cap_nom.spice"
    text = source.read_text() if source.is_file() else ""
    values = {}
    for name in ("ca", "dw"):
        # the nominal section's form is {value+corner_factor*shift}, and tt has corner_factor=1
        match = re.search(rf"^\.param\s+sw_cap_mim_{name}\s*=\s*\{{({ngspice.NUMBER})\+corner_factor\*({ngspice.NUMBER})\}}",
                          text, re.MULTILINE)
        if match is None:
            raise StepsError(f"{source}: no nominal sw_cap_mim_{name}")
        values[name] = float(match[1]) + float(match[2])
    return {"f_per_um2": values["ca"], "edge_um": values["dw"] * 1e6, "source": str(source)}


def capacitance(mim, length, width):
    return mim["f_per_um2"] * (length + mim["edge_um"]) * (width + mim["edge_um"])


def report(extracted, capacitors, allowance_f, mim):
    side, sigma = capacitors["unit_side_um"], capacitors["unit_sigma_pct"]

    # units by bottom net
    plates, counts = {}, {}
    for device, top, bottom, length, width in extracted.units:
        if not (math.isclose(length, side, abs_tol=1e-6) and math.isclose(width, side, abs_tol=1e-6)):
            raise StepsError(f"{device} is drawn {length:g} x {width:g} um, the sizing's unit is {side:g} um")
        plates[bottom] = plates.get(bottom, 0.0) + capacitance(mim, length, width)
        counts[bottom] = counts.get(bottom, 0) + 1
    steps, groups, extra = {}, {}, {}
    for letter in "PN":
        node = f"SUM{letter}"
        own = [f"B{letter}{index}" for index in range(netlists.UNITS)] + [f"F{letter}"]
        for net in own:
            expected = netlists.FEEDBACK_UNITS if net.startswith("F") else 1
            if counts.get(net, 0) != expected:
                raise StepsError(f"{net} has {counts.get(net, 0)} unit(s) on {node}, {expected} expected")
            steps[net] = plates[net] + extracted.wiring.get(frozenset((node, net)), 0.0)

        # groups
        dac = {net: steps[net] for net in own[:-1]}
        mean = statistics.fmean(dac.values())
        groups[f"{letter} DAC"] = {
            "units": netlists.UNITS, "mean_f": mean, "sigma_pct": statistics.stdev(dac.values()) / mean * 100,
            "spread_pct": (max(dac.values()) - min(dac.values())) / mean * 100,
            "highest": max(dac, key=dac.get), "lowest": min(dac, key=dac.get)}
        groups[f"{letter} feedback"] = {"units": netlists.FEEDBACK_UNITS, "total_f": steps[f"F{letter}"],
                                      "mean_f": steps[f"F{letter}"] / netlists.FEEDBACK_UNITS}

        # everything else at the summing node
        kept = {frozenset((node, net)) for net in own}
        extra[node] = sum(value for pair, value in extracted.wiring.items() if node in pair and pair not in kept)

    worst_dac = max(("P DAC", "N DAC"), key=lambda group: groups[group]["sigma_pct"])
    worst_side = max(extra, key=extra.get)
    failures = [f"{group} sigma {groups[group]['sigma_pct']:.4f} % exceeds the unit's random sigma {sigma:.4f} %"
                for group in sorted(("P DAC", "N DAC"), key=lambda group: -groups[group]["sigma_pct"])
                if groups[group]["sigma_pct"] > sigma]
    failures += [f"{node} carries {extra[node] * 1e15:.2f} fF beyond its own units, over {SUMMING_MARGIN:g} times "
                 f"the {allowance_f * 1e15:g} fF wiring allowance" for node in sorted(extra, key=lambda node: -extra[node])
                 if extra[node] > SUMMING_MARGIN * allowance_f]
    return {
        "kit": {**mim, "unit_f": capacitance(mim, side, side)}, "unit_side_um": side, "sizing_unit_f": capacitors["unit_f"],
        "random_sigma_pct": sigma, "steps_f": steps, "groups": groups, "worst_dac": worst_dac,
        "summing_extra_f": extra, "allowance_f": allowance_f, "limit_f": SUMMING_MARGIN * allowance_f, "worst_side": worst_side,
        "imbalance_pct": {kind: _imbalance(groups[f"P {kind}"]["mean_f"], groups[f"N {kind}"]["mean_f"])
                          for kind in ("DAC", "feedback")},
        "failures": failures,
    }


def _imbalance(positive, negative):
    return (positive - negative) / ((positive + negative) / 2) * 100


def simulate(netlist, extracted, side, kit, run_dir):
    """Capacitance from SUMP's source with 1 V AC on BP0, and of one bare unit, in one ngspice session."""
    lines = [f"* capdac steps: SUMP to BP0 and one bare {MIM} at {FREQUENCY_HZ:g} Hz", ngspice.model_line("tt", kit),
             f".include {Path(netlist).resolve()}", f"Xdac {' '.join(extracted.ports)} capdac"]
    lines += [f"V{port} {port} 0 dc 0" + (" ac 1" if port == "BP0" else "") for port in extracted.ports]
    lines += [f"Xbare bare 0 {MIM} l={side:g} w={side:g}", "Vbare bare 0 dc 0 ac 1", ".control", "set numdgt=12",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", f"let unit = mag(i(vsump)) / (2 * pi * {FREQUENCY_HZ:g})",
              f"let bare = mag(i(vbare)) / (2 * pi * {FREQUENCY_HZ:g})", "print unit", "print bare", ".endc", ".end"]
    shutil.rmtree(run_dir, ignore_errors=True)
    printed = ngspice.run("\n".join(lines) + "\n", run_dir, figures=("unit", "bare"))
    return {"BP0": printed["unit"], "bare": printed["bare"]}


def compare(result, simulated):
    """Adds the simulated figures to the report, and a failure for each that strays past the tolerance."""
    expected = {"BP0": result["steps_f"]["BP0"], "bare": result["kit"]["unit_f"]}
    result["simulation"] = {}
    for name, value in expected.items():
        error = (simulated[name] - value) / value * 100
        result["simulation"][name] = {"simulated_f": simulated[name], "report_f": value, "error_pct": error}
        if abs(error) > SIMULATION_TOLERANCE_PCT:
            result["failures"].append(f"ngspice gives {simulated[name] * 1e15:.3f} fF for {name}, the report "
                                      f"{value * 1e15:.3f} fF ({error:+.2f} %, beyond {SIMULATION_TOLERANCE_PCT:g} %)")
    return result


def run(netlist, sizes, stage, out):
    """The whole report, written to out/capdac_steps.json once every part of it has been worked out."""
    extracted = read(netlist)
    capacitors = netlists.load_result(sizes).get("capacitors", {})
    missing = [key for key in ("unit_f", "unit_side_um", "unit_sigma_pct") if key not in capacitors]
    if missing:
        raise StepsError(f"{sizes}: capacitors lack {', '.join(missing)}")
    mim = kit_mim(stage.kit)
    result = report(extracted, capacitors, stage["sizing"]["summing_wiring_f"], mim)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    simulated = simulate(netlist, extracted, capacitors["unit_side_um"], stage.kit, out / "capdac_ac")
    result = compare({"netlist": str(netlist), **result}, simulated)
    path = out / "capdac_steps.json"
    (out / "capdac_steps.json.part").write_text(json.dumps(result, indent=2) + "\n")
    os.replace(out / "capdac_steps.json.part", path)
    return result


def table(result):
    lines = [f"capdac-steps: unit {result['kit']['unit_f'] * 1e15:.3f} fF by the kit at {result['unit_side_um']:g} um, "
             f"{result['sizing_unit_f'] * 1e15:.3f} fF in the sizing",
             f"{'group':<12}{'units':>6}{'mean fF':>10}{'sigma %':>9}{'spread %':>10}  highest/lowest"]
    for name, group in result["groups"].items():
        if "spread_pct" in group:
            lines.append(f"{name:<12}{group['units']:>6}{group['mean_f'] * 1e15:>10.3f}{group['sigma_pct']:>9.4f}"
                         f"{group['spread_pct']:>10.4f}  {group['highest']}/{group['lowest']}")
        else:
            lines.append(f"{name:<12}{group['units']:>6}{group['mean_f'] * 1e15:>10.3f}{'-':>9}{'-':>10}  "
                         f"total {group['total_f'] * 1e15:.3f} fF")
    lines.append(f"random unit sigma {result['random_sigma_pct']:.4f} %")
    for node, value in result["summing_extra_f"].items():
        lines.append(f"{node} extra {value * 1e15:.2f} fF against {result['allowance_f'] * 1e15:g} fF (limit {result['limit_f'] * 1e15:g} fF)")
    lines.append("P against N: DAC {DAC:+.4f} %, feedback {feedback:+.4f} %".format(**result["imbalance_pct"]))
    for name, figure in result.get("simulation", {}).items():
        lines.append(f"ngspice {name}: {figure['simulated_f'] * 1e15:.3f} fF against {figure['report_f'] * 1e15:.3f} fF "
                     f"({figure['error_pct']:+.3f} %)")
    return "\n".join(lines)
