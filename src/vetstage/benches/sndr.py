"""The sndr command bench: weights of one Monte Carlo sample of mdac or stage, then the calibrated behavioural converter."""

import json
import os
import time
from pathlib import Path

from vetstage import ngspice, spec
from vetstage.benches import weights as stage_weights
from vetstage.calibration import converter as model
from vetstage.calibration import options, run

# what signoff gives a command bench for each corner and sample
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED", "SIGNOFF_VDD")
# printed in place of the figures of a stage that gives no weights; it fails the row's 56 dB
FAILED_DB = 0.0


class SndrError(ValueError):
    """Input that the bench cannot start from."""


def environment(values=None):
    values = os.environ if values is None else values
    missing = [name for name in ENVIRONMENT if not values.get(name)]
    if missing:
        raise SndrError(f"{', '.join(missing)} not set; the sndr bench runs under signoff, once per corner and sample")
    try:
        seed, vdd = int(values["SIGNOFF_SEED"]), float(values["SIGNOFF_VDD"])
    except ValueError:
        raise SndrError(f"SIGNOFF_SEED {values['SIGNOFF_SEED']!r} or SIGNOFF_VDD {values['SIGNOFF_VDD']!r} "
                        f"is not a number") from None
    header = Path(values["SIGNOFF_HEADER"])
    if not header.is_file():
        raise SndrError(f"SIGNOFF_HEADER {header} is not a file")
    cell = stage_weights.check_netlist(values["SIGNOFF_NETLIST"])
    return {"header": header, "netlist": Path(values["SIGNOFF_NETLIST"]), "cell": cell, "folder": Path(values["SIGNOFF_DIR"]),
            "seed": seed, "vdd": vdd, "corner": values.get("SIGNOFF_CORNER", "")}


def behavioural(arch, sizes, measured, seed):
    """The converter of the specification on the measured steps and gain, with the sample's own draws."""
    converter, settings = options.build(arch, options.defaults(arch, sizes), sizes)
    offsets = model.draw_offsets(converter, run.streams(seed)["offsets"])
    stage = model.Stage(steps=measured.steps, offsets=offsets, gain=measured.gain)
    return run.run(converter, stage, settings, seed)


def failed(reason):
    return [f"sndr_calibrated_db = {FAILED_DB:g}", f"sndr_raw_db = {FAILED_DB:g}", f"sndr: no weights: {reason}"]


def figures(measured, sizes, seconds):
    nominal = stage_weights.nominal_gain(sizes)
    deviations = measured.deviations / (2 / len(measured.steps)) * 100
    return [f"stage_gain = {measured.gain:.8f}",
            f"stage_gain_error_pct = {(measured.gain / nominal - 1) * 100:.5f}",
            f"weight_deviation_rms_pct = {float((deviations ** 2).mean() ** 0.5):.5f}",
            f"weight_deviation_max_pct = {float(abs(deviations).max()):.5f}",
            f"weights_seconds = {seconds:.1f}"]


def main(sizes_path, spec_path=spec.SPEC, limits_path=spec.LIMITS, values=None, cache=None, weights_only=False):
    """Lines to print and the exit status. A stage that gives no weights prints failing figures.

    cache is a folder of earlier .ac runs by digest, which a fault run on a copy reads again.
    weights_only stops after the weights. A netlist that gives none then exits non-zero,
    because no failing figure stands in for the weights there.
    """
    arch = spec.load(spec_path, limits_path)
    sizes = json.loads(Path(sizes_path).read_text())
    given = environment(values)
    folder = given["folder"]
    about = {"corner": given["corner"], "seed": given["seed"], "cell": given["cell"]}

    started = time.monotonic()
    try:
        measured, cached = stage_weights.measure_ac(sizes, arch, given["header"], given["netlist"], given["vdd"],
                                                    folder / "weights", cache)
    except ngspice.SimulationError as error:
        if weights_only:
            return [f"weights: no weights: simulation failed: {error.reason}"], 1
        return failed(f"simulation failed: {error.reason}"), 1
    except stage_weights.WeightsError as error:
        if weights_only:
            return [f"weights: no weights: {error}"], 1
        return failed(str(error)), 0
    measuring = time.monotonic() - started

    if weights_only:
        stage_weights.write(folder / "weights.json", measured, **about)
        return figures(measured, sizes, measuring), 0

    started = time.monotonic()
    result = behavioural(arch, sizes, measured, given["seed"])
    converting = time.monotonic() - started
    stage_weights.write(folder / "weights.json", measured, **about)

    lines = [f"sndr_calibrated_db = {result.calibrated_db:.4f}",
             f"sndr_raw_db = {result.raw_db:.4f}",
             *figures(measured, sizes, measuring),
             f"weights_cached = {int(cached)}",
             f"converter_seconds = {converting:.1f}"]
    if result.converged_after is None:
        lines.append("sndr: the calibrated SNDR had not settled by the last checkpoint")
    else:
        lines.append(f"converged_after_mconversions = {result.converged_after / 1e6:.2f}")
    return lines, 0
