"""The startup bench's rest count, on a stand-in mdac with a known common-mode drift or step."""

import re
from pathlib import Path

import jinja2
import pytest

from vetstage import emit, netlists, ngspice

ROOT = Path(__file__).parent.parent
TEMPLATES = ROOT / "src" / "vetstage" / "templates"
STANDIN = Path(__file__).parent / "cases" / "benches" / "mdac_common_mode.spice"
RESULT = {"capacitors": {"unit_f": 81.92e-15, "ceq_f": 1310.72e-15, "feedback_f": 327.68e-15},
          "levels": {"amplifier_common_mode_v": 0.8}}
SPEC = {
    "converter": {"reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9,
                  "input_common_mode_v": 0.9},
    "stage": {"load_f": 0.25e-12},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}
PERIOD_NS = 500
CONVERSIONS = 24
# the common mode is taken at the end of each reset, 255 ns into the conversion
SAMPLED_NS = 255
FIGURES = ("start_common_mode_v", "startup_conversions", "startup_step_mv", "startup_common_mode_v")


def render(result=RESULT, spec=SPEC, **extra):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES / "benches"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("startup.sp.j2").render(result=result, spec=spec, timing=spec["timing"], **extra)


def _figures(tmp_path, **parameters):
    values = {"shiftp": 0, "shiftn": 0, "drift": 0, "kick": 0, "kick_at": 1, "second_kick": 0, "second_kick_at": 1}
    values |= parameters
    title, body = render().split("\n", 1)
    lines = "".join(f".param {name}={value}\n" for name, value in values.items())
    body = body.replace(".control\n", lines + ".control\n", 1)
    printed = ngspice.run(f"{title}\n.param vdd=1.8\n.include {STANDIN}\n{body}", tmp_path / "run")
    return {name: printed[name] for name in FIGURES}


def _at(conversion):
    return f"{(conversion - 1) * PERIOD_NS + SAMPLED_NS + 100}n"


def test_a_resting_stage_rests_from_the_first_step(tmp_path):
    figures = _figures(tmp_path, shiftp=0.01, shiftn=0.03)
    assert figures["startup_conversions"] == 1
    assert figures["start_common_mode_v"] == pytest.approx(0.92, abs=1e-6)
    assert figures["startup_common_mode_v"] == pytest.approx(0.92, abs=1e-6)
    assert figures["startup_step_mv"] == pytest.approx(0, abs=1e-6)


# 2000 V/s is 1 mV per conversion, either way
@pytest.mark.parametrize("drift, rests", [(1.98e3, True), (2.02e3, False), (-1.98e3, True), (-2.02e3, False)])
def test_a_drift_just_inside_or_past_the_step_limit(tmp_path, drift, rests):
    figures = _figures(tmp_path, drift=drift)
    assert figures["startup_conversions"] == (1 if rests else CONVERSIONS + 1)
    assert figures["startup_step_mv"] == pytest.approx(abs(drift) * PERIOD_NS * 1e-9 * 1e3, rel=1e-3)


# a 5 mV step of the common mode between the samples of conversions k - 1 and k, up or down, early or late
@pytest.mark.parametrize("kick", [5e-3, -5e-3])
@pytest.mark.parametrize("conversion", [3, 17])
def test_the_last_large_step_sets_the_count(tmp_path, kick, conversion):
    figures = _figures(tmp_path, kick=kick, kick_at=_at(conversion))
    assert figures["startup_conversions"] == conversion + 1
    assert figures["startup_common_mode_v"] == pytest.approx(0.9 + kick, abs=1e-6)


# a large and a small step, the large one first or last: the count follows the last large one
@pytest.mark.parametrize("early, late, count", [(3e-3, 0.5e-3, 6), (0.5e-3, 3e-3, 13)])
def test_two_steps_in_either_order(tmp_path, early, late, count):
    figures = _figures(tmp_path, kick=early, kick_at=_at(5), second_kick=late, second_kick_at=_at(12))
    assert figures["startup_conversions"] == count


def test_a_step_in_the_last_conversion_never_rests(tmp_path):
    figures = _figures(tmp_path, kick=2e-3, kick_at=_at(CONVERSIONS - 1))
    assert figures["startup_conversions"] == CONVERSIONS + 1
    assert figures["startup_step_mv"] == pytest.approx(2, rel=1e-3)


def test_the_limit_is_a_count_of_conversions():
    deck = render(conversions=10)
    assert "tran 0.5n 5000n" in deck
    assert "let startup_conversions = 11" in deck


def test_missing_sizing_fails():
    with pytest.raises(jinja2.UndefinedError):
        render({"capacitors": {"unit_f": 81.92e-15, "ceq_f": 1310.72e-15}})
    with pytest.raises(jinja2.UndefinedError):
        render(spec={name: table for name, table in SPEC.items() if name != "converter"})


def test_title_and_one_dut_line():
    deck = render()
    assert deck.startswith("* startup")
    duts = [line for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert len(duts) == 1 and duts[0].endswith(" mdac")


# startup is rendered for mdac only
def test_rendered_for_mdac_alone_and_probes_nothing_inside():
    assert emit.bench_variants("startup") == [("startup", None)]
    deck = render()
    duts = [line.split() for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert duts == [["Xdut", *[port for port, _ in netlists.MDAC_PORTS], "mdac"]]
    assert len(duts[0]) == 2 + 35
    assert "xdut." not in deck.lower()
