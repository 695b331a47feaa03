"""Layout rules that the kit's decks do not see: guard ring, dummies, centroid."""

from pathlib import Path

import klayout.db as db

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


CHECKS = {"guard_ring": guard_ring, "interdigitation": interdigitation}


def checks_of(cell_name):
    """The checks that a cell must pass: every cell its guard ring, a cell with an input pair its interdigitation."""
    return ["guard_ring"] + (["interdigitation"] if cell_name in PAIRS else [])


def check(path, cell_name, names=None):
    layout, cell = load(path, cell_name)
    results = {}
    for name in names or checks_of(cell_name):
        results[name] = CHECKS[name](layout, cell)
    return results
