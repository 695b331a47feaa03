"""The step bench's measurement, on a stand-in mdac that carries a known share of the previous input."""

import re
from pathlib import Path

import jinja2
import pytest

from vetstage import crossings, emit, ngspice

ROOT = Path(__file__).parent.parent
TEMPLATES = ROOT / "src" / "vetstage" / "templates"
STANDIN = Path(__file__).parent / "cases" / "benches" / "mdac_memory.spice"
RESIDUE_ERROR = "residue after itself more than 1 % from gA"
RESULT = {"capacitors": {"unit_f": 45.125e-15, "ceq_f": 722e-15, "feedback_f": 180.5e-15, "parasitic_f": 141.6e-15},
          "levels": {"amplifier_common_mode_v": 0.75}}
SPEC = {
    "converter": {"reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9,
                  "amplifier_common_mode_v": 0.75, "input_common_mode_v": 0.9, "full_scale_v": 2.0},
    "stage": {"load_f": 0.25e-12},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}
FIGURES = ("step_rise_mv", "step_fall_mv", "step_small_mv", "rise_residue_v", "fall_residue_v", "small_residue_v",
           "step_error_mv")


def render(result=RESULT, spec=SPEC, cell="mdac", **extra):
    template = emit._environment(TEMPLATES / "benches").get_template("step.sp.j2")
    return template.render(result=result, spec=spec, timing=spec["timing"], cell=cell, **extra)


def _deck(includes=(STANDIN,), **parameters):
    """The mdac rendering on the stand-in; the deck's own defaults come first, so these win."""
    values = {"tau": "25n", "scale": 1} | parameters
    title, body = render().split("\n", 1)
    lines = "".join(f".param {name}={value}\n" for name, value in values.items())
    body = body.replace(".control\n", lines + ".control\n", 1)
    return f"{title}\n.param vdd=1.8\n" + "".join(f".include {path}\n" for path in includes) + body


def _log(tmp_path, **parameters):
    try:
        ngspice.run(_deck(**parameters), tmp_path / "run")
    except ngspice.SimulationError:
        pass
    return (tmp_path / "run" / "run.log").read_text()


def _figures(log):
    found = (re.match(rf"^({'|'.join(FIGURES)}) = ({ngspice.NUMBER})$", line) for line in log.splitlines())
    return {match[1]: float(match[2]) for match in found if match}


def _hand(carry_up=0, carry_down=0, carry_small=0):
    """The carry over gA, in mV: -1 V to +1 V, +1 V to -1 V and -1 V to +0.125 V."""
    return {"step_rise_mv": carry_up * -2 / 4 * 1000, "step_fall_mv": carry_down * 2 / 4 * 1000,
            "step_small_mv": carry_small * -1.125 / 4 * 1000}


# steps

def test_steps_against_hand_calculation(tmp_path):
    carries = {"carry_up": 0.004, "carry_down": 0.002, "carry_small": 0.001}
    log = _log(tmp_path, **carries)
    figures = _figures(log)
    assert RESIDUE_ERROR not in log
    for name, value in _hand(**carries).items():
        assert figures[name] == pytest.approx(value, rel=0.02)
    assert figures["step_error_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["step_error_mv"] == pytest.approx(max(abs(figures[name]) for name in _hand()), rel=1e-6)
    assert figures["rise_residue_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["fall_residue_v"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["small_residue_v"] == pytest.approx(0.5, abs=1e-3)


# rise 2, small 1.125, fall 0.5 mV; fall 2, rise 1, small 0.28 mV; small 2.25, fall 1, rise 0.5 mV
@pytest.mark.parametrize("carries, largest", [
    ({"carry_up": 0.004, "carry_down": 0.001, "carry_small": 0.004}, "step_rise_mv"),
    ({"carry_up": 0.002, "carry_down": 0.004, "carry_small": 0.001}, "step_fall_mv"),
    ({"carry_up": 0.001, "carry_down": 0.002, "carry_small": 0.008}, "step_small_mv"),
])
def test_the_largest_step_is_picked(tmp_path, carries, largest):
    figures = _figures(_log(tmp_path, **carries))
    assert figures["step_error_mv"] == pytest.approx(abs(_hand(**carries)[largest]), rel=0.02)
    assert figures["step_error_mv"] == pytest.approx(abs(figures[largest]), rel=1e-6)


def test_no_carry_leaves_no_step(tmp_path):
    log = _log(tmp_path)
    figures = _figures(log)
    assert RESIDUE_ERROR not in log
    assert set(figures) == set(FIGURES)
    for name in _hand():
        assert abs(figures[name]) < 0.01
    assert figures["step_error_mv"] < 0.01


# The residue settles to within 0.04 % of its target, so scale holds the error just past or inside 1 %
@pytest.mark.parametrize("scale, fails", [(1.0105, True), (1.0095, False)])
def test_residue_after_itself_against_gain(tmp_path, scale, fails):
    log = _log(tmp_path, scale=scale)
    assert (RESIDUE_ERROR in log) == fails


# garbled input

def test_odd_warmup_fails():
    with pytest.raises(jinja2.TemplateRuntimeError, match="even warm-up"):
        render(warmup=11)


def test_missing_standin_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(_deck(includes=()), tmp_path / "run")


# extracted mdac and the step table

SCHEMATIC = """\
** sch_path: mdac.sch
.subckt mdac VINP VINN VOUTP VOUTN
Xresamp VOUTP VOUTN resamp
Xcapdac VINP VINN capdac
.ends
.subckt resamp OUTP OUTN
Rschematic_resamp OUTP OUTN 1k
.ends
.subckt capdac SUMP SUMN
Cschematic_capdac SUMP SUMN 1p
.ends
"""


def _extracted(tmp_path, cells):
    paths = []
    for cell in cells:
        path = tmp_path / f"{cell}.spice"
        path.write_text(f".subckt {cell} A B\nRextracted_{cell} A B 2k\n.ends {cell}\n")
        paths.append(path)
    return paths


def test_extracted_cells_replace_the_schematic_ones(tmp_path):
    schematic = tmp_path / "mdac.spice"
    schematic.write_text(SCHEMATIC)
    merged = crossings.extracted_mdac(schematic, _extracted(tmp_path, ["resamp", "capdac"]), tmp_path / "out" / "merged.spice")
    text = merged.read_text()
    assert "Rschematic" not in text and "Cschematic" not in text
    assert "Rextracted_resamp" in text and "Rextracted_capdac" in text
    assert [name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)].count("resamp") == 1
    assert "Xresamp VOUTP VOUTN resamp" in text and "Xcapdac VINP VINN capdac" in text


def test_missing_extracted_netlist_fails(tmp_path):
    schematic = tmp_path / "mdac.spice"
    schematic.write_text(SCHEMATIC)
    with pytest.raises(ngspice.SimulationError):
        crossings.extracted_mdac(schematic, [tmp_path / "absent.spice"], tmp_path / "merged.spice")
    with pytest.raises(ngspice.SimulationError):
        crossings.extracted_mdac(tmp_path / "absent.spice", _extracted(tmp_path, ["resamp"]), tmp_path / "merged.spice")


def test_extracted_cell_the_schematic_lacks_fails(tmp_path):
    schematic = tmp_path / "mdac.spice"
    schematic.write_text(SCHEMATIC)
    with pytest.raises(ngspice.SimulationError, match="comparator"):
        crossings.extracted_mdac(schematic, _extracted(tmp_path, ["resamp", "comparator"]), tmp_path / "merged.spice")


def test_step_report_keeps_every_case():
    figures = {"step_error_mv": 0.42, "step_rise_mv": -0.42, "step_fall_mv": 0.21, "step_small_mv": -0.06,
               "rise_residue_v": 0.5, "fall_residue_v": -0.5, "small_residue_v": 0.49}
    table = {(crossings.CROSSINGS[0], passives): dict(figures, step_error_mv=error)
             for passives, error in (("typical", 0.42), ("high", 0.5))}
    lines = crossings.report_step(table).splitlines()
    assert len(lines) == 4
    assert lines[0].endswith(" | " + " | ".join(crossings.STEP) + " |")
    assert lines[2] == "| slow and cold | ss | -40 C | 1.62 V | typical | 0.42 | -0.42 | 0.21 | -0.06 | 0.5 | -0.5 | 0.49 |"
    assert lines[3] == "| slow and cold | ss | -40 C | 1.62 V | high | 0.5 | -0.42 | 0.21 | -0.06 | 0.5 | -0.5 | 0.49 |"
