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


CHECKS = {"guard_ring": guard_ring}


def check(path, cell_name, names=None):
    layout, cell = load(path, cell_name)
    results = {}
    for name in names or CHECKS:
        results[name] = CHECKS[name](layout, cell)
    return results
