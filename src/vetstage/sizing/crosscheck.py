"""Predictions of vetstage size against ngspice at one point: A0, the unity-gain frequency and the MDAC's
gain error against .ac, the noise of resamp and of both phases of the MDAC against .noise."""

import json
import math
import re
import shutil
from pathlib import Path

from vetstage import ngspice
from vetstage.benches import weights
from vetstage.sizing import rules

FACTOR = 1.4
LOAD_TOLERANCE = 0.05
# the capacitors of each netlisted bench that must be the sized ones: parameter, key of the result
BENCH_CAPACITORS = {
    "amp_ac": {"cfb": "feedback_f"},
    "reset": {"cfb": "feedback_f"},
    "amp_noise": {"cf": "feedback_f", "ceq": "ceq_f", "cp": "parasitic_f"},
    "noise_mdac": {"cf": "feedback_f", "ceq": "ceq_f", "cp": "parasitic_f"},
}
# the decks of mdac for its closed-loop gain and the noise of both phases
GAIN_BENCH = "gain"
NOISE_BENCH = "noise_mdac"
BENCHES = Path("build/benches")
CORNER = "tt"
CELSIUS = 27.0
VDD = 1.8
UNITS = {"": 1.0, "p": 1e-12, "f": 1e-15}
# the unity-gain frequency is held at these locked corners, within the sizing's ugf_tolerance
UGF_CORNERS = ("tt", "ss")
# held within FACTOR, and the gain error in sign too
FACTOR_FIGURES = ("a0", "output_noise_v", "track_noise_v", "amplify_noise_v")
SIGNED_FIGURES = ("gain_error_pct",)


class CrossCheckError(Exception):
    pass


def agree(name, predicted, simulated, factor=FACTOR):
    """Ratio of prediction to simulation, which must lie within factor either way."""
    for value in (predicted, simulated):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CrossCheckError(f"{name}: unusable value {value!r}")
    ratio = predicted / simulated
    if not 1 / factor <= ratio <= factor:
        raise CrossCheckError(f"{name}: predicted {predicted:.4g} against simulated {simulated:.4g}, "
                              f"a ratio of {ratio:.2f}, outside 1/{factor} to {factor}")
    return ratio


def agree_signed(name, predicted, simulated, factor=FACTOR):
    """Ratio of two errors of the same sign, which must lie within factor either way."""
    for value in (predicted, simulated):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise CrossCheckError(f"{name}: unusable value {value!r}")
    if (predicted > 0) != (simulated > 0):
        raise CrossCheckError(f"{name}: predicted {predicted:.4g} against simulated {simulated:.4g}, of opposite sign")
    return agree(name, abs(predicted), abs(simulated), factor)


def within(name, predicted, simulated, tolerance):
    """Ratio of prediction to simulation, which must lie within a fraction tolerance of 1."""
    for value in (predicted, simulated):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CrossCheckError(f"{name}: unusable value {value!r}")
    ratio = predicted / simulated
    if abs(ratio - 1) > tolerance:
        raise CrossCheckError(f"{name}: predicted {predicted:.4g} against simulated {simulated:.4g}, "
                              f"a ratio of {ratio:.3f}, more than {tolerance:.0%} from 1")
    return ratio


def check_netlist(path):
    """A netlist holding mdac, alone or inside the whole stage."""
    try:
        weights.check_netlist(path)
    except weights.WeightsError as error:
        raise CrossCheckError(str(error)) from None


def bench_capacitance(bench_path, name):
    """A capacitor parameter of a netlisted bench, in farads, from its .param line."""
    path = Path(bench_path)
    if not path.is_file():
        raise CrossCheckError(f"{path} not found; run make netlists")
    found = re.findall(rf"(?im)^\.param\b.*?\s{name}=([0-9.]+(?:e[+-]?\d+)?)([pf]?)(?=\s|$)", path.read_text())
    if len(found) != 1:
        raise CrossCheckError(f"{path}: {len(found)} values of {name}, and exactly one must be given in F, pF or fF")
    value, unit = found[0]
    return float(value) * UNITS[unit.lower()]


def bench_loads(result, benches=BENCHES, load_f=None):
    """The capacitors of the netlisted benches against the sized ones and the specified load.

    A deck emitted before the last sizing differs, and so would run the wrong stage.
    """
    for bench, names in BENCH_CAPACITORS.items():
        wanted = {name: result["capacitors"][key] for name, key in names.items()}
        if load_f is not None:
            wanted["cload"] = load_f
        for name, sized in wanted.items():
            drawn = bench_capacitance(Path(benches) / f"{bench}.spice", name)
            if abs(drawn / sized - 1) > LOAD_TOLERANCE:
                raise CrossCheckError(f"{bench}: {name} is {drawn * 1e15:.1f} fF, but the sizing and the specification "
                                      f"give {sized * 1e15:.1f} fF; emit and netlist the benches again")


def _deck(bench, netlist, benches):
    return ngspice.bench_deck(Path(benches) / f"{bench}.spice", netlist, CORNER, CELSIUS, VDD)


def predictions(result, spec):
    amplifier, caps = result["amplifier"], result["capacitors"]
    sizing = spec["sizing"]
    load_ratio = sizing["first_load_gm_id"] / sizing["pair_gm_id"]
    second_ratio = sizing["second_load_gm_id"] / sizing["second_gm_id"]
    kelvin = CELSIUS + rules.KELVIN
    noise = rules.output_noise(sizing["noise_gamma"], load_ratio, second_ratio, amplifier["cc_f"],
                               amplifier["load_f"], amplifier["beta"], kelvin)
    predicted = {"a0": amplifier["a0"], "output_noise_v": noise, "gain_error_pct": amplifier["gain_error_pct"],
                 "track_noise_v": rules.track_noise(caps["ceq_f"], caps["feedback_f"], caps["parasitic_f"], kelvin),
                 "amplify_noise_v": noise / (caps["ceq_f"] / caps["feedback_f"])}
    for name in UGF_CORNERS:
        if name not in amplifier.get("corners", {}):
            raise CrossCheckError(f"the sizing result has no figures at corner {name}")
        predicted[f"ugf_{name}_hz"] = amplifier["corners"][name]["bench_ugf_hz"]
    return predicted


def run(result, spec, netlist, mdac_netlist, run_dir, benches=BENCHES):
    check_netlist(mdac_netlist)
    bench_loads(result, benches, spec["stage"]["load_f"])
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    gain = ngspice.run(_deck("amp_ac", netlist, benches), run_dir / "amp_ac", figures=["dc_gain_db"])
    noise = ngspice.run(_deck("amp_noise", netlist, benches), run_dir / "amp_noise", figures=["output_noise_uvrms"])
    simulated = {"a0": 10 ** (gain["dc_gain_db"] / 20), "output_noise_v": noise["output_noise_uvrms"] * 1e-6}

    # mdac: closed-loop gain, and the noise of each phase
    closed = ngspice.run(_deck(GAIN_BENCH, mdac_netlist, benches), run_dir / GAIN_BENCH, figures=["gain_error_pct"])
    phases = ngspice.run(_deck(NOISE_BENCH, mdac_netlist, benches), run_dir / NOISE_BENCH,
                         figures=["track_noise_uvrms", "amplify_noise_uvrms"])
    simulated["gain_error_pct"] = closed["gain_error_pct"]
    simulated["track_noise_v"] = phases["track_noise_uvrms"] * 1e-6
    simulated["amplify_noise_v"] = phases["amplify_noise_uvrms"] * 1e-6
    for name in UGF_CORNERS:
        corner = spec.corner(name)
        models = ngspice.corner_models(corner["process"], corner.get("res"), corner.get("cap"), spec.kit)
        deck = ngspice.bench_deck(Path(benches) / "amp_ac.spice", netlist, name, corner["temp"], corner["vdd"], models=models)
        simulated[f"ugf_{name}_hz"] = ngspice.run(deck, run_dir / f"amp_ac_{name}", figures=["ugf_mhz"])["ugf_mhz"] * 1e6
    return simulated


def compare(predicted, simulated, tolerance):
    failures, ratios = [], {}
    for name in (*FACTOR_FIGURES, *SIGNED_FIGURES, *(f"ugf_{corner}_hz" for corner in UGF_CORNERS)):
        try:
            if name not in predicted or name not in simulated:
                raise CrossCheckError(f"{name}: missing from the prediction or the simulation")
            if name.startswith("ugf_"):
                ratios[name] = within(name, predicted[name], simulated[name], tolerance)
            elif name in SIGNED_FIGURES:
                ratios[name] = agree_signed(name, predicted[name], simulated[name])
            else:
                ratios[name] = agree(name, predicted[name], simulated[name])
        except CrossCheckError as error:
            failures.append(str(error))
    return ratios, failures


def write(path, predicted, simulated, ratios, failures, tolerance):
    Path(path).write_text(json.dumps({"written_by": "vetstage crosscheck", "corner": CORNER, "temperature_c": CELSIUS, "factor": FACTOR,
                                      "ugf_corners": list(UGF_CORNERS), "ugf_tolerance": tolerance,
                                      "predicted": predicted, "simulated": simulated,
                                      "ratios": ratios, "failures": failures}, indent=1) + "\n")
