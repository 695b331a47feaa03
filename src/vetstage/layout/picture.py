"""Pictures of the drawn cells for the documents, rendered by KLayout."""

from pathlib import Path

import klayout.lay as lay

from vetstage.layout import check, primitives

# drawn from the bottom up, so the upper metals stay visible
LAYERS = [
    (primitives.MET2, "met2", 0x3070d0, 1),
    (primitives.MET3, "met3", 0x40a040, 1),
    (primitives.CAPM, "capm", 0xd0a020, 1),
    (primitives.VIA3, "via3", 0x404040, 0),
    (primitives.MET4, "met4", 0xc04040, 1),
]


def draw(gds, cell_name, out, width=900, height=760):
    """A PNG of one cell with its metals and MIM layers, nothing else."""
    check.load(gds, cell_name)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.active_cellview().cell_name = cell_name
    view.clear_layers()
    for (number, datatype), name, colour, pattern in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out
