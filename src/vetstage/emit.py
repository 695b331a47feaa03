"""Writes the xschem symbols, cell schematics and testbenches from the device lists and bench templates."""

import math
import re
from pathlib import Path

import jinja2

from vetstage import netlists

TEMPLATES = Path(__file__).parent / "templates"
BENCHES = TEMPLATES / "benches"
BENCH_SUFFIX = ".sp.j2"

# pin offsets of the kit's symbols, and the side a label hangs from
PIN_OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}
# a MOS takes the symbol of its kit model (sky130_fd_pr/MODEL.sym), whose pins lie as above
SYMBOLS = {
    "mim": "sky130_fd_pr/cap_mim_m3_1.sym",
    "res": "sky130_fd_pr/res_high_po_0p35.sym",
}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMNS = 8
PITCH = 240

# cell symbols
PIN_PITCH = 20
STUB = 20
LETTER = 8  # width of one letter of the 0.2 pin text
NAME_LETTER = 12  # of the 0.3 cell name

# testbenches
DUT = "Xdut"
DUT_PLACE = (0, 0)
MARKER = "deck_net.sym"
HAND_CORNER = "tt"
CODE_LETTER = 10  # of the code element's text
SUPPLY = [
    "* {name} models and supply for a run by hand. signoff",
    "* drops the models, and its own vdd comes after",
    "* this one and wins.",
    ".param vdd={vdd}",
]
# Benches rendered for more than one cell: the first cell's bench keeps the template's name, the
# others are called NAME_CELL. A template renders for one cell of its own choice otherwise.
BENCH_CELLS = {
    "settle": ("stage", "mdac"),
    "noise": ("stage", "mdac"),
    "psrr": ("stage", "mdac"),
    "power": ("stage", "mdac"),
}
# supply ports whose current the power bench measures
POWER_PORTS = ("VDD", "IBIAS", "VREFP", "VREFN", "VCM", "VCMI")


class BenchError(ValueError):
    pass


def _fail(message):
    raise jinja2.TemplateRuntimeError(message)


def _environment(folder=TEMPLATES):
    # the benches' shared macros are found from any folder of templates, and fail(message)
    # stops a render that its inputs do not fit
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([folder, BENCHES]), keep_trailing_newline=True,
                                     undefined=jinja2.StrictUndefined)
    environment.globals["fail"] = _fail
    return environment


def _grid(value):
    return PIN_PITCH * math.ceil(value / PIN_PITCH)


# cell symbols

def symbol_pins(cell, ports):
    """Box size and pin places of a cell's symbol, from the top left corner of its box.

    Inputs are on the left and outputs on the right, in port order from the top.
    The inouts (supplies, mostly) are split over the top and the bottom edge.
    """
    sides = {"in": [], "out": [], "inout": []}
    for name, direction in ports:
        if direction not in sides:
            raise BenchError(f"port {name}: direction {direction!r} is not in, out or inout")
        sides[direction].append(name)
    inouts = sides["inout"]
    top, bottom = inouts[:(len(inouts) + 1) // 2], inouts[(len(inouts) + 1) // 2:]

    def longest(names):
        return max((len(name) for name in names), default=0)

    rows, columns = max(len(sides["in"]), len(sides["out"])), max(len(top), len(bottom))
    width = _grid(max(PIN_PITCH * (columns + 1),
                      LETTER * (longest(sides["in"]) + longest(sides["out"])) + NAME_LETTER * len(cell) + 60))
    height = _grid(max(PIN_PITCH * (rows + 1), LETTER * (longest(top) + longest(bottom)) + 60))
    pins = []
    for number, name in enumerate(sides["in"]):
        pins.append({"name": name, "direction": "in", "side": "left", "x": -STUB, "y": PIN_PITCH * (number + 1)})
    for number, name in enumerate(sides["out"]):
        pins.append({"name": name, "direction": "out", "side": "right", "x": width + STUB, "y": PIN_PITCH * (number + 1)})
    for number, name in enumerate(top):
        pins.append({"name": name, "direction": "inout", "side": "top", "x": PIN_PITCH * (number + 1), "y": -STUB})
    for number, name in enumerate(bottom):
        pins.append({"name": name, "direction": "inout", "side": "bottom", "x": PIN_PITCH * (number + 1),
                     "y": height + STUB})

    # xschem numbers the pins in the order of the file, and that is the netlist's order
    order = {name: index for index, (name, _) in enumerate(ports)}
    pins.sort(key=lambda pin: order[pin["name"]])
    return width, height, pins


def symbol_text(cell, ports):
    width, height, pins = symbol_pins(cell, ports)
    for pin in pins:
        x, y = pin["x"], pin["y"]
        pin["line"] = {"left": (x, y, 0, y), "right": (width, y, x, y),
                       "top": (x, y, x, 0), "bottom": (x, height, x, y)}[pin["side"]]
        pin["text"] = {"left": (5, y - 4, 0, 0), "right": (width - 5, y - 4, 0, 1),
                       "top": (x + 4, 5, 1, 0), "bottom": (x - 4, height - 5, 3, 0)}[pin["side"]]
    return _environment().get_template("cell.sym.j2").render(cell=cell, width=width, height=height, pins=pins)


def _label(x, y, side, net, index):
    rotation, flip = {"left": (0, 0), "right": (0, 1), "top": (1, 0), "bottom": (3, 0)}[side]
    return {"x": x, "y": y, "rotation": rotation, "flip": flip, "net": net, "index": index}


def _cell_instance(device, x, y, first_label):
    """A cell instance as its symbol at (x, y), with a label on each pin."""
    ports = _ports(device.extra["cell"])
    if list(device.pins) != [name for name, _ in ports]:
        raise BenchError(f"instance {device.name} does not match the ports of {device.extra['cell']}")
    _, _, pins = symbol_pins(device.extra["cell"], ports)
    labels = [_label(x + pin["x"], y + pin["y"], pin["side"], device.pins[pin["name"]], first_label + number)
              for number, pin in enumerate(pins)]
    return {"symbol": f"{device.extra['cell']}.sym", "x": x, "y": y, "attributes": f"name=X{device.name}",
            "labels": labels}


def _ports(cell):
    if cell not in netlists.CELLS:
        raise BenchError(f"no cell named {cell}; known cells: {', '.join(netlists.CELLS)}")
    return netlists.CELLS[cell]["ports"]


# cell schematics

def _attributes(device):
    if device.kind in ("nfet", "pfet"):
        return (f"name={device.name} L={device.length:g} W={device.total_width:g} nf={device.fingers} "
                f"mult=1 model={device.kit_model} spiceprefix=X")
    if device.kind == "mim":
        return f"name={device.name} model=cap_mim_m3_1 W={device.width:g} L={device.length:g} MF=1 spiceprefix=X"
    return f"name={device.name} L={device.length:g} model=res_high_po_0p35 spiceprefix=X mult=1"


def schematic_text(devices, ports, source):
    placed, index = [], 0
    primitives = [device for device in devices if device.kind != "cell"]
    for number, device in enumerate(primitives):
        x = 200 + (number % COLUMNS) * PITCH
        y = (number // COLUMNS) * PITCH
        labels = []
        for pin, (dx, dy) in PIN_OFFSETS[device.kind].items():
            index += 1
            left = dx < 0
            labels.append({"x": x + dx, "y": y + dy, "rotation": 0, "flip": 0 if left else 1,
                           "net": device.pins[pin], "index": index})
        symbol = f"sky130_fd_pr/{device.kit_model}.sym" if device.kind in ("nfet", "pfet") else SYMBOLS[device.kind]
        placed.append({"symbol": symbol, "x": x, "y": y,
                       "attributes": _attributes(device), "labels": labels})

    # instances of our own cells in a row under the devices, each clear of its neighbour's labels
    x, y = 200, (math.ceil(len(primitives) / COLUMNS) + 1) * PITCH
    for device in devices:
        if device.kind != "cell":
            continue
        width, _, _ = symbol_pins(device.extra["cell"], _ports(device.extra["cell"]))
        instance = _cell_instance(device, x, y, index + 1)
        index += len(instance["labels"])
        placed.append(instance)
        x += _grid(width + PITCH + 2 * LETTER * max(len(net) for net in device.pins.values()))

    port_rows = [{"symbol": PORT_SYMBOLS[direction], "name": name, "x": 0, "y": 40 * number}
                 for number, (name, direction) in enumerate(ports)]
    return _environment().get_template("cell.sch.j2").render(devices=placed, ports=port_rows, source=source)


# testbenches

def bench_names(benches=BENCHES):
    return sorted(path.name[:-len(BENCH_SUFFIX)] for path in Path(benches).glob(f"*{BENCH_SUFFIX}"))


def bench_variants(name):
    """(bench, cell) of each deck a template gives; cell None leaves the choice to the template."""
    cells = BENCH_CELLS.get(name)
    if not cells:
        return [(name, None)]
    return [(name if number == 0 else f"{name}_{cell}", cell) for number, cell in enumerate(cells)]


def render_bench(name, result, arch, benches=BENCHES, cell=None):
    """The bench's ngspice deck for the sizing `result` and the architecture choices `arch`."""
    try:
        template = _environment(benches).get_template(f"{name}{BENCH_SUFFIX}")
    except jinja2.TemplateNotFound:
        raise BenchError(f"no bench template {name}{BENCH_SUFFIX}") from None
    try:
        given = {} if cell is None else {"cell": cell}
        return template.render(result=result, spec=arch, timing=arch["timing"], **given)
    except jinja2.UndefinedError as error:
        raise BenchError(f"bench {name}: {error.message}, not in the sizing result or the architecture choices") from None
    except jinja2.TemplateError as error:
        raise BenchError(f"bench {name}: {error}") from None


def split_deck(name, deck):
    """Title, DUT cell, DUT nets and the other lines of a rendered deck.

    The deck must hold exactly one line `Xdut <nets> CELL`, with a net for each port of CELL.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"bench {name}: no title line")
    title, body = lines[0], lines[1:]
    duts = [number for number, line in enumerate(body) if re.match(rf"\s*{DUT}\b", line, re.IGNORECASE)]
    if len(duts) != 1:
        raise BenchError(f"bench {name}: {len(duts)} lines start with {DUT}, and exactly one must place the cell")
    number = duts[0]

    # a DUT line may go on in + lines
    end = number + 1
    while end < len(body) and body[end].lstrip().startswith("+"):
        end += 1
    words = " ".join([body[number], *(line.lstrip()[1:] for line in body[number + 1:end])]).split()
    if any("=" in word for word in words):
        raise BenchError(f"bench {name}: the {DUT} line takes no parameters")
    if len(words) < 3:
        raise BenchError(f"bench {name}: the {DUT} line names no nets or no cell")
    cell, nets = words[-1], words[1:-1]
    ports = [port for port, _ in _ports(cell)]
    if len(nets) != len(ports):
        raise BenchError(f"bench {name}: {DUT} has {len(nets)} nets, but {cell} has {len(ports)} ports")
    rest = body[:number] + body[end:]
    while rest and not rest[-1].strip():
        rest.pop()
    if rest and rest[-1].strip().lower() == ".end":
        rest.pop()
    if any(line.strip().lower() == ".end" for line in rest):
        raise BenchError(f"bench {name}: .end before the last line")
    return title, cell, dict(zip(ports, nets)), rest


def check_supplies(name, deck, ports=POWER_PORTS):
    """Each of `ports` of the DUT has a source on its net whose current the deck measures.

    A current source on the net counts through the voltage source that feeds it, as IBIAS is fed.
    """
    _, _, nets, rest = split_deck(name, deck)
    sources, measured, control = [], set(), False
    for line in rest:
        words = line.lower().split()
        if not words:
            continue
        control = {".control": True, ".endc": False}.get(words[0], control)
        if re.match(r"\.?meas", words[0]):
            measured.update(re.findall(r"\bi\(\s*(\w+)\s*\)", line.lower()))
        elif not control and len(words) >= 3 and words[0][0] in "vi":
            sources.append(tuple(words[:3]))

    def fed(net, seen):
        for source, *ends in sources:
            if net not in ends:
                continue
            if source.startswith("v") and source in measured:
                return True
            other = ends[1] if ends[0] == net else ends[0]
            if source.startswith("i") and other not in seen and fed(other, seen | {net}):
                return True
        return False

    for port in ports:
        net = nets[port].lower()
        if not any(net in ends for _, *ends in sources):
            raise BenchError(f"bench {name}: a missing source in the power bench, nothing drives {port} (net {nets[port]})")
        if not fed(net, {net}):
            raise BenchError(f"bench {name}: the current into {port} (net {nets[port]}) is not measured from its source")


def escape(text):
    """Text as xschem reads it back from a quoted attribute value."""
    return (text.replace("\\", "\\\\\\\\").replace('"', '\\\\"')
            .replace("{", "\\{").replace("}", "\\}"))


def testbench_text(name, deck, source, corner):
    """A testbench: the DUT as its cell's symbol, the rest of the deck in a code element.

    `corner` (a corner of the specification) gives the models and the supply for a run by hand.
    """
    title, cell, nets, rest = split_deck(name, deck)
    ports = _ports(cell)
    width, height, _ = symbol_pins(cell, ports)
    device = netlists.Device(DUT[1:], "cell", nets, extra={"cell": cell})
    instance = _cell_instance(device, *DUT_PLACE, 1)
    supply = [line.format(**corner) for line in SUPPLY]

    # models and supply under the DUT, the deck to the right of all three
    longest = max(len(net) for net in nets.values())
    corner_y = DUT_PLACE[1] + height + 2 * STUB + LETTER * longest + 100
    code_x = _grid(DUT_PLACE[0] + max(width + 2 * STUB + 2 * LETTER * longest, CODE_LETTER * max(map(len, supply))) + 100)
    code = "\n".join(line.rstrip() for line in [title if title.startswith("*") else f"* {title}", *rest])
    return _environment().get_template("testbench.sch.j2").render(
        bench=name, source=source, dut=instance, marker=MARKER, code=escape(code), code_x=code_x, code_y=DUT_PLACE[1],
        process=corner["process"], supply=escape("\n".join(supply)),
        corner_x=DUT_PLACE[0], corner_y=corner_y, supply_y=corner_y + 200)


def marker_text():
    return _environment().get_template("deck_net.sym.j2").render()


def emit(out_dir, sizes_path=netlists.SIZES, arch=None, benches=BENCHES):
    """Every cell's symbol and schematic, and a testbench for every bench template."""
    result = netlists.load_result(sizes_path)
    source = Path(sizes_path).name
    texts = {}
    for cell, entry in netlists.CELLS.items():
        texts[f"{cell}.sym"] = symbol_text(cell, entry["ports"])
        texts[f"{cell}.sch"] = schematic_text(entry["devices"](result), entry["ports"], source)
    names = bench_names(benches)
    if names:
        if arch is None:
            raise BenchError("the bench templates need the architecture choices")
        texts[MARKER] = marker_text()
    for template in names:
        for name, wanted in bench_variants(template):
            deck = render_bench(template, result, arch, benches, wanted)
            cell = split_deck(name, deck)[1]
            if wanted is not None and cell != wanted:
                raise BenchError(f"bench {name}: rendered for {wanted}, but its {DUT} is a {cell}")
            if template == "power":
                check_supplies(name, deck)

            # the Makefile takes the bench's name from after the cell's
            if "_" in cell:
                raise BenchError(f"bench {name}: a testbench's cell needs a name without _, not {cell}")
            texts[f"tb_{cell}_{name}.sch"] = testbench_text(name, deck, source, arch.corner(HAND_CORNER))

    # written only once every text is made, so a bad template leaves the folder as it was
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for file_name, text in texts.items():
        path = out / file_name
        path.write_text(text)
        paths.append(path)
    return paths
