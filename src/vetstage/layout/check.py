"""Layout rules that the kit's decks do not see: guard ring, dummies, centroid."""

from fractions import Fraction
from pathlib import Path

import klayout.db as db

from vetstage import netlists
from vetstage.layout import primitives


class LayoutError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{path}: no cell named {cell_name}")
    return layout, layout.cell(cell_name)


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def guard_ring(layout, cell):
    """Returns the p+ ring's outline, or raises when no closed ring holds every device."""
    taps = _region(layout, cell, primitives.TAP) & _region(layout, cell, primitives.PSDM)
    diffusion = _region(layout, cell, primitives.DIFF)
    if diffusion.is_empty():
        raise LayoutError(f"{cell.name}: no device diffusion to guard")

    for polygon in taps.merged().each():
        if polygon.holes() == 0:
            continue
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (diffusion - inside).is_empty():
                return polygon
    raise LayoutError(f"{cell.name}: guard ring open or missing (no closed p+ tap ring around every device)")


# gate nets of each cell's input pair, as labelled in its layout
PAIRS = {"resamp": ("INP", "INN"), "comparator": ("gp", "gn")}

# conductors from poly and diffusion up, each joined to the next by the cut between them;
# via3 over capm lands on a MIM's top plate, not on the met3 under it
_STACK = [
    (primitives.LI1, primitives.MCON, primitives.MET1),
    (primitives.MET1, primitives.VIA, primitives.MET2),
    (primitives.MET2, primitives.VIA2, primitives.MET3),
    (primitives.CAPM, primitives.VIA3, primitives.MET4),
]
_METALS = [primitives.LI1, primitives.MET1, primitives.MET2, primitives.MET3, primitives.MET4]


class _Nets:
    """Connectivity of a flat cell from poly and diffusion to met4, with the metals' labels."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.name = cell.name
        self.layers = {}
        for layer in {primitives.DIFF, primitives.TAP, primitives.POLY, primitives.LICON1,
                      *(layer for step in _STACK for layer in step)}:
            self.layers[layer] = self.l2n.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}")
        self.layers["sd"] = self.layers[primitives.DIFF] - self.layers[primitives.POLY]
        self.l2n.register(self.layers["sd"], "sd")
        self.layers["via3"] = self.layers[primitives.VIA3] - self.layers[primitives.CAPM]
        self.l2n.register(self.layers["via3"], "via3_off_capm")
        contact = self.layers[primitives.LICON1]
        for layer in (self.layers["sd"], self.layers[primitives.TAP], self.layers[primitives.POLY]):
            self.l2n.connect(layer)
            self.l2n.connect(layer, contact)
        self.l2n.connect(contact, self.layers[primitives.LI1])
        self.l2n.connect(self.layers["via3"])
        self.l2n.connect(self.layers[primitives.MET3], self.layers["via3"])
        self.l2n.connect(self.layers["via3"], self.layers[primitives.MET4])
        for below, cut, above in _STACK:
            for layer in (below, cut, above):
                self.l2n.connect(self.layers[layer])
            self.l2n.connect(self.layers[below], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[above])

        # labels on each metal's label layer
        self.labels = []
        for metal in _METALS:
            index = layout.find_layer(metal[0], primitives.LABEL)
            if index is None:
                continue
            texts = self.l2n.make_text_layer(index, f"{metal[0]}_label")
            self.l2n.connect(self.layers[metal], texts)
            for text in db.Texts(cell.begin_shapes_rec(index)).each():
                self.labels.append((text.string, metal, text.position()))
        self.l2n.extract_netlist()

    def at(self, layer, point):
        """The cluster of the net on layer at point, or None where nothing is drawn."""
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def on(self, layer, within):
        """The clusters of every net with a shape on layer inside the region within."""
        circuit = self.l2n.netlist().circuit_by_name(self.name)
        return {net.cluster_id for net in circuit.each_net()
                if not (self.l2n.shapes_of_net(net, self.layers[layer]) & within).is_empty()}

    def named(self, name):
        found = {self.at(metal, point) for text, metal, point in self.labels if text == name}
        found.discard(None)
        if not found:
            raise LayoutError(f"no label {name} on a drawn metal")
        if len(found) > 1:
            raise LayoutError(f"labels {name} on {len(found)} separate nets")
        return found.pop()


def _runs(letters):
    runs = []
    for letter in letters:
        if runs and runs[-1][0] == letter:
            runs[-1][1] += 1
        else:
            runs.append([letter, 1])
    return [count for _, count in runs]


def interdigitation(layout, cell):
    """Returns the input pair's fingers left to right (A, B, and - for a dummy), or raises.

    The fingers are the gates (poly over diffusion) on the two nets that PAIRS names.
    They must run ABBA in units of one or more fingers, u 2u ... 2u u, and the next
    finger out at each end must be a dummy. A dummy is as wide and long as the pair's
    fingers, its gate and both diffusions are on the net of a p+ tap, and its centre
    is at most two of the pair's finger pitches from the end finger's.
    """
    if cell.name not in PAIRS:
        raise LayoutError(f"{cell.name}: no input pair is known for this cell")
    nets = _Nets(layout, cell)
    try:
        wanted = {nets.named(name): letter for name, letter in zip(PAIRS[cell.name], "AB")}
    except LayoutError as error:
        raise LayoutError(f"{cell.name}: input pair not found ({error})") from None
    if len(wanted) != 2:
        raise LayoutError(f"{cell.name}: both gate nets of the input pair are one net")

    # every gate, and the pair's
    gates = []
    for polygon in (_region(layout, cell, primitives.DIFF) & _region(layout, cell, primitives.POLY)).each():
        box = polygon.bbox()
        gates.append((box, wanted.get(nets.at(primitives.POLY, box.center()))))
    fingers = [(box, letter) for box, letter in gates if letter]
    for name, letter in zip(PAIRS[cell.name], "AB"):
        if letter not in {found for _, found in fingers}:
            raise LayoutError(f"{cell.name}: no finger of the input pair has its gate on {name}")
    spans = {(box.bottom, box.top, box.width()) for box, _ in fingers}
    if len(spans) != 1:
        raise LayoutError(f"{cell.name}: the input pair's fingers differ in width, length or row")
    bottom, top, length = spans.pop()

    # the row, left to right
    row = sorted(((box, letter) for box, letter in gates if box.top > bottom and box.bottom < top),
                 key=lambda item: item[0].center().x)
    places = [k for k, (_, letter) in enumerate(row) if letter]
    first, last = places[0], places[-1]
    letters = [letter for _, letter in row[first:last + 1]]
    if None in letters:
        raise LayoutError(f"{cell.name}: a gate of another net lies among the input pair's fingers")
    if letters[0] == "B":
        letters = ["A" if letter == "B" else "B" for letter in letters]
    runs = _runs(letters)
    unit = runs[0]
    if len(runs) < 3 or runs[-1] != unit or any(count != 2 * unit for count in runs[1:-1]):
        raise LayoutError(f"{cell.name}: input pair fingers run {''.join(letters)}, not ABBA")

    # dummies
    pitch = row[first + 1][0].center().x - row[first][0].center().x
    body = nets.on(primitives.TAP, _region(layout, cell, primitives.PSDM))
    for side, end, step in (("left", first, -1), ("right", last, 1)):
        place = end + step
        if not 0 <= place < len(row):
            raise LayoutError(f"{cell.name}: no dummy at the {side} end of the input pair")
        box, letter = row[place]
        middle = (box.bottom + box.top) // 2
        terminals = [nets.at(primitives.POLY, box.center()),
                     nets.at("sd", db.Point(box.left - 1, middle)), nets.at("sd", db.Point(box.right + 1, middle))]
        if letter or (box.bottom, box.top, box.width()) != (bottom, top, length) or not set(terminals) <= body:
            raise LayoutError(f"{cell.name}: no dummy at the {side} end of the input pair "
                              "(the next finger out is not a pair-sized device on the body's net)")
        if abs(box.center().x - row[end][0].center().x) > 2 * pitch:
            raise LayoutError(f"{cell.name}: the dummy at the {side} end of the input pair is more than "
                              f"two finger pitches ({2 * pitch / 1000:g} um) from it")
    return "-" + "".join(letters) + "-"


# capdac's groups of active units by the net of their bottom plates, and the summing node of their top plates
GROUPS = {"BP": ("P DAC", "SUMP"), "BN": ("N DAC", "SUMN"), "FP": ("P feedback", "SUMP"), "FN": ("N feedback", "SUMN")}
_BOTTOMS = {name: name.rstrip("0123456789") for name, _ in netlists.CAPDAC_PORTS if not name.startswith("SUM")}


def _pitch(places):
    places = sorted(set(places))
    steps = {high - low for low, high in zip(places, places[1:])}
    return steps.pop() if len(steps) == 1 else None


class _Array:
    """The capm units of capdac by grid place (column, row), each a group of GROUPS, "dummy" or "other"."""

    def __init__(self, layout, cell):
        self.name, self.dbu = cell.name, layout.dbu

        # units and grid
        plates = list(_region(layout, cell, primitives.CAPM).each())
        if not plates:
            raise LayoutError(f"{self.name}: no capm unit")
        boxes = [plate.bbox() for plate in plates]
        sizes = {(box.width(), box.height()) for box in boxes}
        if len(sizes) > 1 or not all(plate.is_box() for plate in plates):
            drawn = ", ".join(f"{width * self.dbu:g} x {height * self.dbu:g}" for width, height in sorted(sizes))
            raise LayoutError(f"{self.name}: the capm units are not rectangles of one size ({drawn} um)")
        self.size = sizes.pop()
        self.pitch = (_pitch(box.left for box in boxes), _pitch(box.bottom for box in boxes))
        if None in self.pitch:
            raise LayoutError(f"{self.name}: the capm units do not sit on one regular grid")
        left, bottom = min(box.left for box in boxes), min(box.bottom for box in boxes)

        # plates' nets
        nets = _Nets(layout, cell)
        names = {}
        for text, metal, point in nets.labels:
            names.setdefault(nets.at(metal, point), set()).add(text)
        names.pop(None, None)
        self.kinds, problems = {}, {}
        for box in boxes:
            place = ((box.left - left) // self.pitch[0], (box.bottom - bottom) // self.pitch[1])
            below = names.get(nets.at(primitives.MET3, box.center()), set())
            above = names.get(nets.at(primitives.CAPM, box.center()), set())
            groups = {_BOTTOMS[name] for name in below if name in _BOTTOMS}
            group = groups.pop() if len(groups) == 1 else None
            if group is None:
                problems[place] = f"has its bottom plate on {' and '.join(sorted(below)) or 'no labelled net'}, " \
                                  "not on one of BP0-15, BN0-15, FP, FN or VSS"
            elif group == "VSS":
                self.kinds[place] = "dummy" if "VSS" in above else "other"
            elif GROUPS[group][1] not in above:
                problems[place] = f"is a {GROUPS[group][0]} unit whose top plate is not on {GROUPS[group][1]}"
            else:
                self.kinds[place] = group

        # active block, with places counted from the lower left of the ring around it
        active = [place for place, kind in self.kinds.items() if kind in GROUPS]
        shift = [max(0, 1 - min((place[axis] for place in active), default=1)) for axis in (0, 1)]
        self.origin = (left - shift[0] * self.pitch[0], bottom - shift[1] * self.pitch[1])
        if problems:
            column, row = min(problems, key=lambda place: place[::-1])
            raise LayoutError(f"{self.name}: the unit at {self.where(column + shift[0], row + shift[1])} "
                              f"{problems[column, row]}")
        if not active:
            raise LayoutError(f"{self.name}: no active unit (no bottom plate on BP, BN, FP or FN)")
        self.kinds = {(column + shift[0], row + shift[1]): kind for (column, row), kind in self.kinds.items()}
        columns = [column + shift[0] for column, _ in active]
        rows = [row + shift[1] for _, row in active]
        self.block = (min(columns), min(rows), max(columns), max(rows))

    def where(self, column, row):
        x = (self.origin[0] + column * self.pitch[0] + self.size[0] / 2) * self.dbu
        y = (self.origin[1] + row * self.pitch[1] + self.size[1] / 2) * self.dbu
        return f"column {column}, row {row} (x {x:g}, y {y:g} um)"


def dummy_ring(layout, cell):
    """Returns the dummies and grid, or raises where a place of the ring or of the active block is wrong.

    The ring is every place one grid step around the block of active units, and each must hold
    a dummy, a unit of the same size with both plates on VSS. Every place of the block holds an
    active unit.
    """
    array = _Array(layout, cell)
    left, bottom, right, top = array.block
    places = [(column, row) for row in range(bottom - 1, top + 2) for column in range(left - 1, right + 2)]

    # A missing unit is named before a miswired one, because a missing row can also leave the
    # dummies beside it floating.
    for wrong in (lambda kind: kind is None, lambda kind: kind is not None):
        for column, row in places:
            kind = array.kinds.get((column, row))
            if not wrong(kind):
                continue
            if left <= column <= right and bottom <= row <= top:
                if kind not in GROUPS:
                    held = "is empty" if kind is None else "holds a dummy"
                    raise LayoutError(f"{array.name}: {array.where(column, row)} inside the active block {held}")
            elif kind != "dummy":
                held = "is empty" if kind is None else "holds a unit not on VSS at both plates"
                raise LayoutError(f"{array.name}: the dummy ring is broken, {array.where(column, row)} {held}")
    columns, rows = right - left + 3, top - bottom + 3
    return f"{columns * rows - (columns - 2) * (rows - 2)} dummies, grid {columns} x {rows}"


def centroid(layout, cell):
    """Returns each group's centroid less the array centre in pitches (x, y), or raises when one is past 0.1.

    The array centre is the centre of the active block, and the x offset counts in x pitches,
    the y offset in y pitches.
    """
    array = _Array(layout, cell)
    left, bottom, right, top = array.block
    offsets = {}
    for group, (title, _) in GROUPS.items():
        places = [place for place, kind in array.kinds.items() if kind == group]
        if not places:
            raise LayoutError(f"{array.name}: no unit of the {title} ({group})")
        offsets[title] = (Fraction(sum(column for column, _ in places), len(places)) - Fraction(left + right, 2),
                          Fraction(sum(row for _, row in places), len(places)) - Fraction(bottom + top, 2))
    worst = max(offsets, key=lambda title: max(map(abs, offsets[title])))
    if max(map(abs, offsets[worst])) > Fraction(1, 10):
        x, y = offsets[worst]
        raise LayoutError(f"{array.name}: the {worst} centroid is {float(x):+.3f} x, {float(y):+.3f} y pitches "
                          "from the array centre, more than 0.1")
    return {title: (float(x), float(y)) for title, (x, y) in offsets.items()}


CHECKS = {"guard_ring": guard_ring, "interdigitation": interdigitation, "dummy_ring": dummy_ring, "centroid": centroid}


def checks_of(cell_name):
    """The checks that a cell must pass: capdac its dummy ring and centroids, any other its guard ring and input pair."""
    if cell_name == "capdac":
        return ["dummy_ring", "centroid"]
    return ["guard_ring"] + (["interdigitation"] if cell_name in PAIRS else [])


def check(path, cell_name, names=None):
    layout, cell = load(path, cell_name)
    results = {}
    for name in names or checks_of(cell_name):
        results[name] = CHECKS[name](layout, cell)
    return results
