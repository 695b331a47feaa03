"""Writes xschem schematics from the device lists."""

from pathlib import Path

import jinja2

from vetstage import netlists

TEMPLATES = Path(__file__).parent / "templates"

# pin offsets of the kit's symbols, and the side a label hangs from
PIN_OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}
SYMBOLS = {
    "nfet": "sky130_fd_pr/nfet_01v8.sym",
    "pfet": "sky130_fd_pr/pfet_01v8.sym",
    "mim": "sky130_fd_pr/cap_mim_m3_1.sym",
    "res": "sky130_fd_pr/res_high_po_0p35.sym",
}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMNS = 8
PITCH = 240


def _attributes(device):
    if device.kind in ("nfet", "pfet"):
        return (f"name={device.name} L={device.length:g} W={device.total_width:g} nf={device.fingers} "
                f"mult=1 model={device.kind}_01v8 spiceprefix=X")
    if device.kind == "mim":
        return f"name={device.name} model=cap_mim_m3_1 W={device.width:g} L={device.length:g} MF=1 spiceprefix=X"
    return f"name={device.name} L={device.length:g} model=res_high_po_0p35 spiceprefix=X mult=1"


def schematic_text(devices, ports, source):
    placed, index = [], 0
    for number, device in enumerate(devices):
        x = 200 + (number % COLUMNS) * PITCH
        y = (number // COLUMNS) * PITCH
        labels = []
        for pin, (dx, dy) in PIN_OFFSETS[device.kind].items():
            index += 1
            left = dx < 0
            labels.append({"x": x + dx, "y": y + dy, "rotation": 0, "flip": 0 if left else 1,
                           "net": device.pins[pin], "index": index})
        placed.append({"symbol": SYMBOLS[device.kind], "x": x, "y": y,
                       "attributes": _attributes(device), "labels": labels})
    port_rows = [{"symbol": PORT_SYMBOLS[direction], "name": name, "x": 0, "y": 40 * number}
                 for number, (name, direction) in enumerate(ports)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    template = environment.get_template("cell.sch.j2")
    return template.render(devices=placed, ports=port_rows, source=source)


def emit_resamp(out_dir, sizes_path=netlists.SIZES):
    devices = netlists.resamp(netlists.load_sizes(sizes_path))
    text = schematic_text(devices, netlists.RESAMP_PORTS, Path(sizes_path).name)
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    path = Path(out_dir) / "resamp.sch"
    path.write_text(text)
    return path
