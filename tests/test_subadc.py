"""The subadc bench's currents, tap errors and decision count, on a stand-in comparator with known values."""

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vetstage import emit, ngspice

ROOT = Path(__file__).parent.parent
STANDIN = Path(__file__).parent / "cases" / "benches" / "comparator_ideal.spice"
SPEC = {
    "converter": {"full_scale_v": 2.0, "reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9},
    "stage": {"comparators": 15},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}
TAPS = [[k, 16 + 2 * (k - 8), 16 - 2 * (k - 8)] for k in range(1, 16)]
RESULT = {"ladder": {"segments": 32, "segment_length_um": 2.3, "taps": TAPS}}
FIGURES = ("comparators_ua", "clocks_ua", "row_ua", "ladder_ua", "ladder_return_ua", "vcm_ua", "subadc_ua", "tap_error_mv",
           "tap_dc_error_mv", "decision_errors")


def _figures(tmp_path, name, loads=(), **parameters):
    values = {"offset": 0, "delay": 1e-9, "tap_p": 0, "tap_n": 0} | parameters
    title, body = emit.render_bench("subadc", RESULT, SPEC).split("\n", 1)
    lines = "".join(f".param {key}={value}\n" for key, value in values.items())
    lines += "".join(f"Cload{net} {net} 0 {farads}\n" for net, farads in loads)
    deck = f"{title}\n{ngspice.model_line('tt')}\n.param vdd=1.8\n.include {STANDIN}\n{lines}{body}"
    ngspice.run(deck, tmp_path / name)
    log = (tmp_path / name / "run.log").read_text()
    found = (re.match(rf"^({'|'.join(FIGURES)}) = ({ngspice.NUMBER})$", line) for line in log.splitlines())
    return {match[1]: float(match[2]) for match in found if match}


def _tap_errors(draws, segment_ohm):
    """Deviation of every tap from the drawn currents, by nodal analysis of the ladder."""
    count = 31
    conductance = (np.diag(np.full(count, 2.0)) - np.diag(np.ones(count - 1), 1) - np.diag(np.ones(count - 1), -1)) / segment_ohm
    return np.linalg.solve(conductance, -np.asarray(draws[1:32]))


@pytest.fixture(scope="module")
def unloaded(tmp_path_factory):
    return _figures(tmp_path_factory.mktemp("subadc"), "unloaded")


def test_unloaded_row(unloaded):
    assert unloaded["decision_errors"] == 0
    assert unloaded["tap_error_mv"] < 1e-3
    assert unloaded["comparators_ua"] == pytest.approx(0, abs=1e-6)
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
    assert _figures(tmp_path, "offset", offset=offset_mv * 1e-3)["decision_errors"] == errors


@pytest.mark.parametrize("loads, expected_ua", [((("PHI2", 1e-12),), 3.6), ((("PHI1B", 1e-12), ("PHI2", 0.5e-12)), 5.4),
                                                ((("PHI1E", 0.5e-12), ("PHI2B", 1e-12)), 5.4)])
def test_clock_charge_against_c_v_f(tmp_path, loads, expected_ua):
    # each clock charges its load to 1.8 V once in every 500 ns period; the average of a 1 ns edge
    # sampled at its corners reads about 0.7 % high
    figures = _figures(tmp_path, "clocks", loads=loads)
    assert figures["clocks_ua"] == pytest.approx(expected_ua, rel=1e-2)
    assert figures["row_ua"] == pytest.approx(figures["comparators_ua"] + figures["clocks_ua"], rel=1e-4)


def test_no_ladder_in_the_sizing_fails():
    with pytest.raises(emit.BenchError, match="ladder"):
        emit.render_bench("subadc", {}, SPEC)


def test_goal_is_what_the_power_bench_adds():
    spec = tomllib.loads((ROOT / "spec" / "stage.toml").read_text())
    added_ua = (spec["budget"]["comparators_a"] + 2 * spec["ladder"]["aim_a"]) * 1e6
    config = tomllib.loads((ROOT / "signoff" / "stage.toml").read_text())
    rows = [row["max"] for row in config["spec"] if row["name"] == "subadc_current"]
    goals = [goal["max"] for goal in config["goal"] if goal["figure"] == "spec.subadc_current"]
    assert rows == goals == [pytest.approx(added_ua, rel=1e-9)]
