"""The threshold ladder's resistor sweep and its sizing, on the committed resistor tables and on made-up ones."""

import copy
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vetstage import cli, sizing, spec
from vetstage.sizing import ladder, rules
from vetstage.sweeps import gmid, mirror, mismatch, resistor, switches

ROOT = Path(__file__).parent.parent
TABLES = Path(__file__).parent / "cases" / "tables"
ARGUMENTS = ["--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml")]
CORNERS = ("tt", "ss", "ff", "cold")
LENGTHS = np.array([1.0, 2.0, 4.0, 8.0, 16.0])


@pytest.fixture(scope="module")
def stage():
    return spec.load(ROOT / "spec" / "stage.toml", ROOT / "signoff" / "stage.limits.toml")


@pytest.fixture(scope="module")
def swept():
    return {name: resistor.read(resistor.table_path(TABLES, name)) for name in CORNERS}


def _line(end, per_um):
    return np.column_stack([LENGTHS, end + per_um * LENGTHS])


def _with(stage, **ladder_values):
    changed = copy.deepcopy(stage)
    changed.arch["ladder"] |= ladder_values
    return changed


def _current(rows, length, segments=32):
    end, per_um = ladder.fit(rows)
    return 1.0 / (segments * (end + per_um * length))


# sizing

@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_lowest_resistance_corner_binds_in_either_order(stage, order):
    lines = {"tt": _line(960, 995), "ss": _line(1070, 1130), "ff": _line(800, 850)}
    result = ladder.size(stage, {name: lines[name] for name in order})
    # ff needs (3906.25 - 800) / 850 = 3.654 um of the 1 V / (32 x 8 uA) a segment must have
    assert result["segment_length_um"] == 3.7
    assert result["corners"]["ff"]["current_a"] == pytest.approx(1 / (32 * (800 + 850 * 3.7)), rel=1e-9)
    assert max(corner["current_a"] for corner in result["corners"].values()) == result["corners"]["ff"]["current_a"] <= 8e-6
    assert _current(lines["ff"], 3.65) > 8e-6


def test_result_keys_and_corner_figures(stage, swept):
    result = ladder.size(stage, swept)
    assert list(result) == ["segments", "segment_length_um", "aim_a", "corners", "taps"]
    assert list(result["corners"]) == list(CORNERS)
    assert result["segments"] == 32 and result["aim_a"] == 8e-6
    for name, corner in result["corners"].items():
        assert set(corner) == {"segment_ohm", "current_a", "largest_tap_ohm"}
        assert corner["current_a"] == pytest.approx(1.0 / (32 * corner["segment_ohm"]), rel=1e-12)
        # the middle tap sees two halves of 16 segments in parallel
        assert corner["largest_tap_ohm"] == pytest.approx(16 * corner["segment_ohm"] / 2, rel=1e-12)
        assert corner["current_a"] <= 8e-6


def test_aim_just_inside_and_just_past_a_length(stage, swept):
    length = ladder.size(stage, swept)["segment_length_um"]
    current = _current(swept["ff"], length)
    assert ladder.size(_with(stage, aim_a=current * (1 + 1e-6)), swept)["segment_length_um"] == length
    assert ladder.size(_with(stage, aim_a=current * (1 - 1e-6)), swept)["segment_length_um"] == round(length + ladder.STEP, 3)


def test_no_length_up_to_the_longest_swept_meets_the_aim(stage, swept):
    current = _current(swept["ff"], 16.0)
    assert ladder.size(_with(stage, aim_a=current * (1 + 1e-6)), swept)["segment_length_um"] == 16.0
    with pytest.raises(rules.InfeasibleError, match="no ladder segment up to 16 um"):
        ladder.size(_with(stage, aim_a=current * (1 - 1e-6)), swept)


def test_aim_above_the_budget_is_refused(stage, swept):
    assert ladder.size(_with(stage, aim_a=10e-6), swept)["aim_a"] == 10e-6
    with pytest.raises(spec.SpecError, match="above the 10 uA budget"):
        ladder.size(_with(stage, aim_a=10.01e-6), swept)


def test_segment_count_that_misses_the_taps_is_refused(stage, swept):
    assert ladder.size(_with(stage, segments=48), swept)["taps"][0] == [1, 3, 45]
    with pytest.raises(spec.SpecError, match="multiple of 16"):
        ladder.size(_with(stage, segments=30), swept)


def test_taps_of_the_outer_and_middle_thresholds(stage):
    taps = {k: (p, n) for k, p, n in ladder.taps(32, 15)}
    assert len(taps) == 15
    assert taps[1] == (2, 30) and taps[8] == (16, 16) and taps[15] == (30, 2)
    # tap 2 sits 62.5 mV above VREFN, which is VCM + t_1 / 2 with t_1 = -7 x 125 mV
    converter = stage["converter"]
    span = converter["reference_high_v"] - converter["reference_low_v"]
    middle = (converter["reference_high_v"] + converter["reference_low_v"]) / 2
    assert converter["reference_low_v"] + taps[1][0] * span / 32 - middle == pytest.approx(-7 * 0.125 / 2)


def test_sized_ladder_replaces_its_budget(stage):
    figures = [SimpleNamespace(first_current_a=5e-6, second_current_a=20e-6)]
    assert sizing.currents(stage, figures, 1e-6)["ladder"] == 10e-6
    # out of VREFP and into VREFN, as the power bench counts it
    assert sizing.currents(stage, figures, 1e-6, 7.5e-6)["ladder"] == 15e-6


# tables

def _copy_tables(folder, leave_out=None):
    for path in TABLES.glob("*"):
        if path.is_file() and path.name != leave_out:
            shutil.copy(path, folder / path.name)


def test_missing_resistor_table_is_refused(tmp_path, stage, capsys):
    _copy_tables(tmp_path, leave_out="resistor_ff.csv")
    with pytest.raises(sizing.TableError, match="resistor_ff.csv"):
        sizing.load_tables(tmp_path, stage)
    out = tmp_path / "sizing"
    assert cli.main(["size", *ARGUMENTS, "--tables", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
    assert "resistor_ff.csv" in capsys.readouterr().err
    with pytest.raises(ValueError, match="no resistor table for the corners ff"):
        ladder.size(stage, {"tt": _line(960, 995), "ss": _line(1070, 1130)})


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("4,", "4,abc,", 1), "garbled"),
    (lambda text: text.replace("l_um,resistance_ohm", "l_um,ohm"), "not a resistor table"),
    (lambda text: text.replace("\n8,", "\n2,"), "ascending"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "garbled or empty"),
])
def test_garbled_resistor_table_is_refused(tmp_path, stage, capsys, change, reason):
    _copy_tables(tmp_path)
    path = tmp_path / "resistor_ss.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=reason):
        resistor.read(path)
    out = tmp_path / "sizing"
    assert cli.main(["size", *ARGUMENTS, "--tables", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_resistance_off_the_straight_line_is_refused(stage):
    bent = _line(960, 995)
    bent[3, 1] *= 1.05
    with pytest.raises(ValueError, match="off the straight line"):
        ladder.size(stage, {"tt": bent, "ss": _line(1070, 1130), "ff": _line(800, 850)})


# sweep

def test_gmid_runs_a_resistor_session_per_corner(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(gmid, "sweep", lambda out, corners, **keywords: [])
    monkeypatch.setattr(switches, "sweep", lambda out, sizing, kit: (Path(out) / "switch.csv", 1.0))
    monkeypatch.setattr(mirror, "sweep", lambda out, corner, length, kit: (Path(out) / f"mirror_{corner.name}.csv", 1.0))
    monkeypatch.setattr(mismatch, "sweep", lambda out, devices, kit: (Path(out) / "mismatch.csv", 1.0))
    monkeypatch.setattr(resistor, "sweep", lambda out, corner, voltage, res, cap, kit: calls.append(
        (corner.name, corner.process, corner.temp, round(voltage, 12), res)) or (resistor.table_path(out, corner.name), 1.0))
    gmid.main(tmp_path, jobs=1, limits=ROOT / "signoff" / "stage.limits.toml", spec_path=ROOT / "spec" / "stage.toml")
    assert sorted(calls) == sorted([("tt", "tt", 27, 0.03125, None), ("ss", "ss", 85, 0.03125, "high"),
                                    ("ff", "ff", -40, 0.03125, "low"), ("cold", "ss", -40, 0.03125, None)])


def test_swept_resistance_against_the_kit_formula(tmp_path, swept):
    corner = gmid.Corner("tt", "tt", 1.8, 27)
    path, _ = resistor.sweep(tmp_path, corner, 0.03125)
    assert "written by vetstage gmid" in path.read_text().splitlines()[0]
    rows = resistor.read(path)
    assert np.allclose(rows, swept["tt"], rtol=1e-5)

    # The kit's sky130_fd_pr__res_high_po at w = 0.35 um and tt: one head of 345.8312 ohm squares
    # over (weff + 0.1558) um, and a body of 325 ohm/sq over (L + 0.247) / weff squares with its
    # tc1 and tc2 about 30 C. Its voltage coefficients are commented out in the kit, so none apply.
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    temperature = 1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2
    formula = 345.8312 / (weff + 0.1558) + 325.0 * (4 + 0.247) / weff * temperature
    assert rows[rows[:, 0] == 4][0, 1] == pytest.approx(formula, rel=0.01)
