"""Channel conductance per um of the 1.8 V switches at the slow and cold crossing."""

import shutil
import time
from pathlib import Path

import numpy as np

from vetstage import ngspice
from vetstage.sweeps import tables

LENGTH = 0.15
STEP = 0.01
DELTA = 1e-3
DECK = "switch.spice"
OUTPUT = "switch.dat"
COLUMNS = ("level_v", "n_siemens_per_um", "p_siemens_per_um")


def table_path(folder):
    return Path(folder) / "switch.csv"


def _deck(sizing, model):
    vdd = sizing["switch_vdd_v"]
    return f"""* switch conductance of 1 um nfet_01v8 and pfet_01v8, L {LENGTH} um
{model}
.temp {sizing["switch_temperature_c"]}
Vlevel level 0 0
Vdeltan level dn {-DELTA}
Vdeltap level dp {-DELTA}
Vgate gate 0 {vdd}
Vsupply supply 0 {vdd}
XN dn gate level 0 sky130_fd_pr__nfet_01v8 W=1 L={LENGTH} nf=1
XP dp 0 level supply sky130_fd_pr__pfet_01v8 W=1 L={LENGTH} nf=1
.control
dc Vlevel 0 {vdd} {STEP}
set wr_singlescale
set wr_vecnames
wrdata {OUTPUT} i(Vdeltan) i(Vdeltap)
.endc
.end
"""


def sweep(out_dir, sizing, kit="sky130"):
    """One ngspice session at the switch crossing; writes switch.csv."""
    started = time.monotonic()
    out_dir = Path(out_dir)
    model = ngspice.model_line(sizing["switch_corner"], kit)
    run_dir = out_dir / "runs" / "switch"
    shutil.rmtree(run_dir, ignore_errors=True)
    ngspice.batch(_deck(sizing, model), DECK, run_dir)

    data = tables.sweep_output(run_dir, OUTPUT, 3)
    conductance = np.abs(data[:, 1:]) / DELTA

    lines = [f"# nfet_01v8 and pfet_01v8, W 1 um, L {LENGTH} um, gates at {sizing['switch_vdd_v']} V and 0 V, "
             f"{sizing['switch_corner']} at {sizing['switch_temperature_c']} C; written by vetstage gmid",
             ",".join(COLUMNS)]
    lines += [f"{level:.4g},{n:.6g},{p:.6g}" for level, (n, p) in zip(data[:, 0], conductance)]
    return tables.write(table_path(out_dir), lines), time.monotonic() - started
