"""DAC step sizes and gain of the mdac or stage netlist, by a one-point .ac per select pattern and by a transient."""

from dataclasses import dataclass
import hashlib
import json
import math
from pathlib import Path
import shutil

import numpy as np

from vetstage import emit, netlists, ngspice

TEMPLATES = emit.TEMPLATES
# the stage must meet at least this fraction of its nominal gain Ceq/CF
GAIN_FLOOR = 0.5
# and no element may lie further than this from the nominal step
STEP_WINDOW = 0.2
# every select high must move the residue by the sum of the elements within this fraction
LINEARITY = 0.01
# the cells a netlist may hand the weights benches, and the cells that each must bring along
CELLS = {"mdac": (), "stage": ("mdac", "subadc")}
# the two methods must agree on every deviation within this fraction of its predicted sigma
METHOD_TOLERANCE = 0.2
# the spread of the deviations over the samples must lie within this factor of the prediction
SPREAD_FACTOR = 1.4


class WeightsError(ValueError):
    """A netlist or a run that gives no weights, with its reason."""


@dataclass
class Weights:
    steps: np.ndarray
    gain: float
    responses: dict

    @property
    def deviations(self):
        """Each step less the mean step, which is 2 / (L + 1) by construction."""
        return self.steps - self.steps.mean()


def units_of(result):
    return round(result["capacitors"]["ceq_f"] / result["capacitors"]["unit_f"])


def nominal_gain(result):
    return result["capacitors"]["ceq_f"] / result["capacitors"]["feedback_f"]


def deviation_sigma(result):
    """Predicted sigma of an element's step less the mean, relative to the nominal step.

    An element is unit i of both sides, so its sum has sigma σu / sqrt(2), and the
    normalisation to the sum of all units takes out 1/16 of its variance: σu sqrt(15/32).
    """
    units = units_of(result)
    return result["capacitors"]["unit_sigma_pct"] / 100 * math.sqrt((units - 1) / (2 * units))


# patterns and decks

def patterns(units):
    """Every select low, each one high alone, and every select high, with the alters between them."""
    names = [("low", [])] + [(f"x{index}", [index]) for index in range(units)] + [("high", list(range(units)))]
    rows, before = [], set()
    for name, high in names:
        rows.append({"name": name, "high": high, "raise": sorted(set(high) - before), "lower": sorted(before - set(high))})
        before = set(high)
    return rows


def subcircuits(text):
    """The ports of every .subckt in a netlist, by lower-case name, continuation lines joined."""
    joined = text.replace("\r\n", "\n").replace("\n+", " ")
    found = {}
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise WeightsError("a .subckt line names no cell")
        found[words[1].lower()] = [word.upper() for word in words[2:] if "=" not in word and word.lower() != "params:"]
    return found


def check_netlist(netlist):
    """The cell that the decks place for this netlist: mdac, or stage where the netlist holds the whole stage."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise WeightsError(f"netlist {netlist} not found")
    try:
        found = subcircuits(netlist.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise WeightsError(f"netlist {netlist} is unreadable: {error}") from None
    except WeightsError as error:
        raise WeightsError(f"netlist {netlist}: {error}") from None

    cell = "stage" if "stage" in found else "mdac"
    if cell not in found:
        raise WeightsError(f"netlist {netlist} holds no .subckt mdac or .subckt stage")
    missing = [name for name in CELLS[cell] if name not in found]
    if missing:
        raise WeightsError(f"netlist {netlist} holds .subckt stage but no .subckt {' or '.join(missing)}")

    # the decks place the cell by position
    wanted = [port for port, _ in netlists.CELLS[cell]["ports"]]
    if found[cell] != wanted:
        given, expected = found[cell] + ["nothing"], wanted + ["nothing"]
        place = next(index for index, pair in enumerate(zip(given, expected)) if pair[0] != pair[1])
        raise WeightsError(f"netlist {netlist}: port {place + 1} of .subckt {cell} is {given[place]}, "
                           f"but {cell} has {expected[place]} there")
    return cell


def _render(name, header, netlist, **context):
    header, netlist = Path(header), Path(netlist)
    cell = check_netlist(netlist)
    if not header.is_file():
        raise WeightsError(f"model header {header} not found")
    template = emit._environment(TEMPLATES).get_template(name)
    return template.render(header=header.resolve(), netlist=netlist.resolve(), cell=cell, **context)


def ac_deck(result, arch, header, netlist, vdd):
    return _render("weights/ac.sp.j2", header, netlist, result=result, spec=arch, timing=arch["timing"],
                   vdd=f"{vdd:g}", patterns=patterns(units_of(result)))


def transient_deck(result, arch, header, netlist):
    return _render("weights/tran.sp.j2", header, netlist, result=result, spec=arch, timing=arch["timing"],
                   units=units_of(result))


# reading

def from_responses(responses, result, whole=False):
    """Weights from the residue of each pattern: every select low and each one high alone.

    Raising X_i moves the DAC up by Δ_i, so the residue falls by G Δ_i. The steps are
    normalised to add up to 2, as Δ_i = 2 C_i / Σ C_j does, so the gain G is half the sum
    of the falls. Where every select high was run too, its fall must match that sum, and
    whole says that it must have been run.
    """
    units = units_of(result)
    names = ["low"] + [f"x{index}" for index in range(units)] + (["high"] if whole else [])
    missing = [name for name in names if name not in responses]
    if missing:
        raise WeightsError(f"no response for pattern {', '.join(missing)}")
    values = {name: float(value) for name, value in responses.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise WeightsError("a response is not a finite number")
    elements = np.array([values["low"] - values[f"x{index}"] for index in range(units)])
    if np.any(elements <= 0):
        moved = ", ".join(f"X{index}" for index in np.flatnonzero(elements <= 0))
        raise WeightsError(f"the residue does not fall when {moved} rises alone")
    gain = float(elements.sum() / 2)
    nominal = nominal_gain(result)
    if gain < GAIN_FLOOR * nominal:
        raise WeightsError(f"stage gain {gain:.4g} is below {GAIN_FLOOR:g} of the nominal {nominal:.4g}")
    if "high" in values:
        whole = (values["low"] - values["high"]) / 2
        if abs(whole / gain - 1) > LINEARITY:
            raise WeightsError(f"every select high moves the residue by {2 * whole:.6g}, but the elements add up to "
                               f"{2 * gain:.6g}")
    steps = 2 * elements / elements.sum()
    nominal_step = 2 / units
    outside = np.flatnonzero(np.abs(steps / nominal_step - 1) > STEP_WINDOW)
    if outside.size:
        raise WeightsError(f"element {outside[0]} is {steps[outside[0]] / nominal_step - 1:+.1%} from the nominal step")
    return Weights(steps=steps, gain=gain, responses=values)


def read_ac(printed, result):
    prefix = "response_"
    return from_responses({name[len(prefix):]: value for name, value in printed.items() if name.startswith(prefix)},
                          result, whole=True)


def read_transient(printed, result):
    prefix = "residue_"
    return from_responses({name[len(prefix):]: value for name, value in printed.items() if name.startswith(prefix)},
                          result)


def digest(deck, header, netlist):
    """A name for everything a run reads: the deck, the model header, the netlist and the ngspice it runs in."""
    header, netlist = Path(header), Path(netlist)
    text = deck.replace(str(header.resolve()), "HEADER").replace(str(netlist.resolve()), "NETLIST")
    executable = Path(shutil.which("ngspice") or "ngspice")
    identity = f"{executable.resolve()} {executable.stat().st_size if executable.is_file() else 0}"
    parts = [text, header.read_text(), netlist.read_text(), identity]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def measure_ac(result, arch, header, netlist, vdd, run_dir, cache=None):
    """The .ac weights, and whether they came from cache, a folder of earlier runs by digest.

    A run whose deck, header, netlist and ngspice are those of an earlier one gives the same
    weights, so a planted fault that leaves the stage alone reads them again.
    """
    deck = ac_deck(result, arch, header, netlist, vdd)
    kept = None if cache is None else Path(cache) / f"{digest(deck, header, netlist)}.json"
    if kept is not None and kept.is_file():
        return read(kept)[1], True
    weights = read_ac(ngspice.run(deck, run_dir), result)
    if kept is not None:
        write(kept, weights)
    return weights, False


def measure_transient(result, arch, header, netlist, run_dir):
    printed = ngspice.run(transient_deck(result, arch, header, netlist), run_dir)
    return read_transient(printed, result)


# checks

def compare_methods(ac, transient, sigma, tolerance=METHOD_TOLERANCE):
    """Largest difference of an element's deviation between the two methods, in units of sigma.

    Each deviation is relative to the nominal step. A factor of 2 in the deviations or two
    swapped elements move some element by about one sigma, far past the tolerance.
    """
    ac_deviation, transient_deviation = (np.asarray(weights.deviations) for weights in (ac, transient))
    if ac_deviation.shape != transient_deviation.shape:
        raise WeightsError(f"the methods give {ac_deviation.size} and {transient_deviation.size} elements")
    if not sigma > 0:
        raise WeightsError(f"the deviation sigma must be positive, not {sigma}")
    step = 2 / ac_deviation.size
    gaps = np.abs(ac_deviation - transient_deviation) / step / sigma
    worst = int(np.argmax(gaps))
    return float(gaps[worst]), worst, bool(gaps[worst] <= tolerance)


def _checked_samples(samples, sigma):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 3:
        raise WeightsError(f"the spread needs at least three samples of every element, not {samples.shape[0] if samples.ndim == 2 else 0}")
    if not np.all(np.isfinite(samples)):
        raise WeightsError("a sample's step is not a finite number")
    if not sigma > 0:
        raise WeightsError(f"the predicted sigma must be positive, not {sigma}")
    return samples


def spread(samples, sigma, factor=SPREAD_FACTOR):
    """Spread of the deviations about each element's own mean over the samples, against sigma.

    samples holds one row of steps per sample. The element means drop a fixed layout offset,
    and the deviations of all elements are pooled, because ten samples of one element alone
    scatter their sigma by a quarter. Returns the spread relative to the nominal step, its
    ratio to sigma and whether the ratio lies within factor either way.
    """
    samples = _checked_samples(samples, sigma)
    step = 2 / samples.shape[1]
    about = samples - samples.mean(axis=0)
    measured = float(np.sqrt((about ** 2).sum() / (samples.shape[1] * (samples.shape[0] - 1)))) / step
    ratio = measured / sigma
    return measured, ratio, bool(1 / factor <= ratio <= factor)


def element_spread(samples, sigma, factor=SPREAD_FACTOR):
    """Each element's own spread over the samples against sigma: the ratios, and whether every one lies within factor.

    Only a long run can hold every element to the window. With ten samples an element's
    sigma scatters by a quarter, so an intact stage would put one of 48 outside it.
    """
    samples = _checked_samples(samples, sigma)
    ratios = samples.std(axis=0, ddof=1) / (2 / samples.shape[1]) / sigma
    return ratios, bool(np.all((1 / factor <= ratios) & (ratios <= factor)))


# files

def write(path, weights, **about):
    """The weights as JSON, written whole or not at all."""
    path = Path(path)
    text = json.dumps({**about, "gain": weights.gain, "steps": [float(step) for step in weights.steps],
                       "responses": weights.responses}, indent=1)
    partial = path.with_suffix(".partial")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial.write_text(text)
    partial.replace(path)
    return path


def read(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return data, Weights(steps=np.array(data["steps"], dtype=float), gain=float(data["gain"]),
                             responses=data.get("responses", {}))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WeightsError(f"weights file {path} is unreadable: {error}") from None
