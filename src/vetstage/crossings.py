"""The shortest benches of resamp once at the crossings the specification's ranges allow, outside CI."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vetstage import ngspice

# name, model section, temperature, supply
CROSSINGS = [
    ("slow and cold", "ss", -40, 1.62),
    ("fast and hot at low supply", "ff", 85, 1.62),
    ("typical devices, passives high", "hh", 27, 1.8),
    ("typical devices, passives low", "ll", 27, 1.8),
    ("resistors high, capacitors low", "hl", 27, 1.8),
    ("resistors low, capacitors high", "lh", 27, 1.8),
]
FIGURES = {"amp_ac": ["dc_gain_db", "ugf_mhz", "phase_margin_deg", "op_vocm_v"], "reset": ["reset_diff_mv"]}


def run(netlist, out_dir, benches=Path("build/benches"), jobs=None):
    out_dir = Path(out_dir)
    runs = [(crossing, bench) for crossing in CROSSINGS for bench in FIGURES]

    def one(item):
        (name, corner, celsius, vdd), bench = item
        deck = ngspice.bench_deck(Path(benches) / f"{bench}.spice", netlist, corner, celsius, vdd)
        return ngspice.run(deck, out_dir / f"{corner}_{celsius:g}_{vdd:g}" / bench, figures=FIGURES[bench])

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, runs))
    table = {}
    for (crossing, bench), figures in zip(runs, results):
        table.setdefault(crossing, {}).update({name: figures[name] for name in FIGURES[bench]})
    return table


def report(table):
    names = [name for names in FIGURES.values() for name in names]
    lines = ["| Crossing | Section | Temperature | Supply | " + " | ".join(names) + " |",
             "|" + "---|" * (4 + len(names))]
    for (name, corner, celsius, vdd), figures in table.items():
        lines.append(f"| {name} | {corner} | {celsius} C | {vdd} V | "
                     + " | ".join(f"{figures[figure]:.4g}" for figure in names) + " |")
    return "\n".join(lines) + "\n"
