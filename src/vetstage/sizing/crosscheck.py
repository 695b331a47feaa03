"""Predictions of vetstage size against ngspice at one point: A0 against .ac, output noise against .noise."""

import json
import math
import re
import shutil
from pathlib import Path

from vetstage import ngspice
from vetstage.sizing import rules

FACTOR = 1.4
LOAD_TOLERANCE = 0.05
LOADED_BENCHES = ("amp_ac", "reset")
BENCHES = Path("benches")
CORNER = "tt"
CELSIUS = 27.0
VDD = 1.8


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


def bench_feedback(bench_path):
    """The CF that a sign-off bench loads each output with, from its cfb parameter."""
    match = re.search(r"\bcfb=([0-9.]+)p\b", Path(bench_path).read_text())
    if match is None:
        raise CrossCheckError(f"{bench_path}: no cfb parameter in picofarads")
    return float(match.group(1)) * 1e-12


def bench_loads(result, benches=BENCHES):
    """The benches' CF against the sized one, which the decks cannot read by themselves."""
    sized = result["capacitors"]["feedback_f"]
    for bench in LOADED_BENCHES:
        drawn = bench_feedback(Path(benches) / f"{bench}.sp")
        if abs(drawn / sized - 1) > LOAD_TOLERANCE:
            raise CrossCheckError(f"{bench}: cfb is {drawn * 1e15:.0f} fF, but the sizing gives CF = {sized * 1e15:.0f} fF")


def _deck(bench, netlist, parameters):
    return ngspice.bench_deck(BENCHES / f"{bench}.sp", netlist, CORNER, CELSIUS, VDD, parameters)


def predictions(result, spec):
    amplifier, caps = result["amplifier"], result["capacitors"]
    sizing = spec["sizing"]
    load_ratio = sizing["first_load_gm_id"] / sizing["pair_gm_id"]
    second_ratio = sizing["second_load_gm_id"] / sizing["second_gm_id"]
    noise = rules.output_noise(sizing["noise_gamma"], load_ratio, second_ratio, amplifier["cc_f"],
                               amplifier["load_f"], amplifier["beta"], CELSIUS + rules.KELVIN)
    return {"a0": amplifier["a0"], "output_noise_v": noise}


def run(result, spec, netlist, run_dir):
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    caps = result["capacitors"]
    gain = ngspice.run(_deck("amp_ac", netlist, {}), run_dir / "amp_ac", figures=["dc_gain_db"])
    noise = ngspice.run(_deck("amp_noise", netlist, {"ceq": caps["ceq_f"], "cf": caps["feedback_f"],
                                                    "cp": caps["parasitic_f"], "cload": spec["stage"]["load_f"]}),
                        run_dir / "amp_noise", figures=["output_noise_uvrms"])
    return {"a0": 10 ** (gain["dc_gain_db"] / 20), "output_noise_v": noise["output_noise_uvrms"] * 1e-6}


def compare(predicted, simulated):
    failures, ratios = [], {}
    for name in ("a0", "output_noise_v"):
        try:
            ratios[name] = agree(name, predicted[name], simulated[name])
        except CrossCheckError as error:
            failures.append(str(error))
    return ratios, failures


def write(path, predicted, simulated, ratios, failures):
    Path(path).write_text(json.dumps({"written_by": "vetstage crosscheck", "corner": CORNER, "temperature_c": CELSIUS, "factor": FACTOR,
                                      "predicted": predicted, "simulated": simulated,
                                      "ratios": ratios, "failures": failures}, indent=1) + "\n")
