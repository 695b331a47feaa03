"""The crossings table of vetstage crossings."""

import pytest

from vetstage import crossings, ngspice


def test_report_keeps_every_crossing_and_figure():
    figures = {"dc_gain_db": 84.2, "ugf_mhz": 39.4, "phase_margin_deg": 76.0, "op_vocm_v": 0.897, "reset_diff_mv": 16.7}
    table = {crossings.CROSSINGS[1]: dict(figures, dc_gain_db=81.8), crossings.CROSSINGS[0]: figures}
    lines = crossings.report(table).splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| fast and hot at low supply | ff | 85 C | 1.62 V | 81.8 |")
    assert lines[3].startswith("| slow and cold | ss | -40 C | 1.62 V | 84.2 |")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        crossings.run(tmp_path / "absent.spice", tmp_path / "runs", jobs=2)


def test_stage_report_keeps_every_case():
    figures = {"settling_error_pct": 0.0048, "gain_error_pct": -0.4, "output_low_v": 0.458, "output_high_v": 1.38}
    table = {(crossings.CROSSINGS[0], "plain"): figures,
             (crossings.CROSSINGS[0], "residue 0.15 V"): dict(figures, settling_error_pct=0.001)}
    lines = crossings.report_stage(table).splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| slow and cold | ss | -40 C | 1.62 V | plain | 0.0048 |")
    assert lines[3].startswith("| slow and cold | ss | -40 C | 1.62 V | residue 0.15 V | 0.001 |")


def test_missing_stage_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        crossings.run_stage(tmp_path / "absent.spice", tmp_path / "runs", jobs=2)


def test_startup_report():
    table = {crossings.CROSSINGS[0]: {"startup_conversions": 19, "startup_step_mv": 0.2, "startup_common_mode_v": 0.903}}
    lines = crossings.report_startup(table).splitlines()
    assert len(lines) == 3
    assert lines[2] == "| slow and cold | ss | -40 C | 1.62 V | 19 | 0.2 | 0.903 |"


def test_missing_startup_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        crossings.run_startup(tmp_path / "absent.spice", tmp_path / "runs")
