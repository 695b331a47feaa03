"""Current of an nfet mirror against its output voltage, at the bias length and a few densities, per corner."""

import shutil
import time
from pathlib import Path

from vetstage import ngspice
from vetstage.sweeps import tables

WIDTH = 10
FINGERS = 4
# current densities of the diode in A/um, and the output's drain voltage, swept together
DENSITIES = (0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6)
VDS_STEP = 0.01
VDS_STOP = 0.9
DECK = "mirror.spice"
OUTPUT = "mirror.dat"
COLUMNS = ("density", "vds", "ratio")


def table_path(folder, corner):
    return Path(folder) / f"mirror_{corner}.csv"


def _deck(length, model, celsius):
    lines = [f"* nfet_01v8 mirror, W {WIDTH} um, L {length} um", model, f".temp {celsius}",
             "Iref 0 gate 1u", "Vout out 0 0",
             f"XD gate gate 0 0 sky130_fd_pr__nfet_01v8 W={WIDTH} L={length} nf={FINGERS}",
             f"XO out gate 0 0 sky130_fd_pr__nfet_01v8 W={WIDTH} L={length} nf={FINGERS}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, density in enumerate(DENSITIES):
        lines += [f"alter Iref dc = {density * WIDTH:.6g}", f"dc Vout {VDS_STEP} {VDS_STOP} {VDS_STEP}",
                  f"let ratio{index} = -i(Vout) / {density * WIDTH:.6g}"]
    lines += [f"wrdata {OUTPUT} " + " ".join(f"dc{index + 1}.ratio{index}" for index in range(len(DENSITIES))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(out_dir, corner, length, kit="sky130"):
    """One ngspice session at a corner (gmid.Corner); writes mirror_{corner}.csv."""
    started = time.monotonic()
    out_dir = Path(out_dir)
    run_dir = out_dir / "runs" / f"mirror_{corner.name}"
    shutil.rmtree(run_dir, ignore_errors=True)
    ngspice.batch(_deck(length, ngspice.model_line(corner.process, kit), corner.temp), DECK, run_dir)

    data = tables.sweep_output(run_dir, OUTPUT, 1 + len(DENSITIES), int(round(VDS_STOP / VDS_STEP)))

    lines = [f"# nfet_01v8 mirror, W {WIDTH} um in {FINGERS} fingers, L {length} um, {corner.name} ({corner.process}, {corner.temp} C); "
             "output current over the diode's against the output's drain voltage; written by vetstage gmid",
             ",".join(COLUMNS)]
    for index, density in enumerate(DENSITIES):
        lines += [f"{density:.4g},{vds:.4g},{ratio:.6g}" for vds, ratio in zip(data[:, 0], data[:, 1 + index])]
    return tables.write(table_path(out_dir, corner.name), lines), time.monotonic() - started
