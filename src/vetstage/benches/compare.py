"""The weight checks outside signoff: the two measuring methods on one sample, and the spread over the samples."""

import json
from pathlib import Path

import numpy as np

from vetstage import ngspice, spec
from vetstage.benches import weights as stage_weights


def methods(sizes_path, spec_path, limits_path, netlist, corner_name, seed, out):
    """The .ac weights against the transient's on one mismatch sample; report text and whether they agree."""
    arch = spec.load(spec_path, limits_path)
    sizes = json.loads(Path(sizes_path).read_text())
    corner = arch.corner(corner_name)
    cell = stage_weights.check_netlist(netlist)
    models = (ngspice.corner_models(corner["process"], corner.get("res"), corner.get("cap"), arch.kit, seed)
              + f"\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = out / f"header_{corner_name}_{seed}.spice"
    header.write_text(models)

    folder = out / f"{corner_name}_sample_{seed}"
    ac, _ = stage_weights.measure_ac(sizes, arch, header, netlist, corner["vdd"], folder / "ac")
    transient = stage_weights.measure_transient(sizes, arch, header, netlist, folder / "transient")
    sigma = stage_weights.deviation_sigma(sizes)
    gap, element, agree = stage_weights.compare_methods(ac, transient, sigma)

    step = 2 / len(ac.steps)
    rows = ["| Element | .ac deviation (%) | transient deviation (%) | difference (sigma) |", "|---|---|---|---|"]
    for index, (first, second) in enumerate(zip(ac.deviations, transient.deviations)):
        rows.append(f"| {index} | {first / step * 100:+.5f} | {second / step * 100:+.5f} | "
                    f"{abs(first - second) / step / sigma:.3f} |")
    text = (f"Written by vetstage weights: {cell} at {corner_name}, mismatch seed {seed}, {netlist}.\n\n"
            f"Deviation sigma predicted by the sizing: {sigma * 100:.4f} % of a step. The methods must agree on every "
            f"element within {stage_weights.METHOD_TOLERANCE:g} sigma.\n\n" + "\n".join(rows) + "\n\n"
            f"Stage gain: {ac.gain:.6f} (.ac), {transient.gain:.6f} (transient).\n"
            f"Largest difference: {gap:.3f} sigma at element {element}, "
            f"{'within' if agree else 'outside'} the tolerance.\n")
    (out / "methods.md").write_text(text)
    stage_weights.write(folder / "ac.json", ac, corner=corner_name, seed=seed, cell=cell)
    stage_weights.write(folder / "transient.json", transient, corner=corner_name, seed=seed, cell=cell)
    return text, agree


def collect(runs):
    """The weights files of the sndr runs below runs, by corner and seed, all of one cell."""
    paths = sorted(Path(runs).rglob("weights.json"))
    if not paths:
        raise stage_weights.WeightsError(f"no weights.json below {runs}")
    corners, cells = {}, set()
    for path in paths:
        about, weights = stage_weights.read(path)
        cells.add(str(about.get("cell", "an unnamed cell")))
        if len(cells) > 1:
            raise stage_weights.WeightsError(f"the weights files below {runs} are of {' and '.join(sorted(cells))}")
        corner, seed = about.get("corner"), about.get("seed")
        if not corner or not isinstance(seed, int):
            raise stage_weights.WeightsError(f"weights file {path} names no corner or seed")
        if seed in corners.setdefault(corner, {}):
            raise stage_weights.WeightsError(f"two weights files for {corner} sample {seed}")
        corners[corner][seed] = weights.steps
    return corners


def spread(sizes_path, runs, out, each=False, corners=None, samples=None):
    """The pooled spread of each corner's samples against the sizing's sigma; report text and whether all lie within.

    each holds every element to the window as well, which only a long run can. corners and
    samples, where given, are the corners and the count of samples that the runs must hold.
    """
    sizes = json.loads(Path(sizes_path).read_text())
    sigma = stage_weights.deviation_sigma(sizes)
    found = collect(runs)
    if corners is not None and sorted(found) != sorted(corners):
        raise stage_weights.WeightsError(f"the runs hold corners {', '.join(sorted(found))}, not {', '.join(sorted(corners))}")
    short = [corner for corner, kept in sorted(found.items()) if samples is not None and sorted(kept) != list(range(1, samples + 1))]
    if short:
        raise stage_weights.WeightsError(f"the runs of {', '.join(short)} do not hold samples 1 to {samples}")
    rows = ["| Corner | Samples | Spread (% of a step) | Predicted (% of a step) | Ratio | Elements, lowest and highest ratio |",
            "|---|---|---|---|---|---|"]
    within = True
    for corner, kept in sorted(found.items()):
        steps = np.array([kept[seed] for seed in sorted(kept)])
        measured, ratio, inside = stage_weights.spread(steps, sigma)
        ratios, every = stage_weights.element_spread(steps, sigma)
        within &= inside and (every or not each)
        rows.append(f"| {corner} | {len(kept)} | {measured * 100:.4f} | {sigma * 100:.4f} | {ratio:.3f} | "
                    f"{ratios.min():.3f} (element {int(ratios.argmin())}), {ratios.max():.3f} (element {int(ratios.argmax())}) |")
    held = "the pooled ratio and every element's ratio" if each else "the pooled ratio"
    text = (f"Written by vetstage weight-spread from {runs}.\n\n" + "\n".join(rows) + "\n\n"
            f"For every corner, {held} must lie within {stage_weights.SPREAD_FACTOR:g} either way: "
            f"{'all do' if within else 'at least one does not'}.\n")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "spread.md").write_text(text)
    return text, within
