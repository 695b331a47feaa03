"""The subadc bench's currents, tap errors, decisions and row decision time, on a stand-in sub-ADC with known values."""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vetstage import emit, ngspice

ROOT = Path(__file__).parent.parent
STANDIN = Path(__file__).parent / "cases" / "benches" / "subadc_ideal.spice"
SPEC = {
    "converter": {"full_scale_v": 2.0, "reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9},
    "stage": {"comparators": 15},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}
TAPS = [[k, 16 + 2 * (k - 8), 16 - 2 * (k - 8)] for k in range(1, 16)]
RESULT = {"ladder": {"segments": 32, "segment_length_um": 2.3, "taps": TAPS}}
SEARCHED = (1, 8, 15)
FIGURES = ("comparators_ua", "clocks_ua", "row_ua", "ladder_ua", "ladder_return_ua", "vcm_ua", "subadc_ua", "tap_error_mv",
           "tap_dc_error_mv", "decision_errors", "row_decision_ns",
           *(f"row_decision_k{k}_ns" for k in SEARCHED), *(f"row_offset_k{k}_mv" for k in SEARCHED))
# the search's trials leave 40 mV / 2**10
RESOLUTION_MV = 40 / 2 ** 10
# The stand-in's D rises through an RC, and its crossing of half the supply is interpolated
# between time points on the curve, so it reads up to this late.
LATE_NS = 0.06
OUTSIDE = re.compile(r"ngspice reported: Error: comparator \d+ trips outside")


def _run(tmp_path, name, loads=(), standin=STANDIN, **parameters):
    """The bench's figures and log; a trip point outside the search's bracket leaves its error in the log."""
    values = {"offset": 0, "delay": 1e-9, "tap_p": 0, "tap_n": 0} | parameters
    title, body = emit.render_bench("subadc", RESULT, SPEC).split("\n", 1)
    lines = "".join(f".param {key}={value}\n" for key, value in values.items())
    lines += "".join(f"Cload{net} {net} 0 {farads}\n" for net, farads in loads)
    deck = f"{title}\n{ngspice.model_line('tt')}\n.param vdd=1.8\n.include {standin}\n{lines}{body}"
    try:
        ngspice.run(deck, tmp_path / name)
    except ngspice.SimulationError as error:
        if not OUTSIDE.search(error.reason):
            raise
    log = (tmp_path / name / "run.log").read_text()
    found = (re.match(rf"^({'|'.join(FIGURES)}) = ({ngspice.NUMBER})$", line) for line in log.splitlines())
    return {match[1]: float(match[2]) for match in found if match}, log


def _figures(tmp_path, name, loads=(), **parameters):
    figures, log = _run(tmp_path, name, loads, **parameters)
    assert "trips outside" not in log
    return figures


def _tap_errors(draws, segment_ohm):
    """Deviation of every tap from the drawn currents, by nodal analysis of the ladder."""
    count = 31
    conductance = (np.diag(np.full(count, 2.0)) - np.diag(np.ones(count - 1), 1) - np.diag(np.ones(count - 1), -1)) / segment_ohm
    return np.linalg.solve(conductance, -np.asarray(draws[1:32]))


@pytest.fixture(scope="module")
def unloaded(tmp_path_factory):
    return _figures(tmp_path_factory.mktemp("subadc"), "unloaded")


# conversions

def test_unloaded_row(unloaded):
    assert unloaded["decision_errors"] == 0
    assert unloaded["tap_error_mv"] < 1e-3
    assert unloaded["comparators_ua"] == pytest.approx(0, abs=1e-6)
    assert unloaded["ladder_ua"] == pytest.approx(1e6 / (32 * 4.5e3), rel=1e-4)
    assert unloaded["ladder_ua"] == pytest.approx(-unloaded["ladder_return_ua"], rel=1e-4)
    assert unloaded["subadc_ua"] == pytest.approx(2 * unloaded["ladder_ua"], rel=1e-4)


@pytest.mark.parametrize("tap_p, tap_n", [(20e-9, 10e-9), (10e-9, 20e-9)])
def test_tap_error_against_nodal_analysis(tmp_path, unloaded, tap_p, tap_n):
    # while PHI1 is low every comparator draws its currents from its taps, so PHI2 falls on a
    # steady drop, which the ladder's own segment resistance gives
    draws = np.zeros(33)
    for _, p_tap, n_tap in TAPS:
        draws[p_tap] += tap_p
        draws[n_tap] += tap_n
    segment_ohm = 1.0 / (32 * unloaded["ladder_ua"] * 1e-6)
    errors = _tap_errors(draws, segment_ohm)
    used = sorted({tap for _, p_tap, n_tap in TAPS for tap in (p_tap, n_tap)})
    expected_mv = max(abs(errors[tap - 1]) for tap in used) * 1e3
    figures = _figures(tmp_path, "loaded", tap_p=tap_p, tap_n=tap_n)
    assert figures["tap_error_mv"] == pytest.approx(expected_mv, rel=2e-3)
    assert figures["decision_errors"] == 0


@pytest.mark.parametrize("offset_mv, errors", [(60, 0), (70, 7), (-60, 0), (-70, 7)])
def test_decision_errors_past_half_a_step(tmp_path, offset_mv, errors):
    # every input lies half a step (62.5 mV) from its nearest thresholds; seven of the eight
    # have a threshold on the side that an offset past half a step pulls across
    figures, log = _run(tmp_path, "offset", offset=offset_mv * 1e-3)
    assert figures["decision_errors"] == errors
    assert "row_decision_ns" not in figures


@pytest.mark.parametrize("loads, expected_ua", [((("PHI2", 1e-12),), 3.6), ((("PHI1B", 1e-12), ("PHI2", 0.5e-12)), 5.4),
                                                ((("PHI1E", 0.5e-12), ("PHI2B", 1e-12)), 5.4)])
def test_clock_charge_against_c_v_f(tmp_path, loads, expected_ua):
    # each clock charges its load to 1.8 V once in every 500 ns period; the average of a 1 ns edge
    # sampled at its corners reads about 0.7 % high
    figures = _figures(tmp_path, "clocks", loads=loads)
    assert figures["clocks_ua"] == pytest.approx(expected_ua, rel=1e-2)
    assert figures["row_ua"] == pytest.approx(figures["comparators_ua"] + figures["clocks_ua"], rel=1e-4)


# row decision time

@pytest.mark.parametrize("slow_1, slow_15", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_row_decision_time_is_the_slowest(tmp_path, slow_1, slow_15):
    # D rises through an RC from the moment PHI1E crosses half the supply, and crosses it RC ln 2 later
    figures = _figures(tmp_path, "slowest", delay=2e-9, slow_1=slow_1, slow_15=slow_15, skew_8=5e-3)
    expected = {1: (2e-9 + slow_1) * math.log(2) * 1e9, 8: 2 * math.log(2), 15: (2e-9 + slow_15) * math.log(2) * 1e9}
    for k, value in expected.items():
        assert 0 <= figures[f"row_decision_k{k}_ns"] - value < LATE_NS
    assert figures["row_decision_ns"] == max(figures[f"row_decision_k{k}_ns"] for k in SEARCHED)
    assert 0 <= figures["row_decision_ns"] - max(expected.values()) < LATE_NS


def test_search_finds_each_offset(tmp_path):
    figures = _figures(tmp_path, "offsets", offset=2e-3, skew_1=-9e-3, skew_8=7e-3)
    for k, offset_mv in ((1, -7), (8, 9), (15, 2)):
        assert figures[f"row_offset_k{k}_mv"] == pytest.approx(offset_mv, abs=RESOLUTION_MV)


@pytest.mark.parametrize("skew, inside", [({"skew_15": 19.9e-3}, True), ({"skew_15": 20.1e-3}, False),
                                          ({"skew_1": -19.9e-3}, True), ({"skew_1": -20.1e-3}, False)])
def test_trip_point_at_the_bracket_edge(tmp_path, skew, inside):
    figures, log = _run(tmp_path, "edge", **skew)
    k = int(next(iter(skew))[len("skew_"):])
    if inside:
        assert "trips outside" not in log
        assert figures[f"row_offset_k{k}_mv"] == pytest.approx(skew[f"skew_{k}"] * 1e3, abs=RESOLUTION_MV)
        assert "row_decision_ns" in figures
    else:
        assert f"Error: comparator {k} trips outside +-20 mV of its threshold" in log
        assert f"row_decision_k{k}_ns" not in figures
        assert "row_decision_ns" not in figures
        assert {f"row_decision_k{other}_ns" for other in SEARCHED if other != k} <= set(figures)


def test_sub_adc_without_its_taps_fails(tmp_path):
    renamed = tmp_path / "subadc_renamed.spice"
    renamed.write_text(re.sub(r"\btap(\d+)", r"node\1", STANDIN.read_text()))
    with pytest.raises(ngspice.SimulationError):
        _run(tmp_path, "renamed", standin=renamed)


def test_figures_are_what_signoff_reads(tmp_path, unloaded):
    config = tomllib.loads((ROOT / "signoff" / "stage.toml").read_text())
    read = {row["figure"].split(".", 1)[1] for row in config["spec"] if row.get("figure", "").startswith("subadc.")}
    assert "row_decision_ns" in read
    assert read <= set(unloaded)
    limits = [row["max"] for row in config["spec"] if row.get("figure") == "subadc.row_decision_ns"]
    assert limits == [15]


# bad sizing

def test_no_ladder_in_the_sizing_fails():
    with pytest.raises(emit.BenchError, match="ladder"):
        emit.render_bench("subadc", {}, SPEC)


@pytest.mark.parametrize("comparators", [14, 16])
def test_comparator_count_other_than_the_sizing_fails(comparators):
    spec = SPEC | {"stage": {"comparators": comparators}}
    with pytest.raises(emit.BenchError, match=f"ladder has 15 thresholds, but the stage has {comparators} comparators") as error:
        emit.render_bench("subadc", RESULT, spec)
    assert str(error.value) == f"bench subadc: the sizing's ladder has 15 thresholds, but the stage has {comparators} comparators"


def _taps(change):
    taps = [list(entry) for entry in TAPS]
    change(taps)
    return {"ladder": dict(RESULT["ladder"], taps=taps)}


@pytest.mark.parametrize("change, message", [
    # one segment off on both taps, so the common mode holds and the threshold moves
    (lambda taps: taps[2].__setitem__(slice(1, 3), [7, 25]), "comparator 3 takes taps 7 and 25"),
    # one segment up on one tap each, so the threshold holds and the common mode moves
    (lambda taps: taps[2].__setitem__(slice(1, 3), [7, 27]), "comparator 3 takes taps 7 and 27"),
    (lambda taps: taps[2].__setitem__(slice(1, 3), [26, 6]), "comparator 3 takes taps 26 and 6"),
    (lambda taps: taps[14].__setitem__(slice(1, 3), [31, 1]), "comparator 15 takes taps 31 and 1"),
    (lambda taps: taps[0].__setitem__(slice(1, 3), [-1, 33]), "comparator 1 takes taps -1 and 33"),
    (lambda taps: taps[4].__setitem__(0, 4), "numbered 1 2 3 4 4 6"),
    (lambda taps: taps.pop(), "ladder has 14 thresholds, but the stage has 15 comparators"),
])
def test_taps_that_do_not_match_the_comparators_fail(change, message):
    with pytest.raises(emit.BenchError, match=message) as error:
        emit.render_bench("subadc", _taps(change), SPEC)
    assert "\n" not in str(error.value)


def test_sized_taps_render():
    deck = emit.render_bench("subadc", RESULT, SPEC)
    assert deck.startswith("* subadc:")
    assert re.search(r"(?m)^Xdut VINP VINN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D0 D1 .* D14 VDD VSS subadc$", deck)
    assert "v(xdut.tap30)" in deck


def test_goal_is_what_the_power_bench_adds():
    spec = tomllib.loads((ROOT / "spec" / "stage.toml").read_text())
    added_ua = (spec["budget"]["comparators_a"] + 2 * spec["ladder"]["aim_a"]) * 1e6
    config = tomllib.loads((ROOT / "signoff" / "stage.toml").read_text())
    rows = [row["max"] for row in config["spec"] if row["name"] == "subadc_current"]
    goals = [goal["max"] for goal in config["goal"] if goal["figure"] in ("spec.subadc_current", "spec.subadc_current.schematic")]
    assert rows == goals == [pytest.approx(added_ua, rel=1e-9)]
