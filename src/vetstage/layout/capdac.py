"""Layout of the capacitor array capdac: 40 MIM units in a common centroid inside a ring of dummies."""

import klayout.db as db

from vetstage import netlists
from vetstage.layout.primitives import CAPM, MET2, MET3, MET4, VIA3, _cut_grid, _Pen, label, nm, via_stack

# Columns of the active block from the left, and the side whose units fill each. The P side
# takes the middle four and the N side the outer two at either end, so both centroids fall on
# the middle and neither summing node has to cross the other's risers.
SIDES = "NNPPPPNN"
ROWS = 5
# the feedback units sit in the middle row of every column, the DAC units above and below it
FEEDBACK_ROW = 2
# columns of the P side and the N column that holds the same units, mirrored about the middle
PARTNER = {2: 0, 3: 1, 4: 6, 5: 7}

# capm to capm; a neighbour's bottom plate must clear a capm by 1.34 um (capm.11)
GAP = 2000
MARGIN = 140
TAB = 1000
# Magic keeps via2 0.1 um clear of capm, so every plate reaches further down to hold it and
# the via's met3 pad, which the area rule makes 0.49 um square
FOOT = 550
VIA2_Y = -300

# Bottom-plate lanes on met2 under each column, one per unit of the column, with the unit's via2
# just under its capm. Every lane runs the column's full height, so each unit's wire passes the
# same row gaps, and spreads to the pin pitch under the bottom dummies, which shield the jogs.
LANE_PITCH = 500
PIN_PITCH = 1200
LANE_WIDTH = 200
STRAP = 2000
RISER = 400
BUS = 600
PIN = 500


class LayoutError(ValueError):
    pass


def plan():
    """Grid places of the active units: {(column, row): (bottom-plate net, summing node)}.

    Unit i of the P side and unit i of the N side sit in the same row, in mirrored columns.
    """
    rows = [row for row in range(ROWS) if row != FEEDBACK_ROW]
    if len(PARTNER) * len(rows) != netlists.UNITS or len(PARTNER) != netlists.FEEDBACK_UNITS:
        raise LayoutError(f"{len(SIDES)} columns of {ROWS} rows do not hold {netlists.UNITS} DAC and "
                          f"{netlists.FEEDBACK_UNITS} feedback units a side in a common centroid")
    places = {}
    for index, column in enumerate(sorted(PARTNER)):
        for row in range(ROWS):
            for letter, place in (("P", column), ("N", PARTNER[column])):
                net = f"F{letter}" if row == FEEDBACK_ROW else f"B{letter}{index * len(rows) + rows.index(row)}"
                places[(place, row)] = (net, f"SUM{letter}")
    return places


class _Array:
    def __init__(self, side):
        self.side = side
        self.pitch = side + GAP
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("capdac")
        self.pen = _Pen(self.cell)

    def origin(self, column, row):
        return column * self.pitch, row * self.pitch

    def lane(self, column, row, pitch=LANE_PITCH):
        """x of the met2 lane of the unit in `row`, the top row's lane nearest the column's riser."""
        x0, _ = self.origin(column, row)
        offset = (row - (ROWS - 1) // 2) * pitch
        if column % 2:
            offset = -offset
        return x0 + self.side // 2 + offset

    def unit(self, column, row):
        """capm on its met3 plate, and the top plate's via3 and met4."""
        x0, y0 = self.origin(column, row)
        side = self.side
        self.pen.rect(CAPM, x0, y0, x0 + side, y0 + side)
        self.pen.rect(MET3, x0 - MARGIN, y0 - FOOT, x0 + side + MARGIN, y0 + side + MARGIN)
        area = db.Box(x0 + MARGIN, y0 + MARGIN, x0 + side - MARGIN, y0 + side - MARGIN)
        cuts = _cut_grid(self.pen, VIA3, area, 200, 200)
        return self.pen.rect(MET4, cuts.left - 65, cuts.bottom - 65, cuts.right + 65, cuts.top + 65)

    def via2(self, x, y):
        stack = via_stack(self.cell, x / 1000, y / 1000, "met2", "met3")
        return stack.shapes["met3"]

    def tie(self, column, row, top):
        """A dummy's top plate tied to its bottom plate through via3 in a tab above it."""
        x0, y0 = self.origin(column, row)
        ceiling = y0 + self.side + MARGIN
        self.pen.rect(MET3, x0 - MARGIN, ceiling, x0 + self.side + MARGIN, ceiling + TAB)
        cuts = _cut_grid(self.pen, VIA3, db.Box(x0 + MARGIN, ceiling + 400, x0 + self.side - MARGIN, ceiling + 600), 200, 200)
        self.pen.rect(MET4, top.left, top.bottom, top.right, cuts.top + 65)


def draw(result):
    """The capdac cell from the sizing result."""
    side = nm(result["capacitors"]["unit_side_um"])
    if side < (ROWS - 1) * PIN_PITCH + 1000:
        raise LayoutError(f"a {side / 1000:g} um unit is too narrow for the {ROWS} bottom-plate lanes of a column")
    array = _Array(side)
    columns, pitch = len(SIDES), array.pitch

    # active units, each led down its own lane to the pin row under the array
    pin_y = -pitch - 1340 - PIN
    feedback_y = {"FP": pin_y - 1500, "FN": pin_y - 3000}
    lanes = {"FP": [], "FN": []}
    lane_top = (ROWS - 1) * pitch + side // 2 + 185
    half = LANE_WIDTH // 2
    for (column, row), (bottom, _) in sorted(plan().items()):
        array.unit(column, row)
        x, pin_x = array.lane(column, row), array.lane(column, row, PIN_PITCH)
        _, y0 = array.origin(column, row)
        array.via2(x, y0 + VIA2_Y)

        # outer lanes jog first, so no jog crosses a lane still on its way down
        jog = -pitch + side - 800 - 700 * ((ROWS - 1) // 2 - abs(row - (ROWS - 1) // 2))
        end = feedback_y.get(bottom, pin_y)
        array.pen.rect(MET2, x - half, jog - half, x + half, lane_top)
        array.pen.rect(MET2, min(x, pin_x) - half, jog - half, max(x, pin_x) + half, jog + half)
        array.pen.rect(MET2, pin_x - half, end, pin_x + half, jog + half)
        pad = array.via2(pin_x, end)
        if bottom in lanes:
            lanes[bottom].append(pin_x)
        else:
            label(array.cell, "met3", bottom, pad)

    # the feedback units' lanes join on a met3 bus a side
    for net, xs in lanes.items():
        y = feedback_y[net]
        bus = array.pen.rect(MET3, min(xs) - PIN // 2, y - PIN // 2, max(xs) + PIN // 2, y + PIN // 2)
        label(array.cell, "met3", net, bus.to_dtype(0.001))

    # Dummy ring. The bottom plates join on met3 across the gaps. The top plates of the top row
    # are tied in tabs above it, facing away from the active units; the others join on met4
    # down the side columns and along the bottom row.
    ring = [(column, row) for column in range(-1, columns + 1) for row in range(-1, ROWS + 1)
            if not (0 <= column < columns and 0 <= row < ROWS)]
    for column, row in ring:
        top = array.unit(column, row)
        x0, y0 = array.origin(column, row)
        middle_x, middle_y = x0 + side // 2, y0 + side // 2
        if row == ROWS:
            array.tie(column, row, top)
        if (column + 1, row) in ring:
            array.pen.rect(MET3, x0 + side, middle_y - 500, x0 + pitch, middle_y + 500)
        if (column, row + 1) in ring:
            array.pen.rect(MET3, middle_x - 500, y0 + side, middle_x + 500, y0 + pitch)
        if row == -1 and (column + 1, row) in ring:
            array.pen.rect(MET4, middle_x, y0 + 100, middle_x + pitch, y0 + 700)
        if column in (-1, columns) and row < ROWS:
            array.pen.rect(MET4, middle_x - STRAP // 2, middle_y, middle_x + STRAP // 2, middle_y + pitch)
    x0, y0 = array.origin(-1, -1)
    label(array.cell, "met3", "VSS", db.DBox((x0 + side) / 1000, (y0 + side // 2 - 500) / 1000,
                                            (x0 + pitch) / 1000, (y0 + side // 2 + 500) / 1000))

    # Top plates: a met4 strap along each row of a pair of columns, with a riser in the gap
    # between the two. Every column has one riser beside it and a strap cut short in its other
    # gap, so every unit's bottom plate sees the same top-plate metal. The risers run from the
    # bottom dummy row to the buses above the top one.
    def gap(left_column):
        return left_column * pitch + side + GAP // 2

    segments = [(gap(pair * 2 - 1) + 200, gap(pair * 2 + 1) - 200) for pair in range(columns // 2)]
    for row in range(ROWS):
        _, y0 = array.origin(0, row)
        for left, right in segments:
            array.pen.rect(MET4, left, y0 + side // 2 - STRAP // 2, right, y0 + side // 2 + STRAP // 2)
    first = -GAP - 1000
    sump_y = ROWS * pitch + side + MARGIN + TAB + 500
    sumn_y = sump_y + BUS + 1500
    buses = {}
    for net, risers, y in (("SUMP", (gap(2), gap(4)), sump_y), ("SUMN", (gap(0), gap(6)), sumn_y)):
        for x in risers:
            array.pen.rect(MET4, x - RISER // 2, first, x + RISER // 2, y)
        buses[net] = array.pen.rect(MET4, risers[0] - RISER // 2, y, risers[1] + RISER // 2, y + BUS)

    # SUMP lies under the SUMN bus; the stage reaches it from met5
    for net, bus in buses.items():
        label(array.cell, "met4", net, db.DBox(bus.left / 1000, bus.bottom / 1000, (bus.left + 1000) / 1000, bus.top / 1000))
    return array.layout


def write(path, result):
    layout = draw(result)
    layout.write(str(path))
    return path
