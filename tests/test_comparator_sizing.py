"""Sizing rule 3: the comparator's input pair and threshold capacitors from its offset aim."""

import copy
import math
from pathlib import Path

import pytest

from vetstage import sizing, spec
from vetstage.sizing import comparator, rules
from vetstage.sweeps import gmid

ROOT = Path(__file__).parent.parent
TABLES = Path(__file__).parent / "cases" / "tables"
KIT = {"nfet": 6.6221, "pfet": 8.4284}


@pytest.fixture(scope="module")
def stage():
    return spec.load(ROOT / "spec" / "stage.toml", ROOT / "signoff" / "stage.limits.toml")


@pytest.fixture(scope="module")
def tables(stage):
    return sizing.load_tables(TABLES, stage)


@pytest.fixture(scope="module")
def sized(stage, tables):
    return comparator.size(stage, tables, KIT, 8e-3)


def test_pelgrom_by_hand():
    # 5 mV um over sqrt(4 um x 1 um)
    assert comparator.pelgrom(5.0, 4.0, 1.0) == pytest.approx(2.5e-3)


def test_operating_point_by_hand(stage, tables):
    choices, nfet = stage["comparator"], tables["tt"][0]
    point = comparator.operating_point(nfet, 7.0, choices, 1.8)

    # the gate at the edge of conduction: gm / (2 pi fT) per um at the highest gm/ID
    edge = nfet.at(0.5, nfet.gm_id_range(0.5)[1])
    assert point["gate_f"] == pytest.approx(edge.gm_id * edge.id_per_um / (2 * math.pi * edge.ft_hz) * 7.0)
    assert 0.5e-15 < point["gate_f"] / 7.0 < 3e-15

    # the tail's current at VGS = VDD shared by the pair, and the gain of that pair to a latch threshold
    tail = nfet.at_vgs(choices["tail"][1], 1.8).id_per_um * choices["tail"][0]
    assert point["tail_a"] == pytest.approx(tail)
    assert point["pair_gm_id"] == pytest.approx(nfet.at_density(0.5, tail / 2 / 7.0).gm_id)
    assert point["latch_gain"] == pytest.approx(point["pair_gm_id"] * point["latch_threshold_v"])
    assert 0.4 < point["latch_threshold_v"] < 0.9


def test_vgs_lookup_agrees_with_the_gm_id_lookup(tables):
    nfet = tables["tt"][0]
    point = nfet.at(0.5, 12.0)
    again = nfet.at_vgs(0.5, point.vgs)
    assert again.gm_id == pytest.approx(12.0, rel=1e-3)
    assert again.id_per_um == pytest.approx(point.id_per_um, rel=1e-3)


@pytest.mark.parametrize("vgs", [0.1, gmid.VGS_STOP + 0.01])
def test_vgs_outside_the_table_fails(tables, vgs):
    with pytest.raises(ValueError, match="outside"):
        tables["tt"][0].at_vgs(0.5, vgs)


def test_prediction_by_hand(stage, tables, sized):
    width, length = sized["pair"]
    corner = sized["corners"]["ss"]
    terms = [KIT["nfet"] / math.sqrt(width * length),
             KIT["nfet"] / math.sqrt(2.0 * 0.5) / corner["latch_gain"],
             KIT["pfet"] / math.sqrt(4.0 * 0.5) / corner["latch_gain"]]
    attenuation = sized["threshold_f"] / (sized["threshold_f"] + corner["gate_f"] + stage["comparator"]["node_parasitic_f"])
    hand = math.sqrt(sum(term ** 2 for term in terms)) / attenuation * 1e-3
    assert corner["offset_v"] == pytest.approx(hand, rel=1e-9)


def test_worst_corner_is_the_prediction(sized):
    worst = max(sized["corners"].values(), key=lambda corner: corner["offset_v"])
    assert sized["predicted_offset_v"] == worst["offset_v"]
    assert sized["corners"][sized["predicted_corner"]] is worst
    assert set(sized["corners"]) == {"tt", "ss", "ff"}


def _floor(stage):
    return stage["comparator"]["pair_fingers"] * stage["sizing"]["min_pair_finger_um"]


@pytest.mark.parametrize("nfet", [6.6221, 9.0])
def test_narrowest_pair_that_meets_the_aim(stage, tables, nfet):
    # the kit's coefficient leaves the pair at the fingers' floor, a larger one sets it by the offset
    result = comparator.size(stage, tables, KIT | {"nfet": nfet}, 8e-3)
    aim = stage["comparator"]["offset_aim_mv"] * 1e-3
    assert result["predicted_offset_v"] <= aim
    if nfet < 7:
        assert result["pair"][0] == pytest.approx(_floor(stage))
    else:
        assert result["pair"][0] > _floor(stage)
        narrower = comparator._corners(stage, tables, result["pair"][0] - comparator.GRID, stage["comparator"], stage["sizing"], KIT | {"nfet": nfet})[2]
        assert max(corner["offset_v"] for corner in narrower.values()) > aim


def test_capacitors_reach_the_attenuation(stage, sized):
    choices, sizing_choices = stage["comparator"], stage["sizing"]
    gate = max(corner["gate_f"] for corner in sized["corners"].values())
    fixed = gate + choices["node_parasitic_f"]
    assert sized["threshold_f"] / (sized["threshold_f"] + fixed) >= choices["attenuation"]
    smaller = choices["threshold_units"] * rules.mim_capacitance(sized["threshold_side_um"] - rules.GRID, sizing_choices)
    assert smaller / (smaller + fixed) < choices["attenuation"]


@pytest.mark.parametrize("target_mv", [5.9, 6.1])
def test_aim_is_the_lower_of_target_and_aim(stage, tables, target_mv):
    result = comparator.size(stage, tables, KIT, target_mv * 1e-3)
    assert result["offset_aim_v"] == pytest.approx(min(target_mv, 6.0) * 1e-3)


def test_a_larger_coefficient_widens_the_pair(stage, tables):
    narrow = comparator.size(stage, tables, KIT | {"nfet": 9.0}, 8e-3)["pair"][0]
    assert comparator.size(stage, tables, KIT | {"nfet": 10.0}, 8e-3)["pair"][0] > narrow


@pytest.mark.parametrize("coefficients", [{"nfet": 0, "pfet": 8.4}, {"nfet": -1, "pfet": 8.4}, {"nfet": float("nan"), "pfet": 8.4},
                                          {"pfet": 8.4}, {"nfet": 6.6, "pfet": "8.4"}, {"nfet": True, "pfet": 8.4}])
def test_a_bad_coefficient_fails(stage, tables, coefficients):
    with pytest.raises(rules.InfeasibleError, match="mismatch coefficient"):
        comparator.size(stage, tables, coefficients, 8e-3)


def test_an_unreachable_aim_fails(stage, tables):
    changed = copy.deepcopy(stage)
    changed["comparator"]["offset_aim_mv"] = 1.0
    with pytest.raises(rules.InfeasibleError, match="no input pair"):
        comparator.size(changed, tables, KIT, 8e-3)


LVT = {"input_pfet_model": "pfet_01v8_lvt", "input_pfet_length_um": 0.35}


def test_input_gate_has_the_mdacs_c_over_w():
    # 199.45 um for 1310.72 fF gives 4.275 um for 28.09 fF, rounded up to the 0.05 um grid
    mdac = {"nfet_width_um": 199.45, "pfet_width_um": 398.9, "capacitance_f": 1310.72e-15, "widths_um": {"sinad": 199.44}}
    gate = comparator.input_gate(mdac, 28.09e-15, LVT)
    assert (gate["nfet_width_um"], gate["pfet_width_um"]) == (4.3, 8.6)
    assert gate["capacitance_f"] == 28.09e-15 and gate["mdac_width_um"] == 199.45
    assert (gate["pfet_model"], gate["pfet_length_um"]) == ("pfet_01v8_lvt", 0.35)

    # a capacitance just past the one that 4.3 um serves takes the next grid step
    exact = 4.3 * 1310.72e-15 / 199.45
    assert comparator.input_gate(mdac, exact * 1.0001, LVT)["nfet_width_um"] == 4.35
    assert comparator.input_gate(mdac, exact * 0.9999, LVT)["nfet_width_um"] == 4.3


def test_input_gate_without_the_mdacs_gate_fails():
    with pytest.raises(KeyError):
        comparator.input_gate({"nfet_width_um": 199.45}, 28.09e-15, LVT)


@pytest.mark.parametrize("width, mdac_f, threshold_f", [(199.45, 1310.72e-15, 0.0), (0.0, 1310.72e-15, 28.09e-15),
                                                        (199.45, -1e-12, 28.09e-15), ("199.45", 1310.72e-15, 28.09e-15),
                                                        (199.45, float("nan"), 28.09e-15)])
def test_input_gate_from_garbled_sizes_fails(width, mdac_f, threshold_f):
    with pytest.raises(rules.InfeasibleError, match="no input gate"):
        comparator.input_gate({"nfet_width_um": width, "capacitance_f": mdac_f}, threshold_f, LVT)


MDAC = {"nfet_width_um": 199.45, "pfet_width_um": 398.9, "capacitance_f": 1310.72e-15, "widths_um": {"sinad": 199.44}}


@pytest.mark.parametrize("model, length", [("pfet_01v8_lvt", 0.35), ("pfet_01v8_lvt", 0.5), ("pfet_01v8", 0.15)])
def test_input_gate_takes_a_pfet_at_or_above_its_least_length(model, length):
    gate = comparator.input_gate(MDAC, 28.09e-15, {"input_pfet_model": model, "input_pfet_length_um": length})
    assert (gate["pfet_model"], gate["pfet_length_um"]) == (model, length)


@pytest.mark.parametrize("choices, message", [
    ({"input_pfet_model": "pfet_01v8_lvt", "input_pfet_length_um": 0.345}, "at least 0.35 um"),
    ({"input_pfet_model": "pfet_01v8", "input_pfet_length_um": 0.145}, "at least 0.15 um"),
    ({"input_pfet_model": "pfet_01v8_lvt", "input_pfet_length_um": "0.35"}, "at least 0.35 um"),
    ({"input_pfet_model": "pfet_01v8_lvt"}, "at least 0.35 um"),
    ({"input_pfet_model": "nokit_pfet", "input_pfet_length_um": 0.35}, "pfet model"),
    ({"input_pfet_length_um": 0.35}, "pfet model"),
])
def test_input_gate_refuses_a_pfet_too_short_unknown_or_missing(choices, message):
    with pytest.raises(rules.InfeasibleError, match=message):
        comparator.input_gate(MDAC, 28.09e-15, choices)
