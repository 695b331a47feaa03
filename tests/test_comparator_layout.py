"""The comparator's layout from its device list: its own checks, its capacitors and its mirror image."""

import klayout.db as db
import pytest

from vetstage import netlists
from vetstage.layout import builder, check, comparator, primitives

SIZES = {"comparator": {"threshold_side_um": 2.5, "tap_switch_um": 1.0, "input_gate": {"nfet_width_um": 4.3, "pfet_model": "pfet_01v8_lvt", "pfet_length_um": 0.35}, "reset_switch_um": 0.5, "threshold_units": 2,
                        "pair": [10.0, 0.5], "pair_fingers": 4, "latch_nfet": [2.0, 0.5], "latch_pfet": [4.0, 0.5],
                        "tail": [1.5, 1.0], "reset_pfet": [1.0, 0.15]},
         "stage": {"logic": {"nfet_width_um": 0.42, "pfet_width_um": 0.84, "length_um": 0.15}}}


def _devices():
    return netlists.CELLS["comparator"]["devices"](SIZES)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return comparator.write(tmp_path_factory.mktemp("comparator") / "comparator.gds", _devices())


def test_layout_passes_its_checks(drawn):
    results = check.check(drawn, "comparator")
    assert results["guard_ring"].holes() == 1
    assert results["interdigitation"] == "-AABBBBAA-"


def test_capacitors_run_p_n_n_p_the_same_way_round(drawn):
    layout, cell = check.load(drawn, "comparator")
    nets = check._Nets(layout, cell)
    sides = {nets.named("gp"): "P", nets.named("gn"): "N"}
    plates = sorted((polygon.bbox() for polygon in check._region(layout, cell, primitives.CAPM).each()), key=lambda box: box.left)
    bottoms = check._region(layout, cell, primitives.MET3)
    assert "".join(sides[nets.at(primitives.MET4, plate.center())] for plate in plates) == "PNNP"
    assert len({(plate.bottom, plate.width(), plate.height()) for plate in plates}) == 1
    outlines = [next(bottoms.interacting(db.Region(plate)).each()).bbox() for plate in plates]
    assert len({(outline.left - plate.left, outline.right - plate.right) for outline, plate in zip(outlines, plates)}) == 1
    assert len({b.left - a.left for a, b in zip(plates, plates[1:])}) == 1


def test_pair_drawn_aabb_fails_the_check(tmp_path, monkeypatch):
    monkeypatch.setattr(builder, "_abba", lambda count: ("AABB" * count)[:count])
    with pytest.raises(check.LayoutError, match="AAAABBBB, not ABBA"):
        check.check(comparator.write(tmp_path / "comparator.gds", _devices()), "comparator")


def test_unmatched_mirror_device_is_refused():
    devices = _devices()
    for device in devices:
        if device.name == "SRNN":
            device.width = 1.5
    with pytest.raises(ValueError, match="SRNN is not the mirror image of SRPN"):
        comparator.draw(devices)


def test_missing_device_is_refused():
    devices = [device for device in _devices() if device.name != "MRQ"]
    with pytest.raises(ValueError, match="has no MRQ"):
        comparator.draw(devices)


def test_only_the_input_gates_pfets_lie_under_lvtn(drawn):
    # lvtn covers each low-VT pfet's diffusion with 0.18 um to spare (lvtn.4b), and nothing else
    layout, cell = check.load(drawn, "comparator")
    lvtn = check._region(layout, cell, primitives.LVTN).merged()
    diffusion = check._region(layout, cell, primitives.DIFF)
    covered = diffusion.interacting(lvtn)
    devices = {device.name: device for device in _devices()}
    lvt = [name for name, device in devices.items() if device.kit_model.endswith("_lvt")]
    assert sorted(lvt) == ["SINP", "SIPP"]
    assert lvtn.count() == len(lvt) and covered.count() == len(lvt)
    for polygon in covered.each():
        box = polygon.bbox()
        width = round(box.height() / 1000, 3)
        assert width == devices["SIPP"].width
        assert (db.Region(box.enlarged(180, 180)) - lvtn).is_empty()


def test_a_low_vt_device_shorter_than_poly_1b_is_refused():
    layout = db.Layout()
    cell = layout.create_cell("lvt")
    primitives.mos(cell, "p", 4.3, 0.35, fingers=2, lvt=True)
    with pytest.raises(ValueError, match="0.35"):
        primitives.mos(cell, "p", 4.3, 0.345, lvt=True)


@pytest.mark.parametrize("low", [("M1P",), ("M1N",), ("M1P", "M1N")])
def test_a_low_vt_input_pair_is_refused_not_drawn_standard(low):
    devices = _devices()
    for device in devices:
        if device.name in low:
            device.model = "nfet_01v8_lvt"
    drawer = builder.Builder(devices, "comparator")
    with pytest.raises(ValueError, match="standard devices only"):
        drawer.pair(("M1P", "M1N"), 0, 10)


def test_a_model_of_the_other_kind_is_refused():
    device = netlists.Device("SIPP", "pfet", {"D": "bp", "G": "PHI1B", "S": "VINP", "B": "VDD"}, 4.3, 0.35, 2, model="nfet_01v8_lvt")
    with pytest.raises(netlists.SizesError, match="cannot take the model nfet_01v8_lvt"):
        netlists.spice_line(device)
