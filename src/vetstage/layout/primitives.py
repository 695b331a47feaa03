"""SKY130 device primitives drawn with klayout.db from the design rules."""

from dataclasses import dataclass, field

import klayout.db as db

# GDS layers (number, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON1 = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
POLYRES = (66, 13)
LVTN = (125, 44)

LABEL = 5
PIN = 16

METALS = {"li1": LI1, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
ORDER = ["li1", "met1", "met2", "met3", "met4"]

GRID = 5

# Metal rules in nm: min width, min area (nm2)
_METAL_RULES = {
    "li1": (170, 56100),
    "met1": (140, 83000),
    "met2": (140, 67600),
    "met3": (300, 240000),
    "met4": (300, 240000),
}

# Cut rules in nm, keyed by the metal below: layer, size, space,
# (all-round, one-axis) enclosure by the metal below, the same by the metal above
_CUT_RULES = {
    "li1": (MCON, 170, 190, (0, 0), (30, 60)),
    "met1": (VIA, 150, 170, (55, 85), (55, 85)),
    "met2": (VIA2, 200, 200, (40, 85), (65, 65)),
    "met3": (VIA3, 200, 200, (60, 90), (65, 65)),
}


@dataclass
class Mos:
    box: db.DBox
    source: list = field(default_factory=list)
    drain: list = field(default_factory=list)
    gate: list = field(default_factory=list)
    body: list = field(default_factory=list)


@dataclass
class Ring:
    box: db.DBox
    inner: db.DBox
    metal: list = field(default_factory=list)


@dataclass
class Stack:
    box: db.DBox
    shapes: dict = field(default_factory=dict)


@dataclass
class Mim:
    box: db.DBox
    bottom: db.DBox
    top: db.DBox
    plate: db.DBox


@dataclass
class Resistor:
    box: db.DBox
    ends: tuple
    body: db.DBox


def nm(value):
    """Microns to nm, refusing values off the 5 nm grid."""
    n = round(value * 1000)
    if abs(n - value * 1000) > 1e-6 or n % GRID:
        raise ValueError(f"{value} um is not on the {GRID} nm grid")
    return n


def _floor(n):
    return n - n % GRID


def _ceil(n):
    return -_floor(-n)


class _Pen:
    """Draws rectangles in nm into one cell and keeps their bounding box."""

    def __init__(self, cell):
        layout = cell.layout()
        if abs(layout.dbu - 0.001) > 1e-12:
            raise ValueError("the layout must use a 0.001 um database unit")
        self.cell = cell
        self.layout = layout
        self.bbox = db.Box()

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        self.bbox += box
        return box

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)
        self.bbox += region.bbox()

    def dbox(self, box=None):
        return (box if box is not None else self.bbox).to_dtype(self.layout.dbu)


def _cuts(lo, hi, size, space):
    """Starts of the most cuts that fit in [lo, hi], centred on the 5 nm grid."""
    count = max(1, (hi - lo + space) // (size + space))
    used = count * size + (count - 1) * space
    start = lo + _floor((hi - lo - used) // 2)
    return [start + i * (size + space) for i in range(count)]


def _cut_grid(pen, layer, box, size, space):
    xs = _cuts(box.left, box.right, size, space)
    ys = _cuts(box.bottom, box.top, size, space)
    for x in xs:
        for y in ys:
            pen.rect(layer, x, y, x + size, y + size)
    return db.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def _grow_to_rules(box, name):
    """Grow a metal box about its centre until it meets width and area."""
    width, area = _METAL_RULES[name]
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if right - left < width:
        extra = _ceil((width - (right - left) + 1) // 2)
        left, right = left - extra, right + extra
    if top - bottom < width:
        extra = _ceil((width - (top - bottom) + 1) // 2)
        bottom, top = bottom - extra, top + extra
    while (right - left) * (top - bottom) < area:
        if right - left <= top - bottom:
            left, right = left - GRID, right + GRID
        else:
            bottom, top = bottom - GRID, top + GRID
    return db.Box(left, bottom, right, top)


def _enclose(metal, cuts, enclosure):
    """Grow metal to enclose a cut array: all round, and fully on one axis."""
    around, axis = enclosure
    left = min(metal.left, cuts.left - around)
    bottom = min(metal.bottom, cuts.bottom - around)
    right = max(metal.right, cuts.right + around)
    top = max(metal.top, cuts.top + around)
    x_ok = cuts.left - left >= axis and right - cuts.right >= axis
    y_ok = cuts.bottom - bottom >= axis and top - cuts.top >= axis
    if not (x_ok or y_ok):
        if right - left >= top - bottom:
            left, right = min(left, cuts.left - axis), max(right, cuts.right + axis)
        else:
            bottom, top = min(bottom, cuts.bottom - axis), max(top, cuts.top + axis)
    return db.Box(left, bottom, right, top)


def via_stack(cell, x, y, bottom="li1", top="met4", w=0.0, h=0.0):
    """Cuts and metal pads from bottom up to top, centred on (x, y).

    w and h size the footprint; every level fills it with as many cuts as fit.
    """
    first, last = ORDER.index(bottom), ORDER.index(top)
    if first >= last:
        raise ValueError(f"no cut from {bottom} up to {top}")
    pen = _Pen(cell)
    cx, cy = nm(x), nm(y)
    half_w, half_h = _ceil(round(w * 1000) // 2), _ceil(round(h * 1000) // 2)

    # cut arrays
    arrays = {}
    for name in ORDER[first:last]:
        layer, size, space, below, above = _CUT_RULES[name]
        inset = max(below[0], above[0])
        reach_x = max(half_w - inset, size // 2)
        reach_y = max(half_h - inset, size // 2)
        area = db.Box(cx - reach_x, cy - reach_y, cx + reach_x, cy + reach_y)
        arrays[name] = _cut_grid(pen, layer, area, size, space)

    # metal pads
    shapes = {}
    for index in range(first, last + 1):
        name = ORDER[index]
        metal = db.Box(cx - half_w, cy - half_h, cx + half_w, cy + half_h)
        if index < last:
            metal = _enclose(metal, arrays[name], _CUT_RULES[name][3])
        if index > first:
            below = ORDER[index - 1]
            metal = _enclose(metal, arrays[below], _CUT_RULES[below][4])
        metal = _grow_to_rules(metal, name)
        shapes[name] = pen.dbox(pen.rect(METALS[name], metal.left, metal.bottom, metal.right, metal.top))
    return Stack(pen.dbox(), shapes)


def _contact_row(pen, box, horizontal=True):
    """licon, li1, mcon and met1 over a contact area whose long side runs one way."""
    licon = _cut_grid(pen, LICON1, box, 170, 170)
    if horizontal:
        li = db.Box(licon.left - 80, licon.bottom, licon.right + 80, licon.top)
    else:
        li = db.Box(licon.left, licon.bottom - 80, licon.right, licon.top + 80)
    li = _grow_to_rules(li, "li1")
    pen.rect(LI1, li.left, li.bottom, li.right, li.top)
    mcon = _cut_grid(pen, MCON, li, 170, 190)
    if horizontal:
        m1 = db.Box(mcon.left - 60, mcon.bottom - 30, mcon.right + 60, mcon.top + 30)
    else:
        m1 = db.Box(mcon.left - 30, mcon.bottom - 60, mcon.right + 30, mcon.top + 60)
    return licon, m1


def mos(cell, kind, w, l, fingers=1, x=0.0, y=0.0, tap=False, nwell=True, lvt=False):
    """sky130_fd_pr__nfet_01v8 (kind "n") or pfet_01v8 (kind "p"), or with lvt their low-VT models.

    (x, y) is the lower left corner of the diffusion. w is per finger.
    Strips run S D S D ... from the left; the gate bar lies above the
    diffusion and the body tap, if any, below it. A pfet with nwell draws its
    own well and always has its n-tap. A low-VT device is covered by lvtn,
    which encloses the diffusion by 0.18 um (lvtn.4b); its gates are at least
    0.35 um long (poly.1b), and a standard device must stay 0.36 um clear of the lvtn.
    """
    if kind not in ("n", "p"):
        raise ValueError("kind is 'n' or 'p'")
    width, length, x0, y0 = nm(w), nm(l), nm(x), nm(y)
    if width < 420 or length < 150 or fingers < 1:
        raise ValueError("a device needs w >= 0.42, l >= 0.15 and one finger")
    if lvt and length < 350:
        raise ValueError("a low-VT device needs l >= 0.35 (poly.1b)")
    own_well = kind == "p" and nwell
    tap = tap or own_well
    pen = _Pen(cell)
    result = Mos(db.DBox())

    # diffusion and implant
    pitch = length + 280
    centres = [x0 + 145 + i * pitch for i in range(fingers + 1)]
    x1 = centres[-1] + 145
    y1 = y0 + width
    pen.rect(DIFF, x0, y0, x1, y1)
    implant = NSDM if kind == "n" else PSDM
    tap_top = y0 - 270
    implant_bottom = y0 - 135 if tap else y0 - 125
    pen.rect(implant, x0 - 125, implant_bottom, x1 + 125, y1 + 125)

    # source and drain strips
    for i, centre in enumerate(centres):
        area = db.Box(centre - 85, y0 + 60, centre + 85, y1 - 60)
        _, m1 = _contact_row(pen, area, horizontal=False)
        m1 = pen.rect(MET1, centre - 130, min(y0, m1.bottom), centre + 130, max(y1, m1.top))
        (result.source if i % 2 == 0 else result.drain).append(pen.dbox(m1))

    # gate fingers and bar
    bar_bottom = y1 + 250
    bar_top = bar_bottom + 270
    gates = [centre + 140 for centre in centres[:-1]]
    for left in gates:
        pen.rect(POLY, left, y0 - 130, left + length, bar_bottom)
    bar_left, bar_right = gates[0], gates[-1] + length
    if bar_right - bar_left < 330:
        extra = _ceil((330 - (bar_right - bar_left)) // 2)
        bar_left, bar_right = bar_left - extra, bar_right + extra
    pen.rect(POLY, bar_left, bar_bottom, bar_right, bar_top)
    licon, m1 = _contact_row(pen, db.Box(bar_left + 80, bar_bottom + 50, bar_right - 80, bar_top - 50))
    pen.rect(NPC, licon.left - 100, licon.bottom - 100, licon.right + 100, licon.top + 100)
    m1 = db.Box(min(m1.left, bar_left), m1.bottom, max(m1.right, bar_right), m1.top)
    m1 = _grow_to_rules(m1, "met1")
    result.gate.append(pen.dbox(pen.rect(MET1, m1.left, m1.bottom, m1.right, m1.top)))

    # body tap
    if tap:
        tap_bottom = tap_top - 290
        pen.rect(TAP, x0, tap_bottom, x1, tap_top)
        pen.rect(PSDM if kind == "n" else NSDM, x0 - 125, tap_bottom - 125, x1 + 125, y0 - 135)
        _, m1 = _contact_row(pen, db.Box(x0 + 120, tap_bottom + 60, x1 - 120, tap_top - 60))
        m1 = pen.rect(MET1, min(x0, m1.left), m1.bottom, max(x1, m1.right), m1.top)
        result.body.append(pen.dbox(m1))

    if lvt:
        pen.rect(LVTN, x0 - 180, y0 - 180, x1 + 180, y1 + 180)

    # well
    if own_well:
        pen.rect(NWELL, x0 - 180, tap_top - 290 - 180, x1 + 180, y1 + 180)

    result.box = pen.dbox()
    return result


def ring(cell, box, kind="p", width=0.29, space=0.27, well_filled=False):
    """A closed tap ring with licon, li1 and met1, its inner edge space from box.

    kind "p" is a p-tap in psdm; kind "n" an n-tap in nsdm with its own nwell,
    a band over the ring or, with well_filled, a plate over the ring and all inside.
    The band reaches 0.275 um inside a 0.29 um ring, so keep n-diffusion 0.34 um
    beyond that.
    """
    if kind not in ("n", "p"):
        raise ValueError("kind is 'n' or 'p'")
    pen = _Pen(cell)
    band = nm(width)
    gap = nm(space)
    inner = db.Box(
        _floor(round(box.left * 1000)) - gap,
        _floor(round(box.bottom * 1000)) - gap,
        _ceil(round(box.right * 1000)) + gap,
        _ceil(round(box.top * 1000)) + gap,
    )
    outer = inner.enlarged(band, band)

    def annulus(grow_out, grow_in):
        shape = db.Region(outer.enlarged(grow_out, grow_out))
        if grow_in is not None:
            shape -= db.Region(inner.enlarged(-grow_in, -grow_in))
        return shape

    pen.region(TAP, annulus(0, 0))
    pen.region(PSDM if kind == "p" else NSDM, annulus(125, 125))
    if kind == "n":
        # a bare well band must still be 0.84 um wide (nwell.1)
        well = max(180, _ceil((840 - band + 1) // 2))
        pen.region(NWELL, annulus(well, None if well_filled else well))

    # contacts along each side
    sides = [
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for n, side in enumerate(sides):
        if n < 2:
            area = db.Box(side.left + 120, side.bottom + 60, side.right - 120, side.top - 60)
        else:
            area = db.Box(side.left + 60, side.bottom + 130, side.right - 60, side.top - 130)
        _cut_grid(pen, LICON1, area, 170, 170)
        _cut_grid(pen, MCON, area, 170, 190)
    pen.region(LI1, annulus(0, 0))
    pen.region(MET1, annulus(0, 0))
    metal = [pen.dbox(side) for side in sides]
    return Ring(pen.dbox(), pen.dbox(inner), metal)


def mim(cell, w, l, x=0.0, y=0.0, tab=1.0):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um, capm lower left at (x, y).

    The met3 bottom plate reaches tab um further left of its 0.14 margin, where
    a caller can drop via3 to the bottom plate: 0.14 um clear of capm, with its
    met4 0.4 um clear of the top plate's.
    """
    width, length, x0, y0 = nm(w), nm(l), nm(x), nm(y)
    if width < 1000 or length < 1000:
        raise ValueError("capm is at least 1 um wide")
    pen = _Pen(cell)
    plate = pen.rect(CAPM, x0, y0, x0 + width, y0 + length)
    bottom = pen.rect(MET3, x0 - 140 - nm(tab), y0 - 140, x0 + width + 140, y0 + length + 140)
    cuts = _cut_grid(pen, VIA3, plate.enlarged(-140, -140), 200, 200)
    top = pen.rect(MET4, cuts.left - 65, cuts.bottom - 65, cuts.right + 65, cuts.top + 65)
    return Mim(pen.dbox(), pen.dbox(bottom), pen.dbox(top), pen.dbox(plate))


def poly_resistor(cell, length, x=0.0, y=0.0):
    """sky130_fd_pr__res_high_po_0p35 running up from (x, y), the lower left of its poly.

    length is the body between the heads, the length that Magic extracts.
    """
    body, x0, y0 = nm(length), nm(x), nm(y)
    pen = _Pen(cell)
    head = 2160
    x1 = x0 + 350
    top = y0 + 2 * head + body
    pen.rect(POLY, x0, y0, x1, top)
    body_box = pen.rect(POLYRES, x0, y0 + head, x1, y0 + head + body)

    # heads
    ends = []
    for start in (y0, top - head):
        pen.rect(LICON1, x0 + 80, start + 80, x1 - 80, start + head - 80)
        pen.rect(LI1, x0, start, x1, start + head)
        mcon = _cut_grid(pen, MCON, db.Box(x0, start, x1, start + head), 170, 190)
        m1 = pen.rect(MET1, x0, mcon.bottom - 60, x1, mcon.top + 60)
        ends.append(pen.dbox(m1))

    # markers: rpm is at least 1.27 um wide
    margin = max(200, _ceil((1270 - 350 + 1) // 2))
    marker = db.Box(x0 - margin, y0 - 200, x1 + margin, top + 200)
    for layer in (RPM, PSDM, NPC):
        pen.rect(layer, marker.left, marker.bottom, marker.right, marker.top)
    return Resistor(pen.dbox(), tuple(ends), pen.dbox(body_box))


def label(cell, layer, text, box):
    """A pin shape and a text label on a metal, as Magic reads a port."""
    number = (METALS[layer] if isinstance(layer, str) else layer)[0]
    layout = cell.layout()
    dbox = box if isinstance(box, db.DBox) else db.DBox(*box)
    cell.shapes(layout.layer(number, PIN)).insert(dbox)
    cell.shapes(layout.layer(number, LABEL)).insert(db.DText(text, dbox.center().x, dbox.center().y))
