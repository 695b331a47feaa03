"""Rows of devices, MIM capacitors, guard ring, ports and wiring of a drawn cell."""

from math import ceil, floor

import klayout.db as db

from vetstage.layout.primitives import (
    MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP, VIA, VIA3,
    _contact_row, _Pen, label, mim, mos, nm, poly_resistor, ring,
)
from vetstage.layout.route import PITCH, SPACE, Router, gap

# spacings in nm
DEVICE_GAP = 800
DIFF_SPACE = 270
CHANNEL = 2400
RING_MARGIN = 1500

# Magic wants met3 not joined to a plate 1.34 um from its capm (capm.11),
# which also covers the deck's 1.2 um from capm plus 0.14 (capm.2b_a).
CAP_GAP = 1900
CAP_HALO = 1220

# vias every so many columns
TAP_VIA_STEP = 4
RING_VIA_STEP = 6


def _nm_box(dbox):
    return dbox.to_itype(0.001)


def _centre(dbox):
    return round((dbox.left + dbox.right) * 500)


def _lines(low, high):
    """Indices of the grid lines from low to high, in nm."""
    return list(range(ceil(low / PITCH), floor(high / PITCH) + 1))


def _abba(count):
    return ("ABBA" * count)[:count]


class Builder:
    def __init__(self, devices, name, device_gap=DEVICE_GAP):
        self.device_gap = device_gap
        self.devices = {device.name: device for device in devices}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.pins = []
        self.keep_outs = []
        self.placed = []

    def rect(self, layer, left, bottom, right, top):
        box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    # metal up to the router
    def via1(self, x, y, along_x=False):
        """A via1 with met1 and met2 pads long in y, or in x where the met1 below runs that way."""
        self.rect(VIA, x - 75, y - 75, x + 75, y + 75)
        if along_x:
            self.rect(MET1, x - 160, y - 130, x + 160, y + 130)
        else:
            self.rect(MET1, x - 130, y - 160, x + 130, y + 160)
        return self.rect(MET2, x - 130, y - 160, x + 130, y + 160)

    def strap(self, net, xs, row, side=None, along_x=False):
        """Vias on met1 at xs, joined on met2 along a grid row and stretched to reach a column.

        side "left" or "right" makes the strap reach its column on that side only,
        clear of a neighbour on the same row.
        """
        y = row * PITCH
        for x in xs:
            self.via1(x, y, along_x)
        left, right = min(xs) - 130, max(xs) + 130
        if side == "left":
            left = min(left, floor((min(xs) - 25) / PITCH) * PITCH - 130)
        elif side == "right":
            right = max(right, ceil((max(xs) + 25) / PITCH) * PITCH + 130)
        elif ceil(left / PITCH) * PITCH > right:
            column = round((left + right) / 2 / PITCH) * PITCH
            left, right = min(left, column - 130), max(right, column + 130)
        shape = self.rect(MET2, left, y - 160, right, y + 160)
        self.pins.append((net, [(MET2, shape)]))
        return shape

    def gate_column(self, pad, flip=False):
        """The grid column nearest the middle of a gate pad, or its middle where no column fits.

        A tie goes to the left, or to the right for a mirror image.
        """
        columns = [c * PITCH for c in _lines(pad.left + 130, pad.right - 130)]
        middle = (pad.left + pad.right) // 2
        if not columns:
            return middle - middle % 5
        return min(columns, key=lambda c: (abs(c - middle), -c if flip else c))

    def gate(self, net, pad, strip_top, flip=False):
        """A via above the gate contact, on the first row clear of the strips."""
        pad = _nm_box(pad)
        row = ceil((strip_top + 300) / PITCH)
        x = self.gate_column(pad, flip)
        self.rect(MET1, x - 130, pad.bottom, x + 130, row * PITCH)
        self.strap(net, [x], row)

    # transistors
    def footprint(self, item):
        """Left edge from the device's column and width, in nm."""
        if isinstance(item, tuple):
            a = self.devices[item[0]]
            pitch = nm(a.length) + 280
            fingers = sum(self.devices[name].fingers for name in item)
            return 40, fingers * pitch + 290 + 2 * (pitch + 290 + DIFF_SPACE)
        device = self.devices[item]
        if device.kind == "res":
            return -635, 1270
        return 40, device.fingers * (nm(device.length) + 280) + 290

    def transistor(self, device, column, base, flip=False, shift=0):
        # The first strip sits 0.185 um right of a column and a grid row runs
        # 0.25 um over the diffusion's bottom edge, so that even a single
        # 0.5 um finger has a row for its vias and a free column on each side.
        x0, y0 = column * PITCH + 40 + shift, base * PITCH - 250
        drawn = mos(self.cell, device.kind[0], device.width, device.length, device.fingers,
                    x=x0 / 1000, y=y0 / 1000, nwell=False, lvt=device.kit_model.endswith("_lvt"))
        self.terminals(drawn, device.pins, y0, y0 + nm(device.width), flip)
        self.placed.append(device.name)

    def terminals(self, drawn, nets, y0, y1, flip=False):
        """Straps on the strips, the source's lowest; flip draws the mirror image.

        With an odd count of fingers the mirror image has its source on the right-hand strips.
        """
        rows = _lines(y0 + 160, y1 - 160)
        sources = [_centre(box) for box in drawn.source]
        drains = [_centre(box) for box in drawn.drain]
        sides = ("left", "right")
        if flip and len(sources) == len(drains):
            sources, drains, sides = drains, sources, ("right", "left")
        if len(rows) > 1:
            self.strap(nets["S"], sources, rows[0])
            self.strap(nets["D"], drains, rows[-1])
        else:
            self.strap(nets["S"], sources, rows[0], side=sides[0])
            self.strap(nets["D"], drains, rows[0], side=sides[1])
        strip_top = max(round(box.top * 1000) for box in drawn.source + drawn.drain)
        self.gate(nets["G"], drawn.gate[0], strip_top, flip)

    def pair(self, names, column, base, unit=2, shift=0, join_gates=False):
        """ABBA on one diffusion, each letter unit fingers, all sharing the source.

        With unit 2 each letter's fingers share a drain (AABBBBAA for four a side);
        with unit 1 the fingers themselves alternate ABBA and the end strips are
        drains of A. The dummies stand apart at DIFF_SPACE, since LVS drops a dummy
        only when its gate and both diffusions are on one net, the body's.
        """
        a, b = (self.devices[name] for name in names)
        if (a.width, a.length, a.fingers, a.pins["S"], a.pins["B"]) != (b.width, b.length, b.fingers, b.pins["S"], b.pins["B"]) \
                or unit not in (1, 2) or a.fingers % 2:
            raise ValueError(f"{a.name} and {b.name} do not interdigitate")
        if {a.kit_model, b.kit_model} != {f"{a.kind}_01v8"}:
            raise ValueError(f"{a.name} and {b.name}: a pair is drawn of standard devices only, not {a.kit_model} and {b.kit_model}")
        pitch = nm(a.length) + 280
        x0, y0 = column * PITCH + 40 + shift, base * PITCH - 250
        y1 = y0 + nm(a.width)
        pattern = _abba(2 * a.fingers // unit)
        active = x0 + pitch + 290 + DIFF_SPACE
        ends = (x0, active + unit * len(pattern) * pitch + 290 + DIFF_SPACE)
        drains = {"A": set(), "B": set()}
        tails, dummies, gates, strips = set(), [], [], []

        # dummies and pairs
        kind = a.kind[0]
        for x in ends:
            drawn = mos(self.cell, kind, a.width, a.length, 1, x=x / 1000, y=y0 / 1000, nwell=False)
            dummies.append([_centre(box) for box in drawn.source + drawn.drain])
            gates.append((a.pins["B"], drawn.gate[0]))
            strips.extend(drawn.source + drawn.drain)
        for k, letter in enumerate(pattern):
            device = a if letter == "A" else b
            drawn = mos(self.cell, kind, a.width, a.length, unit, x=(active + unit * k * pitch) / 1000, y=y0 / 1000, nwell=False)
            for box in drawn.source + drawn.drain:
                strip = round((_centre(box) - active - 145) / pitch)
                (drains[letter] if (strip + unit) % 2 else tails).add(_centre(box))
            gates.append((device.pins["G"], drawn.gate[0]))
            strips.extend(drawn.source + drawn.drain)

        # one implant across the breaks
        implant = NSDM if kind == "n" else PSDM
        self.rect(implant, ends[0], y0 - 125, ends[1] + pitch + 290, y1 + 125)

        # straps and gates
        rows = _lines(y0 + 160, y1 - 160)
        if len(rows) < 3:
            raise ValueError(f"{a.name} is too narrow for three straps")
        self.strap(a.pins["S"], sorted(tails), rows[0])
        for dummy in dummies:
            self.strap(a.pins["B"], dummy, rows[0])
        straps = {a.pins["D"]: self.strap(a.pins["D"], sorted(drains["A"]), rows[len(rows) // 2]),
                  b.pins["D"]: self.strap(b.pins["D"], sorted(drains["B"]), rows[-1])}
        strip_top = max(round(box.top * 1000) for box in strips)
        if unit == 2 and not join_gates:
            for net, pad in gates:
                self.gate(net, pad, strip_top)
        else:
            straps.update(self.gate_rows(gates, strip_top))
        self.placed.extend(names)
        return straps

    def gate_rows(self, gates, strip_top):
        """Gates too close for a strap each: one strap per net, a row each, in the order first met."""
        first = ceil((strip_top + 300) / PITCH)
        nets = list(dict.fromkeys(net for net, _ in gates))
        straps = {}
        for net, pad in gates:
            pad = _nm_box(pad)
            x = self.gate_column(pad)
            row = first + nets.index(net)
            self.rect(MET1, x - 130, pad.bottom, x + 130, row * PITCH)
            straps.setdefault(net, []).append(x)
        return {net: self.strap(net, xs, first + nets.index(net)) for net, xs in straps.items()}

    def resistor(self, device, column, base):
        x, y0 = column * PITCH, base * PITCH - 250
        drawn = poly_resistor(self.cell, device.length, x=(x - 175) / 1000, y=y0 / 1000)
        for end, pin in zip(drawn.ends, ("P", "M")):
            head = _nm_box(end)
            rows = _lines(head.bottom + 160, head.top - 160)
            self.strap(device.pins[pin], [x], rows[len(rows) // 2])
        self.placed.append(device.name)

    def body_strip(self, kind, net, left, right, base):
        """A tap under the row's diffusions, vias down to the row below."""
        y0 = base * PITCH - 250
        pen = _Pen(self.cell)
        tap_top = y0 - 270
        tap_bottom = tap_top - 290
        pen.rect(TAP, left, tap_bottom, right, tap_top)
        pen.rect(PSDM if kind == "n" else NSDM, left - 125, tap_bottom - 125, right + 125, y0 - 135)
        _, m1 = _contact_row(pen, db.Box(left + 120, tap_bottom + 60, right - 120, tap_top - 60))
        pen.rect(MET1, min(left, m1.left), m1.bottom, max(right, m1.right), m1.top)
        columns = _lines(left + 300, right - 300)
        xs = [c * PITCH for c in columns[::TAP_VIA_STEP]]
        self.strap(net, xs, base - 1)
        return tap_bottom

    def row(self, kind, items, columns, base, flipped=(), unit=2, shifts=None, join_gates=False):
        """Devices at their columns over one body tap; returns the straps of a pair in it.

        Names in flipped are drawn as mirror images, and shifts moves each device
        by so many nm off its column.
        """
        spans, body, straps = [], set(), {}
        for item, column, shift in zip(items, columns, shifts or [0] * len(items)):
            offset, width = self.footprint(item)
            offset += shift
            if isinstance(item, tuple):
                straps = self.pair(item, column, base, unit, shift, join_gates)
                body.update(self.devices[name].pins["B"] for name in item)
            elif self.devices[item].kind == "res":
                self.resistor(self.devices[item], column, base)
                continue
            else:
                device = self.devices[item]
                if device.kind != ("nfet" if kind == "n" else "pfet"):
                    raise ValueError(f"{device.name} is a {device.kind} in a row of kind {kind}")
                self.transistor(device, column, base, item in flipped, shift)
                body.add(device.pins["B"])
            spans.append((column * PITCH + offset, column * PITCH + offset + width))
        if len(body) != 1:
            raise ValueError(f"a row holds bodies on {sorted(body)}")

        # body tap and well
        left, right = min(s[0] for s in spans), max(s[1] for s in spans)
        tap_bottom = self.body_strip(kind, body.pop(), left, right, base)
        if kind == "p":
            top = max(base * PITCH - 250 + nm(self.devices[name].width)
                      for item in items for name in (item if isinstance(item, tuple) else (item,)))
            self.rect(NWELL, left - 180, tap_bottom - 180, right + 180, top + 180)
        return straps

    def columns(self, items):
        """Columns of a row packed from column 0, and its left and right edges in nm."""
        columns, right = [], None
        for item in items:
            offset, width = self.footprint(item)
            column = 0 if right is None else ceil((right + self.device_gap - offset) / PITCH)
            columns.append(column)
            right = column * PITCH + offset + width
        return columns, (self.footprint(items[0])[0], right)

    # capacitors
    def cap_columns(self, names):
        """Tab columns of the capacitors from column 0, and the row's left and right edges in nm."""
        columns, column = [], 0
        for name in names:
            columns.append(column)
            side = nm(self.devices[name].width)
            column = ceil((column * PITCH + 640 + side + CAP_GAP) / PITCH)
        last = nm(self.devices[names[-1]].width)
        return columns, (-500, columns[-1] * PITCH + 640 + last + 140)

    def capacitor(self, device, column, exit_row):
        """A MIM with its bottom plate led down from the tab and its top plate down on met4.

        Both leads end on met3 two rows under the plate, where other met3 may pass
        1.2 um clear of the plate (capm.2b_a). Returns the columns of the bottom
        and the top plate's leads.
        """
        side, length = nm(device.width), nm(device.length)
        tab = column * PITCH
        x, y = tab + 640, (exit_row + 2) * PITCH + 200
        drawn = mim(self.cell, side / 1000, length / 1000, x=x / 1000, y=y / 1000, tab=1.0)
        top_net, bottom_net = device.pins["c0"], device.pins["c1"]

        # bottom plate lead
        lead = self.rect(MET3, tab - 170, (exit_row - 1) * PITCH - 170, tab + 170, y)
        self.pins.append((bottom_net, [(MET3, lead)]))

        # top plate lead
        land = floor((x + side - 500) / PITCH) * PITCH
        self.rect(MET4, land - 300, exit_row * PITCH - 300, land + 300, y + 1000)
        self.rect(VIA3, land - 100, exit_row * PITCH - 100, land + 100, exit_row * PITCH + 100)
        pad = self.rect(MET3, land - 170, (exit_row - 1) * PITCH - 170, land + 170, exit_row * PITCH + 190)
        self.pins.append((top_net, [(MET3, pad)]))

        # room around the plates
        plate = _nm_box(drawn.bottom)
        self.keep_outs.append((MET3, plate, SPACE[MET3] + 20, None))
        self.keep_outs.append((MET3, _nm_box(drawn.plate).enlarged(140, 140), CAP_HALO, bottom_net))
        self.keep_outs.append((MET2, plate, 200, None))
        self.placed.append(device.name)
        return tab, land

    # frame
    def guard(self, net, symmetric=False):
        """The p+ guard ring on grid lines around all drawn so far, or symmetric about x = 0; returns its pin."""
        box = self.cell.bbox()
        if symmetric:
            box = db.Box(min(box.left, -box.right), box.bottom, max(box.right, -box.left), box.top)
        left = floor((box.left - RING_MARGIN) / PITCH)
        bottom = floor((box.bottom - RING_MARGIN) / PITCH)
        right = ceil((box.right + RING_MARGIN) / PITCH)
        top = ceil((box.top + RING_MARGIN) / PITCH)
        inner = db.DBox((left * PITCH + 415) / 1000, (bottom * PITCH + 415) / 1000,
                        (right * PITCH - 415) / 1000, (top * PITCH - 415) / 1000)
        ring(self.cell, inner)
        self.frame = (left, bottom, right, top)

        # outer edge: half the ring and its psdm
        reach = 145 + 125
        self.edge = db.Box(left * PITCH - reach, bottom * PITCH - reach, right * PITCH + reach, top * PITCH + reach)

        # vias on the bottom and top of the ring, one pin; the sides hold the ports
        shapes = []
        for column in range(left + 3, right - 2, RING_VIA_STEP):
            for row in (bottom, top):
                shapes.append((MET2, self.via1(column * PITCH, row * PITCH, along_x=True)))
        self.pins.append((net, shapes))
        return self.pins[-1]

    def ports(self, ring_pin, sides):
        """Met2 pads from the ring's outer edge, spread evenly on each side from one row to another.

        sides holds "left" and "right", each as (names, lowest row, highest row).
        """
        left, _, right, _ = self.frame
        edges = {"left": (left, self.edge.left, 185), "right": (right, self.edge.right, -185)}
        for side, (names, low, high) in sides.items():
            column, outer, inner = edges[side]
            step = (high - low) // max(1, len(names) - 1)
            x = column * PITCH
            for k, name in enumerate(names):
                y = (low + k * step) * PITCH
                pad = self.rect(MET2, outer, y - 160, x + inner, y + 160)
                label(self.cell, "met2", name, pad.to_dtype(self.layout.dbu))

                # the substrate's port lands on the ring
                if name == ring_pin[0]:
                    ring_pin[1].append((MET2, self.via1(x, y)))
                    ring_pin[1].append((MET2, pad))
                else:
                    self.pins.append((name, [(MET2, pad)]))

    # wiring
    def check_pins(self):
        shapes = [(net, layer, box) for net, group in self.pins for layer, box in group]
        for k, (net, layer, box) in enumerate(shapes):
            for other, other_layer, other_box in shapes[k + 1:]:
                if layer == other_layer and net != other and gap(box, other_box) < SPACE[layer]:
                    raise ValueError(f"pins of {net} and {other} too close at {box} and {other_box}")

    def wire(self, shielded=(), mirrored=(), axis=None, guarded=(), reach=1):
        """Route every net, those in shielded first and with no other net on the track beside them.

        With an axis, x = axis nm, the second net of each pair in mirrored is routed as the
        first's mirror image, every other net as its own mirror image as far as its pins
        allow, and nothing else comes within reach tracks of the nets in guarded.
        """
        left, bottom, right, top = self.frame
        router = Router(db.Box(left * PITCH, bottom * PITCH, right * PITCH, top * PITCH))
        for net, shapes in self.pins:
            router.pin(net, shapes)
        for layer, box, space, allow in self.keep_outs:
            router.keep_out(layer, box, space, allow)
        router.shield(shielded)
        if axis is not None:
            router.mirror(mirrored, axis)
        router.settle()
        router.guard(guarded, reach)
        boxes = {}
        for net, shapes in self.pins:
            for _, box in shapes:
                boxes.setdefault(net, db.Box())
                boxes[net] += box
        nets = sorted(router.pins, key=lambda net: (net not in shielded, boxes[net].width() + boxes[net].height()))
        router.route(nets)
        router.draw(self.cell)

    def missing(self):
        return sorted(set(self.devices) - set(self.placed))


def substrate(devices):
    """The one net of every nfet body, which the guard ring ties."""
    nets = {device.pins["B"] for device in devices if device.kind == "nfet"}
    if len(nets) != 1:
        raise ValueError(f"nfet bodies on {sorted(nets)}")
    return nets.pop()
