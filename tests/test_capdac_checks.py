"""vetstage check-layout on capdac: the dummy ring and the centroids of the unit groups."""

import klayout.db as db
import pytest

from vetstage import cli
from vetstage.layout import check, primitives

# Units of 2 um capm at a pitch of 5 um across and 4 um up. A picture gives the active block's rows
# from the top: P and N are DAC units (BP, BN), p and n feedback units (FP, FN), d a dummy and
# . an empty place. The ring of dummies around it is added, so places count from its lower left.
UNIT = 2.0
PITCH = (5.0, 4.0)
NETS = {"P": ("BP", "SUMP"), "N": ("BN", "SUMN"), "p": ("FP", "SUMP"), "n": ("FN", "SUMN")}
GOOD = ["NpnP",
        "PnpN"]


def _capdac(tmp_path, picture=GOOD, missing=(), floating=(), sizes=None, shifts=None, tops=None, nested=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("capdac")
    if nested:
        unit_cell = layout.create_cell("unit")
        unit = primitives.mim(unit_cell, UNIT, UNIT)

    columns, rows = len(picture[0]) + 2, len(picture) + 2
    counts = {}
    for row in range(rows):
        for column in range(columns):
            inside = 0 < column < columns - 1 and 0 < row < rows - 1
            letter = picture[rows - 2 - row][column - 1] if inside else "d"
            if letter == "." or (column, row) in missing:
                continue
            x, y = column * PITCH[0] + (shifts or {}).get((column, row), 0.0), row * PITCH[1]
            if nested:
                cell.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(x, y)))
                top = unit.top.moved(x, y)
            else:
                side = (sizes or {}).get((column, row), UNIT)
                top = primitives.mim(cell, side, side, x=x, y=y).top

            # bottom plate's net named in the met3 tab, top plate's on its met4
            tab = db.DBox(x - 1.0, y + 0.3, x - 0.4, y + 0.7)
            if letter == "d":
                primitives.label(cell, "met3", "VSS", tab)
                if (column, row) not in floating:
                    cell.shapes(layout.layer(*primitives.VIA3)).insert(db.DBox(x - 0.8, y + 1.0, x - 0.6, y + 1.2))
                    cell.shapes(layout.layer(*primitives.MET4)).insert(db.DBox(x - 0.865, y + 0.935, top.left + 0.1, y + 1.265))
                continue
            bottom, summing = NETS[letter]
            if bottom.startswith("B"):
                counts[bottom] = counts.get(bottom, -1) + 1
                bottom += str(counts[bottom])
            primitives.label(cell, "met3", bottom, tab)
            primitives.label(cell, "met4", (tops or {}).get((column, row), summing), top)

    path = tmp_path / "capdac.gds"
    layout.write(str(path))
    return path


def test_good_array_passes(tmp_path):
    results = check.check(_capdac(tmp_path), "capdac")
    assert results["dummy_ring"] == "16 dummies, grid 6 x 4"
    assert set(results["centroid"].values()) == {(0.0, 0.0)}
    assert list(results["centroid"]) == ["P DAC", "N DAC", "P feedback", "N feedback"]


def test_array_of_unit_cells_passes(tmp_path):
    assert check.check(_capdac(tmp_path, nested=True), "capdac")["dummy_ring"] == "16 dummies, grid 6 x 4"


def test_capdac_checks_are_ring_and_centroid():
    assert check.checks_of("capdac") == ["dummy_ring", "centroid"]


@pytest.mark.parametrize("place, where", [((0, 0), r"column 0, row 0 \(x 1, y 1 um\)"),
                                          ((3, 3), r"column 3, row 3 \(x 16, y 13 um\)"),
                                          ((5, 2), r"column 5, row 2 \(x 26, y 9 um\)")])
def test_missing_dummy_fails(tmp_path, place, where):
    with pytest.raises(check.LayoutError, match=f"dummy ring is broken, {where} is empty"):
        check.check(_capdac(tmp_path, missing={place}), "capdac", ["dummy_ring"])


def test_dummy_with_floating_top_plate_fails(tmp_path):
    with pytest.raises(check.LayoutError, match=r"column 5, row 2 \(x 26, y 9 um\) holds a unit not on VSS"):
        check.check(_capdac(tmp_path, floating={(5, 2)}), "capdac", ["dummy_ring"])


@pytest.mark.parametrize("missing, floating", [((5, 3), (0, 0)), ((0, 0), (5, 3))])
def test_missing_dummy_named_before_a_floating_one(tmp_path, missing, floating):
    where = {(5, 3): "column 5, row 3", (0, 0): "column 0, row 0"}[missing]
    with pytest.raises(check.LayoutError, match=f"{where} .* is empty"):
        check.check(_capdac(tmp_path, missing=[missing], floating=[floating]), "capdac", ["dummy_ring"])


@pytest.mark.parametrize("picture, held", [(["NpnP", "Pn.N"], "is empty"), (["NpnP", "PndN"], "holds a dummy")])
def test_gap_in_active_block_fails(tmp_path, picture, held):
    with pytest.raises(check.LayoutError, match=f"column 3, row 1 .* inside the active block {held}"):
        check.check(_capdac(tmp_path, picture), "capdac", ["dummy_ring"])


def test_units_of_two_sizes_fail(tmp_path):
    with pytest.raises(check.LayoutError, match=r"not rectangles of one size \(2 x 2, 2.5 x 2.5 um\)"):
        check.check(_capdac(tmp_path, sizes={(2, 1): 2.5}), "capdac")


@pytest.mark.parametrize("shift", [0.005, -0.005, 2.5])
def test_unit_off_the_grid_fails(tmp_path, shift):
    with pytest.raises(check.LayoutError, match="not sit on one regular grid"):
        check.check(_capdac(tmp_path, shifts={(2, 1): shift}), "capdac")


def test_wrong_summing_node_fails(tmp_path):
    with pytest.raises(check.LayoutError, match=r"column 3, row 1 .* P feedback unit whose top plate is not on SUMP"):
        check.check(_capdac(tmp_path, tops={(3, 1): "SUMN"}), "capdac", ["centroid"])


def test_unknown_bottom_plate_fails(tmp_path):
    path = _capdac(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    texts = layout.top_cell().shapes(layout.layer(primitives.MET3[0], primitives.LABEL))
    for text in list(texts.each()):
        if text.text_string == "BN1":
            text.text_string = "BN16"
    layout.write(str(path))
    with pytest.raises(check.LayoutError, match=r"column 1, row 2 .* bottom plate on BN16, not on one of"):
        check.check(path, "capdac", ["centroid"])


# A 5 x 5 block. Centroids on a grid move in steps of a pitch over the group's count, so the
# nearest offsets either side of 0.1 pitch are 1/9 (nine P DAC units) and 1/10 (ten).
JUST_PAST = ["PNNPP",
             "NnNpN",
             "nPPPn",
             "NpNnN",
             "PNPNP"]
AT_LIMIT = ["PNNPP",
            "NnNpN",
            "PPnPP",
            "NpNnN",
            "PNPNP"]


def test_centroid_just_past_the_limit_fails(tmp_path):
    with pytest.raises(check.LayoutError, match=r"the P DAC centroid is \+0.111 x, \+0.000 y pitches"):
        check.check(_capdac(tmp_path, JUST_PAST), "capdac", ["centroid"])


def test_centroid_at_the_limit_passes(tmp_path):
    offsets = check.check(_capdac(tmp_path, AT_LIMIT), "capdac")["centroid"]
    assert offsets["P DAC"] == pytest.approx((0.1, 0.0))
    assert offsets["N DAC"] == pytest.approx((-0.1, 0.0))


# P DAC off by 0.222 and N DAC by 0.2 pitch in x, then P DAC off by 0.222 in both axes and
# N DAC by 0.3 in y, and each again with the two groups swapped
OFF_IN_X = ["NPNPP"] + JUST_PAST[1:]
OFF_IN_Y = ["NNPNP",
            "NPNpN",
            "nnPPn",
            "NpPnN",
            "PNPNP"]


@pytest.mark.parametrize("picture, worst", [(OFF_IN_X, r"P DAC centroid is \+0.222 x, \+0.000 y"),
                                            (OFF_IN_Y, r"N DAC centroid is -0.200 x, \+0.300 y")])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_centroid_is_named(tmp_path, picture, worst, swap):
    if swap:
        picture = [line.translate(str.maketrans("PN", "NP")) for line in picture]
        worst = worst.replace("P DAC", "X").replace("N DAC", "P DAC").replace("X", "N DAC")
    with pytest.raises(check.LayoutError, match=worst):
        check.check(_capdac(tmp_path, picture), "capdac", ["centroid"])


def test_missing_group_fails(tmp_path):
    with pytest.raises(check.LayoutError, match=r"no unit of the N feedback"):
        check.check(_capdac(tmp_path, ["NppP", "PppN"]), "capdac", ["centroid"])


def test_gds_without_capdac_fails(tmp_path):
    path = tmp_path / "other.gds"
    layout = db.Layout()
    layout.create_cell("resamp")
    layout.write(str(path))
    with pytest.raises(check.LayoutError, match="no cell named capdac"):
        check.check(path, "capdac")


def test_command_prints_one_line(tmp_path, capsys):
    assert cli.main(["check-layout", str(_capdac(tmp_path)), "--cell", "capdac"]) == 0
    out = capsys.readouterr().out
    assert out.count("\n") == 1
    assert "dummy ring complete (16 dummies, grid 6 x 4)" in out and "P DAC +0.000/+0.000" in out
    assert cli.main(["check-layout", str(_capdac(tmp_path, missing={(0, 0)})), "--cell", "capdac"]) == 1
    assert "dummy ring is broken" in capsys.readouterr().err
