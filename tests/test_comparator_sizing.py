"""Sizing rule 3: the comparator's input pair and threshold capacitors from its offset aim."""

import copy
import math
from pathlib import Path

import pytest

from vetstage import spec
from vetstage.sizing import comparator, rules

ROOT = Path(__file__).parent.parent
KIT = {"nfet": 6.6221, "pfet": 8.4284}


@pytest.fixture(scope="module")
def stage():
    return spec.load(ROOT / "spec" / "stage.toml", ROOT / "signoff" / "stage.limits.toml")


def test_pelgrom_by_hand():
    # 5 mV um over sqrt(4 um x 1 um)
    assert comparator.pelgrom(5.0, 4.0, 1.0) == pytest.approx(2.5e-3)


def test_latch_input_node_by_hand(stage):
    choices, sizing = stage["comparator"], stage["sizing"]
    gate, side, threshold, attenuation = comparator.latch_input_node(8.8, choices, sizing)
    assert gate == pytest.approx(choices["gate_f_per_um2"] * 8.8 * choices["pair_length_um"])
    assert threshold == pytest.approx(choices["threshold_units"] * sizing["mim_f_per_um2"] * (side + sizing["mim_edge_um"]) ** 2)
    assert attenuation == pytest.approx(threshold / (threshold + gate + choices["node_parasitic_f"]))
    # the unit is the smallest on the grid that reaches the chosen attenuation
    assert attenuation >= choices["attenuation"]
    smaller = (side - rules.GRID + sizing["mim_edge_um"]) ** 2 * sizing["mim_f_per_um2"] * choices["threshold_units"]
    assert smaller / (smaller + gate + choices["node_parasitic_f"]) < choices["attenuation"]


def test_prediction_by_hand(stage):
    result = comparator.size(stage, KIT, 8e-3)
    width, length = result["pair"]
    terms = [KIT["nfet"] / math.sqrt(width * length),
             KIT["nfet"] / math.sqrt(4.0 * 1.0) / stage["comparator"]["latch_gain"],
             KIT["pfet"] / math.sqrt(8.0 * 0.5) / stage["comparator"]["latch_gain"]]
    hand = math.sqrt(sum(term ** 2 for term in terms)) / result["attenuation"] * 1e-3
    assert result["predicted_offset_v"] == pytest.approx(hand, rel=1e-9)


def test_narrowest_pair_that_meets_the_aim(stage):
    result = comparator.size(stage, KIT, 8e-3)
    aim = stage["comparator"]["offset_aim_mv"] * 1e-3
    assert result["offset_aim_v"] == pytest.approx(aim)
    assert result["predicted_offset_v"] <= aim
    narrower, _ = comparator.offset_sigma(result["pair"][0] - comparator.GRID, stage["comparator"], stage["sizing"], KIT)
    assert narrower > aim


@pytest.mark.parametrize("target_mv", [5.9, 6.1])
def test_aim_is_the_lower_of_target_and_aim(stage, target_mv):
    result = comparator.size(stage, KIT, target_mv * 1e-3)
    assert result["offset_aim_v"] == pytest.approx(min(target_mv, 6.0) * 1e-3)


def test_a_larger_coefficient_widens_the_pair(stage):
    low = comparator.size(stage, KIT, 8e-3)["pair"][0]
    high = comparator.size(stage, KIT | {"nfet": 7.0}, 8e-3)["pair"][0]
    assert high > low


@pytest.mark.parametrize("coefficients", [{"nfet": 0, "pfet": 8.4}, {"nfet": -1, "pfet": 8.4}, {"nfet": float("nan"), "pfet": 8.4},
                                          {"pfet": 8.4}, {"nfet": 6.6, "pfet": "8.4"}])
def test_a_bad_coefficient_fails(stage, coefficients):
    with pytest.raises(rules.InfeasibleError, match="mismatch coefficient"):
        comparator.size(stage, coefficients, 8e-3)


def test_an_unreachable_aim_fails(stage):
    changed = copy.deepcopy(stage)
    changed["comparator"]["offset_aim_mv"] = 1.0
    with pytest.raises(rules.InfeasibleError, match="no input pair"):
        comparator.size(changed, KIT, 8e-3)
