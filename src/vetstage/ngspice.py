"""Runs one ngspice deck in its own folder and reads back the figures it prints."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT_LIBRARIES = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
MAX_ITERATIONS = 100
TRAN_ITERATIONS = 10
# hsa as signoff and the kit's xschem set it, so that our own runs and tables agree with
# the sign-off runs (without it the operating point of resamp moved by 30 mV)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
TEXT_DECK = "deck.spice"

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE_SHAPE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+\w+=\s*{NUMBER})*\s*$")
ERROR_LINE = re.compile(r"^\s*error\b|error:|^\s*meas\b.*\bfailed", re.IGNORECASE)

# ngspice's closing memory report has one line of figure shape
MEMORY_REPORT = re.compile(r"^\s*Stack = \d+ bytes\.\s*$")


class SimulationError(Exception):
    def __init__(self, run_dir, reason):
        super().__init__(f"{run_dir}: {reason}")
        self.run_dir = Path(run_dir)
        self.reason = reason


def model_library(kit="sky130"):
    if kit not in KIT_LIBRARIES:
        raise ValueError(f"unknown process kit {kit!r}; known kits: {', '.join(KIT_LIBRARIES)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    library = Path(root) / KIT_LIBRARIES[kit]
    if not library.is_file():
        raise ValueError(f"model library not found: {library}")
    return library


def model_line(corner, kit="sky130"):
    library = model_library(kit)
    corners = re.findall(r"^\.lib\s+(\w+)\s*$", library.read_text(), re.MULTILINE)
    if corner not in corners:
        raise ValueError(f"unknown {kit} corner {corner!r}; {library.name} has {', '.join(corners)}")
    return f'.lib "{library}" {corner}'


def run(deck, run_dir, figures=(), max_iterations=MAX_ITERATIONS, models=None):
    """Run `deck` (a deck file, or deck text holding a newline) with `ngspice -b` in `run_dir`.

    The deck is rewritten into the run folder, so relative `.include` paths
    resolve against that folder, not against the deck's own.
    """
    run_dir = Path(run_dir)
    if not isinstance(max_iterations, int) or max_iterations < 1:
        raise ValueError(f"max_iterations must be a positive count, got {max_iterations!r}")
    if shutil.which("ngspice") is None:
        raise SimulationError(run_dir, "ngspice not found on PATH")
    if (run_dir / "run.log").exists():
        raise SimulationError(run_dir, "run folder already holds a run; give each run its own folder")

    # deck and limits
    if isinstance(deck, str) and "\n" in deck:
        text, name = deck, TEXT_DECK
    else:
        source = Path(deck)
        if not source.is_file():
            raise SimulationError(run_dir, f"deck not found: {source}")
        text, name = source.read_text(), source.name

    # itl5 is left out: ngspice 45 parses it, warns that it is unsupported and
    # ignores it, so only the per-solution Newton counts can be bounded.
    header = [f".options itl1={max_iterations} itl2={max_iterations} itl4={TRAN_ITERATIONS}"]
    if models is not None:
        try:
            header.append(model_line(models))
        except ValueError as error:
            raise SimulationError(run_dir, str(error)) from None
    title, _, body = text.partition("\n")

    stdout = batch("\n".join([title, *header, body]), name, run_dir)
    printed = read_figures(stdout, run_dir)
    missing = [figure for figure in figures if figure not in printed]
    if missing:
        raise SimulationError(run_dir, f"figures not printed: {', '.join(missing)}")
    return printed


def batch(text, name, run_dir):
    """Write deck `text` as `name` into `run_dir`, run `ngspice -b` on it there and return its stdout.

    The folder gets the one-thread .spiceinit and keeps the run log. An error
    line or a non-zero exit raises SimulationError.
    """
    run_dir = Path(run_dir)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError(run_dir, "ngspice not found on PATH")
    if (run_dir / "run.log").exists():
        raise SimulationError(run_dir, "run folder already holds a run; give each run its own folder")

    # run folder
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / name).write_text(text)

    # simulate
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", name], cwd=run_dir, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    (run_dir / "run.log").write_text(f"{result.stdout}\n* stderr\n{result.stderr}")

    # check
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        if ERROR_LINE.search(line) and not FIGURE.match(line):
            raise SimulationError(run_dir, f"ngspice reported: {line.strip()}")
    if result.returncode != 0:
        raise SimulationError(run_dir, f"ngspice exited with status {result.returncode}")
    return result.stdout


def read_figures(stdout, run_dir):
    printed = {}
    for line in stdout.splitlines():
        if not FIGURE_SHAPE.match(line) or MEMORY_REPORT.match(line):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise SimulationError(run_dir, f"unreadable figure line: {line.strip()}")

        # A figure may be printed twice in different formats; ngspice writes
        # seven significant digits, so repeats are compared to that precision.
        name, value = match[1], float(match[2])
        if name in printed and not math.isclose(printed[name], value, rel_tol=1e-6):
            raise SimulationError(run_dir, f"figure {name} printed as both {printed[name]:g} and {value:g}")
        printed[name] = value
    return printed


def corner_models(process, res=None, cap=None, kit="sky130", seed=None):
    """The kit's model files for a process corner with its resistor and capacitor corners, as .param and .include lines.

    The combined library's sections pair a process corner only with nominal passives,
    so a locked corner with its passives high or low is put together from the parts.
    A seed switches the device mismatch on and fixes its draw, as a Monte Carlo sample.
    """
    library = model_library(kit)
    parts = library.parent / "continuous"
    names = {"high": "high", "low": "low", None: "nom"}
    if res not in names or cap not in names:
        raise ValueError(f"unknown resistor or capacitor corner {res!r}, {cap!r}")
    if not (parts / f"parameters_fet_{process}.spice").is_file():
        raise ValueError(f"unknown {kit} process corner {process!r}")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or seed < 1):
        raise ValueError(f"a mismatch seed must be a positive whole number, not {seed!r}")
    mismatch = 0 if seed is None else 1
    lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", mismatch), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                                          ("process_mc_factor", 1), ("mismatch_factor", 1))]
    files = [f"parameters_fet_{process}.spice", f"parameters_res_{names[res]}.spice", f"parameters_cap_{names[cap]}.spice",
             "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
             "models_resistors.spice", "models_capacitors.spice"]
    lines += [f".include {parts / name}" for name in files]
    typical = {"high": "high", "low": "low", None: "typical"}
    rescap = library.parent / "rescap" / f"res_{typical[res]}__cap_{typical[cap]}"
    lines += [f".include {library.parent / 'corners' / f'{process}.spice'}",
              f".include {library.parent / 'corners' / process / 'specialized_cells.spice'}",
              f".include {rescap}.spice", f".include {rescap}__lin.spice"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def without_subcircuits(lines, names):
    """The lines less the definitions of the subcircuits `names` (lower case), and the names dropped."""
    kept, dropped, inside = [], set(), None
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if inside is None and first == ".subckt" and len(words) > 1 and words[1].lower() in names:
            inside = words[1].lower()
            dropped.add(inside)
        elif inside is not None:
            inside = None if first == ".ends" else inside
        else:
            kept.append(line)
    return kept, dropped


def bench_deck(bench, netlist, corner, celsius, vdd, parameters=None, models=None):
    """A netlisted testbench made runnable outside signoff, as signoff runs it.

    The deck's own models, its supply for a run by hand and its copies of the cells
    that `netlist` defines make way for the kit's `corner`, `vdd` and the netlist.
    `models` replaces the kit's section of `corner` with other model lines.
    """
    bench, netlist = Path(bench), Path(netlist)
    for path, what in ((bench, "testbench"), (netlist, "netlist")):
        if not path.is_file():
            raise SimulationError(path.parent, f"{what} not found: {path}")
    kept, _ = without_subcircuits(bench.read_text().split("\n")[1:], subcircuits(netlist.read_text()))
    kept = [line for line in kept if not (line.split()[:1] and line.split()[0].lower() == ".lib")
            and not re.fullmatch(r"(?i)\.param\s+vdd\s*=\s*\S+\s*", line)]
    # the deck's own .param lines come first, so that the given values, placed after them, win
    values = [f".param {name}={value:.6g}" for name, value in (parameters or {}).items()]
    ending = [index for index, line in enumerate(kept) if line.strip().lower() == ".end"]
    if values and ending:
        kept[ending[-1]:ending[-1]] = values
    elif values:
        kept += values
    return (f"* {bench.stem} at {corner}, {celsius:g} C, {vdd:g} V\n{models or model_line(corner)}\n.temp {celsius}\n"
            f".param vdd={vdd}\n.include {netlist.resolve()}\n" + "\n".join(kept))
