"""The offset bench's search, decision time and kickback, on a stand-in comparator with known values."""

import math
import re
from pathlib import Path

import jinja2
import pytest

from vetstage import emit, ngspice

ROOT = Path(__file__).parent.parent
TEMPLATES = ROOT / "src" / "vetstage" / "templates"
STANDIN = Path(__file__).parent / "cases" / "benches" / "comparator_ideal.spice"
SPEC = {
    "converter": {"full_scale_v": 2.0, "reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9},
    "stage": {"comparators": 15},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}
BRACKET_ERROR = "Error: the trip point lies outside"
# the largest tap resistance of the ladder in RESULT, at its slowest corner
TAP_OHM = 25e3
# the ladder's largest tap resistance at each corner; the bench takes the largest
RESULT = {"ladder": {"corners": {"tt": {"largest_tap_ohm": 20e3}, "ss": {"largest_tap_ohm": TAP_OHM},
                                 "ff": {"largest_tap_ohm": 15e3}}}}
FIGURES = ("offset_mv", "decision_ns", "kickback_mv", "tap_peak_mv")


def render(spec=SPEC, result=RESULT):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES / "benches"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("offset.sp.j2").render(result=result, spec=spec, timing=spec["timing"])


def _log(tmp_path, threshold=None, **parameters):
    values = {"offset": 0, "delay": 1e-9, "tap_p": 0, "tap_n": 0, "tap_gain": 0} | parameters
    title, body = render().split("\n", 1)
    lines = "".join(f".param {name}={value}\n" for name, value in values.items())
    deck = f"{title}\n.param vdd=1.8\n.include {STANDIN}\n{lines}{body}"
    if threshold is not None:
        # as signoff sets a bench parameter: a .param after the bench's own
        deck = deck.replace("\n.end\n", f"\n.param threshold={threshold}\n.end\n")
    try:
        ngspice.run(deck, tmp_path / "run")
    except ngspice.SimulationError:
        pass
    return (tmp_path / "run" / "run.log").read_text()


def _figures(log):
    found = (re.match(rf"^({'|'.join(FIGURES)}) = ({ngspice.NUMBER})$", line) for line in log.splitlines())
    return {match[1]: float(match[2]) for match in found if match}


@pytest.mark.parametrize("offset_mv", [12.34, -7.5, 0.0])
def test_search_finds_the_offset(tmp_path, offset_mv):
    log = _log(tmp_path, offset=offset_mv * 1e-3)
    assert BRACKET_ERROR not in log
    # eleven halvings of 80 mV leave 0.039 mV, and the middle of the last interval is printed
    assert _figures(log)["offset_mv"] == pytest.approx(offset_mv, abs=0.04)


@pytest.mark.parametrize("offset_mv, fails", [(39.9, False), (40.1, True), (-39.9, False), (-40.1, True)])
def test_a_trip_point_outside_the_bracket_fails(tmp_path, offset_mv, fails):
    log = _log(tmp_path, offset=offset_mv * 1e-3)
    assert (BRACKET_ERROR in log) == fails
    assert ("offset_mv" in _figures(log)) != fails


def test_decision_time_against_hand_calculation(tmp_path):
    # an RC of 3 ns on D crosses half the supply 3 ln 2 ns after PHI1E falls through it
    figures = _figures(_log(tmp_path, offset=5e-3, delay=3e-9))
    assert figures["decision_ns"] == pytest.approx(3 * math.log(2), abs=0.05)


@pytest.mark.parametrize("tap_p, tap_n, expected_mv", [(20e-9, 0, 0.5), (0, 40e-9, 1.0), (40e-9, 20e-9, 1.0), (20e-9, 40e-9, 1.0)])
def test_kickback_is_the_larger_tap_error(tmp_path, tap_p, tap_n, expected_mv):
    # a steady current through the tap's 25 kOhm leaves I R on it when phase 1 takes the threshold
    figures = _figures(_log(tmp_path, tap_p=tap_p, tap_n=tap_n))
    assert figures["kickback_mv"] == pytest.approx(expected_mv, rel=1e-3)
    assert figures["tap_peak_mv"] == pytest.approx(expected_mv, rel=1e-3)
    assert expected_mv == pytest.approx(max(tap_p, tap_n) * TAP_OHM * 1e3)


@pytest.mark.parametrize("threshold", [None, 0, -0.5])
def test_kickback_input_is_full_scale_at_any_threshold(tmp_path, threshold):
    # the stand-in draws 20 nA per volt of input from REFP, so a full-scale input of 1 V
    # leaves 20 nA x 25 kOhm = 0.5 mV whatever the threshold; at threshold 0 a bench that
    # kept the outermost threshold's overdrive drove 1.875 V, beyond the supplies
    figures = _figures(_log(tmp_path, threshold=threshold, offset=0, tap_gain=20e-9))
    assert figures["kickback_mv"] == pytest.approx(0.5, rel=1e-3)


def test_threshold_is_the_outermost():
    deck = render()
    assert ".param vcm=0.9 threshold=0.875" in deck
    assert ".param tap_ohm=25000" in deck


def test_missing_architecture_fails():
    spec = {key: value for key, value in SPEC.items() if key != "converter"}
    with pytest.raises(jinja2.UndefinedError):
        render(spec)
    with pytest.raises(jinja2.UndefinedError):
        render(result={})


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_tap_resistance_is_the_largest_of_the_corners(order):
    corners = {name: RESULT["ladder"]["corners"][name] for name in order}
    assert ".param tap_ohm=25000" in render(result={"ladder": {"corners": corners}})


def test_one_dut_line_and_title():
    title, cell, nets, _ = emit.split_deck("offset", render())
    assert title.startswith("* offset:")
    assert cell == "comparator"
    assert nets == {port: port for port in nets}
