"""The settle bench's measurement, on a first-order stand-in mdac with a known time constant and gain."""

import math
import re
from pathlib import Path

import jinja2
import pytest

from vetstage import netlists, ngspice

ROOT = Path(__file__).parent.parent
TEMPLATES = ROOT / "src" / "vetstage" / "templates"
CASES = Path(__file__).parent / "cases" / "benches"
STANDIN = CASES / "mdac_first_order.spice"
STAGE_STANDIN = CASES / "stagecell_first_order.spice"
GAIN_ERROR = "Error: residue after 2 us more than 1 % from gA"
WINDOW_ERROR = "Error: output outside 0.4 V to 1.4 V"
COMMON_ERROR = "Error: output common mode still moving"
RESULT = {"capacitors": {"unit_f": 45.125e-15, "ceq_f": 722e-15, "feedback_f": 180.5e-15, "parasitic_f": 141.6e-15},
          "levels": {"amplifier_common_mode_v": 0.75}}
SPEC = {
    "converter": {"reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9,
                  "amplifier_common_mode_v": 0.75, "input_common_mode_v": 0.9, "full_scale_v": 2.0},
    "stage": {"load_f": 0.25e-12},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}


def render(result=RESULT, spec=SPEC, **extra):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES / "benches"), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template("settle.sp.j2")
    return template.render(result=result, spec=spec, timing=spec["timing"], **extra)


def _log(tmp_path, control="", cell="mdac", extra="", **parameters):
    """Run log of the bench on the stand-in; the deck's own defaults come first, so these win."""
    values = {"tau": "25n", "scale": 1, "shiftp": 0, "shiftn": 0, "drift": 0, "offset_sigma": 0, "residue": 0.9} | parameters
    title, body = render(cell=cell).split("\n", 1)
    lines = "".join(f".param {name}={value}\n" for name, value in values.items())
    body = body.replace(".control\n", lines + extra + ".control\n" + control, 1)
    includes = [STANDIN] + ([STAGE_STANDIN] if cell == "stage" else [])
    deck = f"{title}\n.param vdd=1.8\n" + "".join(f".include {path}\n" for path in includes) + body
    try:
        ngspice.run(deck, tmp_path / "run")
    except ngspice.SimulationError:
        pass
    return (tmp_path / "run" / "run.log").read_text()


def _figures(log):
    names = ("settling_error_pct", "final_residue_v", "expected_residue_v", "gain_error_pct", "output_high_v",
             "output_low_v", "reset_common_mode_v", "common_mode_step_mv")
    found = (re.match(rf"^({'|'.join(names)}) = ({ngspice.NUMBER})$", line) for line in log.splitlines())
    return {match[1]: float(match[2]) for match in found if match}


def _hand_error(tau, residue=0.9):
    """Settling error of the last amplify phase, started from what the opposite residue left after the gap."""
    settled, final = math.exp(-200e-9 / tau), math.exp(-2000e-9 / tau)
    start = -residue * (1 - settled) * math.exp(-300e-9 / tau)
    return abs((start - residue) * (settled - final)) / 2.0 * 100


@pytest.mark.parametrize("tau", [25e-9, 40e-9])
def test_settling_against_hand_calculation(tmp_path, tau):
    log = _log(tmp_path, tau=tau)
    figures = _figures(log)
    assert GAIN_ERROR not in log and WINDOW_ERROR not in log
    assert figures["settling_error_pct"] == pytest.approx(_hand_error(tau), rel=0.01)
    assert figures["expected_residue_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["final_residue_v"] == pytest.approx(0.9 * (1 - math.exp(-2000e-9 / tau)), abs=1e-5)
    assert figures["output_high_v"] == pytest.approx(1.35, abs=1e-4)
    assert figures["output_low_v"] == pytest.approx(0.45, abs=1e-4)


def test_offset_moves_the_expected_residue(tmp_path):
    figures = _figures(_log(tmp_path, offset_sigma="1m"))
    shift = 3e-3 * (722 + 180.5 + 141.6) / 722
    assert figures["expected_residue_v"] == pytest.approx(0.9 + 4 * shift, abs=1e-5)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("common, residue", [(0.8, 0.9), (1.0, 0.9), (0.9, 0.2)])
def test_input_common_mode_and_residue(tmp_path, common, residue):
    figures = _figures(_log(tmp_path, input_common_mode=common, residue=residue))
    assert figures["expected_residue_v"] == pytest.approx(residue, abs=1e-6)
    assert figures["settling_error_pct"] == pytest.approx(_hand_error(25e-9, residue), rel=0.02)


@pytest.mark.parametrize("scale, fails", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_final_value_against_expected(tmp_path, scale, fails):
    log = _log(tmp_path, scale=scale)
    assert (GAIN_ERROR in log) == fails
    assert _figures(log)["gain_error_pct"] == pytest.approx((scale - 1) * 100, abs=0.01)


# Each output leaves the window at one end, in the negative or in the last conversion only.
@pytest.mark.parametrize("shiftp, shiftn, fails", [
    (0.055, 0, True), (0.045, 0, False),
    (-0.055, 0, True), (-0.045, 0, False),
    (0, 0.055, True), (0, 0.045, False),
    (0, -0.055, True), (0, -0.045, False),
])
def test_output_window(tmp_path, shiftp, shiftn, fails):
    log = _log(tmp_path, shiftp=shiftp, shiftn=shiftn)
    assert (WINDOW_ERROR in log) == fails


# 2000 V/s is 1 mV per conversion
@pytest.mark.parametrize("drift, fails", [(2.2e3, True), (-2.2e3, True), (1.8e3, False), (-1.8e3, False)])
def test_common_mode_still_moving(tmp_path, drift, fails):
    log = _log(tmp_path, drift=drift)
    assert (COMMON_ERROR in log) == fails
    assert _figures(log)["common_mode_step_mv"] == pytest.approx(drift * 500e-9 * 1e3, rel=1e-3)


# The stand-in's ctrl is a bare capacitor, so it keeps whatever the start left on it, while the
# drift moves the output common mode by 30 mV
def test_cmfb_starts_in_its_steady_state_and_is_released(tmp_path):
    probe = ("tran 0.5n 3u\nmeas tran ctrl_start find v(xdut.xresamp.ctrl) at=0\n"
             "meas tran ctrl_late find v(xdut.xresamp.ctrl) at=3u\n")
    log = _log(tmp_path, control=probe, shiftp=0.01, shiftn=0.03, drift=1e4)
    found = dict(re.findall(rf"^(ctrl_start|ctrl_late)\s*=\s*({ngspice.NUMBER})", log, re.M))
    assert float(found["ctrl_start"]) == pytest.approx(0.9 + 0.02 - 0.9 + 0.6, abs=1e-6)
    assert float(found["ctrl_late"]) == pytest.approx(float(found["ctrl_start"]), abs=1e-6)


# A 20 kOhm load across the pins takes 20/22 of the source through the two 1 kOhm source
# resistors, and the expected residue must follow the pins, not the source
def test_a_loaded_input_is_taken_at_the_pins(tmp_path):
    figures = _figures(_log(tmp_path, extra="Rload VINP VINN 20k\n"))
    pins = 0.1 * 20 / 22
    assert figures["expected_residue_v"] == pytest.approx(4 * (pins + 0.125), abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-3)


def test_missing_sizing_fails():
    with pytest.raises(jinja2.UndefinedError):
        render({"capacitors": {"unit_f": 45.125e-15, "ceq_f": 722e-15}})
    with pytest.raises(jinja2.UndefinedError):
        render(spec={name: table for name, table in SPEC.items() if name != "converter"})


def test_one_dut_line_and_title():
    deck = render()
    assert deck.startswith("* settle")
    duts = [line for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert len(duts) == 1 and duts[0].endswith(" mdac")
    assert len(duts[0].split()) == 2 + 35


def test_amplifier_common_mode_from_sizing():
    assert "vcmi=0.81 " in render(RESULT | {"levels": {"amplifier_common_mode_v": 0.81}})
    with pytest.raises(jinja2.UndefinedError):
        render({name: value for name, value in RESULT.items() if name != "levels"})


@pytest.mark.parametrize("cell, ports, inner", [("stage", netlists.STAGE_PORTS, "xdut.xmdac."),
                                                ("mdac", netlists.MDAC_PORTS, "xdut.")])
def test_each_cell_places_its_ports_and_probes_the_mdac(cell, ports, inner):
    deck = render(cell=cell)
    duts = [line.split() for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert duts == [["Xdut", *[port for port, _ in ports], cell]]
    assert len(duts[0]) == 2 + {"stage": 45, "mdac": 35}[cell]
    assert set(re.findall(r"xdut\.[\w.]+", deck)) == {f"{inner}xresamp.ctrl", f"{inner}xresamp.vbref"}


# the stage stand-in holds the mdac stand-in and a sub-ADC that loads nothing
def test_stage_rendering_settles_as_the_mdac_rendering(tmp_path):
    errors = {cell: _figures(_log(tmp_path / cell, cell=cell))["settling_error_pct"] for cell in ("mdac", "stage")}
    assert errors["stage"] == pytest.approx(errors["mdac"], abs=1e-4)
    assert errors["stage"] == pytest.approx(_hand_error(25e-9), rel=0.01)
