"""The capdac layout from the sizing: its arrangement, its own checks and the refusals of its generator."""

import pytest

from vetstage import netlists
from vetstage.layout import capdac, check, primitives

RESULT = {"capacitors": {"unit_side_um": 6.25}}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return capdac.write(tmp_path_factory.mktemp("capdac") / "capdac.gds", RESULT)


def test_layout_passes_its_checks(drawn):
    results = check.check(drawn, "capdac")
    assert results["dummy_ring"] == "30 dummies, grid 10 x 7"
    assert set(results["centroid"].values()) == {(0, 0)}


def test_units_are_the_sized_side(drawn):
    layout, cell = check.load(drawn, "capdac")
    plates = list(check._region(layout, cell, primitives.CAPM).each())
    assert len(plates) == 70
    assert {(plate.bbox().width(), plate.bbox().height()) for plate in plates} == {(6250, 6250)}


def test_every_unit_once_in_the_plan():
    places = capdac.plan()
    nets = [net for net, _ in places.values()]
    assert len(places) == 2 * (netlists.UNITS + netlists.FEEDBACK_UNITS)
    assert sorted(set(nets)) == sorted(f"B{side}{i}" for side in "PN" for i in range(netlists.UNITS)) + ["FN", "FP"]
    assert nets.count("FP") == nets.count("FN") == netlists.FEEDBACK_UNITS

    # unit i of each side in the same row, in mirrored columns
    where = {net: place for place, (net, _) in places.items()}
    for i in range(netlists.UNITS):
        (p_column, p_row), (n_column, n_row) = where[f"BP{i}"], where[f"BN{i}"]
        assert p_row == n_row and capdac.PARTNER[p_column] == n_column


def test_bottom_plate_lanes_start_level(drawn):
    """Every unit's lane runs up to the top row, so each passes the same row gaps."""
    layout, cell = check.load(drawn, "capdac")
    lanes = [polygon.bbox() for polygon in check._region(layout, cell, primitives.MET2).each()
             if polygon.bbox().height() > 30000]
    assert len(lanes) == 40
    assert len({lane.top for lane in lanes}) == 1


def test_narrow_unit_refused(tmp_path):
    with pytest.raises(capdac.LayoutError, match="too narrow"):
        capdac.write(tmp_path / "capdac.gds", {"capacitors": {"unit_side_um": 5.5}})
    assert not (tmp_path / "capdac.gds").exists()


def test_unit_count_without_a_centroid_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(netlists, "UNITS", 12)
    with pytest.raises(capdac.LayoutError, match="common centroid"):
        capdac.write(tmp_path / "capdac.gds", RESULT)
    assert not (tmp_path / "capdac.gds").exists()



def test_picture_drawn(drawn, tmp_path):
    from vetstage.layout import picture

    out = picture.draw(drawn, "capdac", tmp_path / "capdac.png", width=200, height=160)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(check.LayoutError, match="no such GDS"):
        picture.draw(tmp_path / "absent.gds", "capdac", tmp_path / "absent.png")
    assert not (tmp_path / "absent.png").exists()
