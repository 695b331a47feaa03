"""Layout of the comparator."""

from math import ceil, floor

import klayout.db as db

from vetstage import netlists
from vetstage.layout.builder import Builder, substrate
from vetstage.layout.primitives import LABEL, MET2, MET3, VIA2
from vetstage.layout.route import PITCH, SPACE

# Rows from the bottom. Each names the P side from the outside in and then the middle;
# the N side is the mirror image of the P side about the input pair's axis, x = 0. The
# pair is the top row, beside the threshold capacitors, and every device on gp or p lies
# in it or in the row under it.
ROWS = [
    ("p", ["LBPA", "LBPB"], ["ARPA", "ARPB", "ABPA", "ABPB", "CKPA", "CKPB"]),
    ("n", ["LBNA", "LBNB"], ["ARNA", "ARNB", "ABNA", "ABNB", "CKNA", "CKNB"]),
    ("n", ["SIPN", "SRPN", "IXN"], ["MT"]),
    ("p", ["SIPP", "SRPP", "SCPP", "MRP", "IXP", "MRX", "M3P"], []),
    ("n", ["SCPN", "M2P"], [("M1P", "M1N")]),
]
MIRROR = {
    "SIPN": "SINN", "SRPN": "SRNN", "SCPN": "SCNN", "M2P": "M2N",
    "SIPP": "SINP", "SRPP": "SRNP", "SCPP": "SCNP", "MRP": "MRQ", "MRX": "MRY", "M3P": "M3N",
    "IXN": "IYN", "LBNA": "LDNA", "LBNB": "LDNB", "IXP": "IYP", "LBPA": "LDPA", "LBPB": "LDPB",
}
NETS = {"VINP": "VINN", "REFP": "REFN", "bp": "bn", "gp": "gn", "p": "q", "x": "y", "xb": "yb", "db": "D", "lbm": "ldm"}

# The latch inputs float through phase 1, and a clock that couples 0.1 fF more into one of
# them than into the other moves the offset by about 4 mV. So the N side of each of these
# nets is routed as the mirror image of the P side (x and y only up to where they cross to
# the latch gates), every other net as its own mirror image as far as its pins allow, no
# net runs beside the StrongARM's nodes where it can go round, and no part of a route that
# is not mirrored comes within REACH tracks of gp and gn.
SHIELDED = ["gp", "gn", "p", "q", "x", "y"]
MIRRORED = [("gp", "gn"), ("p", "q"), ("x", "y"), ("bp", "bn"), ("VINP", "VINN"), ("REFP", "REFN")]
GUARDED = ["gp", "gn"]
REACH = 2

# Threshold capacitors in one row, P N N P, all the same way round. Under them the four
# plates run on met2 buses of one length, the top plates between their own bottom plates.
CAPS = ["CP0", "CN0", "CN1", "CP1"]
BUSES = ["bp", "gp", "gn", "bn"]

# The pair's drains and gates, and the plates' buses, reach the router only through met3
# stubs at mirrored columns, each crossing the other side's strap or bus once. The drains'
# stubs run down, towards the reset and latch devices, the gates' up to the capacitors.
PAIR_STUBS = {"p": (2, "down"), "gp": (1, "up")}
BUS_STUBS = {"gp": 4, "bp": 8}

# room between devices and between rows for the router
GAP = 1600
CHANNEL = 3200
BUS_CHANNEL = 2400

# Ports up each side from the bottom, a P-side port level with its N-side one, and all
# of them low, away from the latch inputs.
PORTS = {
    "left": ["VSS", "VINP", "REFP", "PHI1", "PHI2", "PHI1E", "VCM"],
    "right": ["VDD", "VINN", "REFN", "PHI1B", "PHI2B", "D"],
}


def _mirrored(net):
    for a, b in NETS.items():
        if net in (a, b):
            return b if net == a else a
    return net


def _check_mirror(devices):
    for left, right in MIRROR.items():
        a, b = devices[left], devices[right]
        wanted = {pin: _mirrored(net) for pin, net in a.pins.items()}
        if b.pins != wanted or (a.kind, a.width, a.length, a.fingers) != (b.kind, b.width, b.length, b.fingers):
            raise ValueError(f"{right} is not the mirror image of {left}")


def _place(left):
    """Column and shift in nm that put an item's diffusion at left (nm)."""
    column = floor((left - 40) / PITCH)
    return column, left - 40 - column * PITCH


def _columns(builder, left, middle):
    """Columns and shifts of a row whose middle is centred on x = 0 and whose N side mirrors the P side.

    The pair sits exactly on the axis, any other middle on the grid nearest it.
    """
    places = []
    if len(middle) == 1 and isinstance(middle[0], tuple):
        _, width = builder.footprint(middle[0])
        places.append(_place(-(width // 2)))
        inner = -(width // 2)
    elif middle:
        columns, (low, high) = builder.columns(middle)
        shift = round(-(low + high) / 2 / PITCH)
        places += [(column + shift, 0) for column in columns]
        inner = low + shift * PITCH
        if high + shift * PITCH > -inner:
            inner = -(high + shift * PITCH)
    else:
        inner = -(GAP // 2)

    # P side from the middle out, on the grid, then its exact mirror image
    sides, edge = [], inner
    for name in reversed(left):
        offset, width = builder.footprint(name)
        column = floor((edge - GAP - offset - width) / PITCH)
        sides.insert(0, (column, offset, width))
        edge = column * PITCH + offset
    images = [_place(-(column * PITCH + offset + width)) for column, offset, width in reversed(sides)]
    return [(column, 0) for column, _, _ in sides] + places + images


def _via2(builder, x, y):
    """A via2 with pads that enclose it by 0.085 um on every side, wherever the wires end."""
    builder.rect(VIA2, x - 100, y - 100, x + 100, y + 100)
    builder.rect(MET2, x - 185, y - 160, x + 185, y + 160)
    builder.rect(MET3, x - 185, y - 185, x + 185, y + 185)


def _unpin(builder, net, shape, layer):
    """Take a shape of net out of the router's pins and keep every route clear of it."""
    builder.pins = [(owner, [(kind, box) for kind, box in group if (owner, kind, box) != (net, layer, shape)])
                    for owner, group in builder.pins]
    builder.pins = [(owner, group) for owner, group in builder.pins if group]
    builder.keep_outs.append((layer, shape, SPACE[layer], None))


def _stubs(builder, straps, base):
    """Straps of the pair's drains and gates made one length, each pair of nets given mirrored met3 stubs.

    base is the pair's row; a stub running down ends two rows under it.
    """
    for net, (column, way) in PAIR_STUBS.items():
        partner = _mirrored(net)
        reach = max([column * PITCH + 185] + [max(-straps[name].left, straps[name].right) for name in (net, partner)])
        if way == "up":
            bottom = min(straps[net].bottom, straps[partner].bottom)
            top = max(box.top for box in straps.values()) + 2 * PITCH
        else:
            bottom = (base - 2) * PITCH - 170
            top = max(straps[net].top, straps[partner].top)
        for name, x in ((net, -column * PITCH), (partner, column * PITCH)):
            strap = straps[name]
            _unpin(builder, name, strap, MET2)
            extended = builder.rect(MET2, -reach, strap.bottom, reach, strap.top)
            builder.keep_outs.append((MET2, extended, SPACE[MET2], None))
            _via2(builder, x, (strap.bottom + strap.top) // 2)
            stub = builder.rect(MET3, x - 170, bottom, x + 170, top)
            builder.pins.append((name, [(MET3, stub)]))


def _buses(builder, leads, exit_row):
    """Each plate's lead down to the lowest bus with a via2 on its own, and the four buses of one length.

    The buses meet the router only through their stubs, which are mirror images.
    """
    rows = {net: exit_row - 2 - k for k, net in enumerate(BUSES)}
    bottom = min(rows.values()) * PITCH - 170
    for net, x in leads:
        shape = builder.rect(MET3, x - 170, bottom, x + 170, (exit_row - 1) * PITCH)
        builder.keep_outs.append((MET3, shape, SPACE[MET3], None))
        _via2(builder, x, rows[net] * PITCH)
    left = min(x for _, x in leads) - 185
    right = max(x for _, x in leads) + 185
    layer = builder.layout.layer(MET2[0], LABEL)
    for net, row in rows.items():
        shape = builder.rect(MET2, left, row * PITCH - 160, right, row * PITCH + 160)

        # the pair's gate nets are named for vetstage check-layout
        builder.cell.shapes(layer).insert(db.Text(net, (left + right) // 2, row * PITCH))
        builder.keep_outs.append((MET2, shape, SPACE[MET2], None))
        column = BUS_STUBS.get(net) or BUS_STUBS[_mirrored(net)]
        x = -column * PITCH if net in BUS_STUBS else column * PITCH
        _via2(builder, x, row * PITCH)
        stub = builder.rect(MET3, x - 170, (min(rows.values()) - 1) * PITCH - 170, x + 170, max(rows.values()) * PITCH + 170)
        builder.pins.append((net, [(MET3, stub)]))

    # The leads are not mirror images, since the capacitors all face one way, so a wire
    # among them couples more into one plate net than into its partner. Keep every route
    # out from the lowest bus up to the plates, leaving only the stubs' lowest nodes open.
    reach = max(abs(x) for _, x in leads) + PITCH
    area = db.Box(-reach, min(rows.values()) * PITCH - 200, reach, builder.cell.bbox().top)
    for layer in (MET2, MET3):
        builder.keep_outs.append((layer, area, 0, None))


def draw(devices=None):
    """The comparator cell drawn and wired from the device list."""
    devices = devices if devices is not None else netlists.CELLS["comparator"]["devices"](netlists.load_result())
    ports = sorted(name for names in PORTS.values() for name in names)
    if ports != sorted(name for name, _ in netlists.COMPARATOR_PORTS):
        raise ValueError(f"PORTS places {ports}, not the ports of the comparator")
    builder = Builder(devices, "comparator", GAP)
    placed = {name for _, left, middle in ROWS for item in left + middle for name in (item if isinstance(item, tuple) else (item,))}
    absent = sorted((placed | set(MIRROR.values()) | set(CAPS)) - set(builder.devices))
    if absent:
        raise ValueError(f"the device list has no {', '.join(absent)}")
    _check_mirror(builder.devices)

    # transistor rows about the pair's axis
    base, straps, switch_row, pair_row = 0, {}, None, None
    for kind, left, middle in ROWS:
        if "SIPP" in left:
            switch_row = base
        if any(isinstance(item, tuple) for item in middle):
            pair_row = base
        items = left + middle + [MIRROR[name] for name in reversed(left)]
        columns, shifts = zip(*_columns(builder, left, middle))
        straps.update(builder.row(kind, items, columns, base, set(MIRROR.values()), 2, shifts, join_gates=True))
        base = ceil((builder.cell.bbox().top + CHANNEL + 990) / PITCH)
    _stubs(builder, {net: straps[net] for name in PAIR_STUBS for net in (name, _mirrored(name))}, pair_row)

    # capacitors and their buses
    exit_row = ceil((builder.cell.bbox().top + BUS_CHANNEL) / PITCH) + len(BUSES) + 1
    columns, (left, right) = builder.cap_columns(CAPS)
    shift = round(-(left + right) / 2 / PITCH)
    leads = []
    for name, column in zip(CAPS, columns):
        device = builder.devices[name]
        tab, land = builder.capacitor(device, column + shift, exit_row)
        leads += [(device.pins["c1"], tab), (device.pins["c0"], land)]
        for net, group in builder.pins[-2:]:
            _unpin(builder, net, group[0][1], MET3)
    _buses(builder, leads, exit_row)
    if builder.missing():
        raise ValueError(f"devices without a place: {builder.missing()}")

    # guard ring, ports and wires
    ring_pin = builder.guard(substrate(devices), symmetric=True)
    _, bottom, _, _ = builder.frame
    low, step = bottom + 3, (switch_row - 2 - bottom - 3) // (len(PORTS["left"]) - 1)
    builder.ports(ring_pin, {side: (names, low, low + (len(names) - 1) * step) for side, names in PORTS.items()})
    builder.check_pins()
    builder.wire(SHIELDED, MIRRORED, 0, GUARDED, REACH)
    return builder.layout


def write(path, devices=None):
    layout = draw(devices)
    layout.write(str(path))
    return path
