"""vetstage check-layout: the guard ring and the input pair's interdigitation."""

import klayout.db as db
import pytest

from vetstage import cli
from vetstage.layout import check, primitives


def _write(tmp_path, gap=0.0, outside=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ringed")
    device = primitives.mos(cell, "n", 2.0, 0.5, fingers=2, x=0.0, y=0.0)
    primitives.ring(cell, device.box)
    if outside:
        primitives.mos(cell, "n", 1.0, 0.5, x=device.box.right + 5.0, y=0.0)
    if gap:
        # cut through the ring's bottom side, every layer
        box = db.DBox(device.box.center().x, device.box.bottom - 5.0,
                      device.box.center().x + gap, device.box.bottom - 0.01)
        for layer in (primitives.TAP, primitives.PSDM, primitives.LI1, primitives.MET1, primitives.LICON1, primitives.MCON):
            index = layout.layer(*layer)
            region = db.Region(cell.shapes(index)) - db.Region(box.to_itype(layout.dbu))
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)
    path = tmp_path / "ringed.gds"
    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path):
    assert check.check(_write(tmp_path), "ringed")["guard_ring"].holes() == 1


def test_smallest_gap_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="guard ring open"):
        check.check(_write(tmp_path, gap=0.005), "ringed")


def test_device_outside_ring_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="guard ring open"):
        check.check(_write(tmp_path, outside=True), "ringed")


@pytest.mark.parametrize("cell", ["ringed", "capdac"])
def test_missing_gds_fails(tmp_path, cell):
    with pytest.raises(check.LayoutError, match="no such GDS"):
        check.check(tmp_path / "absent.gds", cell)


@pytest.mark.parametrize("cell", ["ringed", "capdac"])
def test_garbled_gds_fails(tmp_path, cell):
    path = tmp_path / "ringed.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 40)
    with pytest.raises(check.LayoutError, match="unreadable"):
        check.check(path, cell)


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="no cell named"):
        check.check(_write(tmp_path), "comparator")


def test_command_exit_codes(tmp_path, capsys):
    assert cli.main(["check-layout", str(_write(tmp_path)), "--cell", "ringed"]) == 0
    assert cli.main(["check-layout", str(_write(tmp_path, gap=0.005)), "--cell", "ringed"]) == 1
    assert "guard ring open" in capsys.readouterr().err


# Input pairs of 2/0.5 um fingers on one diffusion, gates on met2 buses labelled INP (A) and
# INN (B). A dummy stands 0.27 um beyond each end of the diffusion, 1.34 um from the end
# finger centre to centre, against a limit of two pitches (1.56 um); reach moves it further.
PITCH = 0.78
DUMMY = 1.34


def _pair(tmp_path, order="ABBA", dummies=(True, True), reach=(0.0, 0.0), tied=True, labels=("INP", "INN")):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("resamp")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    # fingers, each gate up to its net's bus
    buses = {"A": 4.0, "B": 5.0, "C": 6.0}
    spans = {}
    for k, letter in enumerate(order):
        gate = primitives.mos(cell, "n", 2.0, 0.5, x=k * PITCH, y=0.0).gate[0]
        x = gate.center().x
        box(primitives.MET1, x - 0.13, gate.bottom, x + 0.13, buses[letter] + 0.16)
        box(primitives.VIA, x - 0.075, buses[letter] - 0.075, x + 0.075, buses[letter] + 0.075)
        low, high = spans.get(letter, (x, x))
        spans[letter] = (min(low, x), max(high, x))
    for letter, (low, high) in spans.items():
        box(primitives.MET2, low - 0.13, buses[letter] - 0.16, high + 0.13, buses[letter] + 0.16)
    for letter, text in zip("AB", labels):
        if text and letter in spans:
            low, high = spans[letter]
            cell.shapes(layout.layer(primitives.MET2[0], primitives.LABEL)).insert(db.DText(text, (low + high) / 2, buses[letter]))

    # dummies, and the ring that their gates and diffusions are tied to
    drawn = []
    right_end = (len(order) - 1) * PITCH
    for present, x in zip(dummies, (-DUMMY - reach[0], right_end + DUMMY + reach[1])):
        if present:
            drawn.append(primitives.mos(cell, "n", 2.0, 0.5, x=x, y=0.0))
    ring = primitives.ring(cell, db.DBox(-DUMMY - 1.0 - max(reach), -0.5, right_end + DUMMY + 2.0 + max(reach), 6.5))
    for dummy in drawn:
        if tied:
            x = dummy.gate[0].center().x
            box(primitives.MET1, x - 0.13, dummy.gate[0].bottom, x + 0.13, ring.inner.top + 0.1)
        for strip in dummy.source + dummy.drain:
            box(primitives.MET1, strip.left, ring.inner.bottom - 0.1, strip.right, strip.bottom + 0.1)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("order", ["ABBA", "AABBBBAA", "ABBAABBA"])
def test_interdigitated_pair_passes(tmp_path, order):
    assert check.check(_pair(tmp_path, order), "resamp")["interdigitation"] == f"-{order}-"


def test_pair_starting_with_b_passes(tmp_path):
    assert check.check(_pair(tmp_path, "BAAB"), "resamp")["interdigitation"] == "-ABBA-"


@pytest.mark.parametrize("order", ["AABB", "ABAB", "ABBAA", "AB", "ABBBBA"])
def test_pair_out_of_order_fails(tmp_path, order):
    with pytest.raises(check.LayoutError, match="not ABBA"):
        check.check(_pair(tmp_path, order), "resamp")


def test_other_gate_among_fingers_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="another net"):
        check.check(_pair(tmp_path, "ABCBA"), "resamp")


@pytest.mark.parametrize("dummies", [(False, False), (False, True), (True, False)])
def test_missing_dummy_fails(tmp_path, dummies):
    with pytest.raises(check.LayoutError, match="no dummy"):
        check.check(_pair(tmp_path, dummies=dummies), "resamp")


def test_floating_dummy_gate_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="no dummy"):
        check.check(_pair(tmp_path, tied=False), "resamp")


def test_dummy_at_the_limit_passes(tmp_path):
    assert check.check(_pair(tmp_path, reach=(0.22, 0.22)), "resamp")["interdigitation"] == "-ABBA-"


@pytest.mark.parametrize("reach", [(0.225, 0.0), (0.0, 0.225)])
def test_dummy_just_past_the_limit_fails(tmp_path, reach):
    with pytest.raises(check.LayoutError, match="two finger pitches"):
        check.check(_pair(tmp_path, reach=reach), "resamp")


@pytest.mark.parametrize("labels", [("INP", None), (None, "INN"), ("INP", "INP")])
def test_missing_gate_label_fails(tmp_path, labels):
    with pytest.raises(check.LayoutError, match="input pair not found|no finger"):
        check.check(_pair(tmp_path, labels=labels), "resamp")


def test_pair_of_missing_cell_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="no cell named comparator"):
        check.check(_pair(tmp_path), "comparator")


def test_cell_without_known_pair_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="no input pair is known"):
        check.check(_write(tmp_path), "ringed", ["interdigitation"])


def test_pair_command_exit_codes(tmp_path, capsys):
    assert cli.main(["check-layout", str(_pair(tmp_path)), "--cell", "resamp"]) == 0
    assert "input pair -ABBA-" in capsys.readouterr().out
    assert cli.main(["check-layout", str(_pair(tmp_path, "AABB")), "--cell", "resamp"]) == 1
    assert "not ABBA" in capsys.readouterr().err
