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


# subadc and power from their run logs

ROW = {"row_decision_ns": 6.12, "row_decision_k1_ns": 5.8, "row_decision_k8_ns": 6.12, "row_decision_k15_ns": 5.75,
       "decision_errors": 0, "row_ua": 7.9, "ladder_ua": 6.1, "subadc_ua": 20.6, "tap_error_mv": 0.03}
POWER = {"decision_errors": 0, "select_margin_ns": 12.4, "edge_order_ns": 1.9}


def _log(folder, figures, extra=""):
    """A run log as ngspice.run leaves it, with a measure line and the figures the deck echoes."""
    folder.mkdir(parents=True)
    lines = ["Note: No compatibility mode selected!", "", "clocked_8           =  2.950000e-07 at=  2.950000e-07"]
    lines += [f"{name} = {value:g}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + extra + "\n\n* stderr\n")
    return folder / "run.log"


def test_row_log_gives_every_figure(tmp_path):
    assert crossings.read_log(_log(tmp_path / "row", ROW), crossings.ROW) == ROW


@pytest.mark.parametrize("names, figures", [(crossings.ROW, ROW), (crossings.POWER, POWER)])
def test_log_without_a_figure_fails(tmp_path, names, figures):
    for name in names:
        log = _log(tmp_path / name, {key: value for key, value in figures.items() if key != name})
        with pytest.raises(ngspice.SimulationError, match=f"figures not printed: {name}"):
            crossings.read_log(log, names)


@pytest.mark.parametrize("extra, message", [("\nrow_decision_ns = 6.1.2", "unreadable figure line"),
                                            ("\nError: comparator 8 trips outside +-20 mV of its threshold", "trips outside"),
                                            ("\nmeas tran decided_8 when v(D7)=0.81 rise=1 failed!", "failed")])
def test_garbled_log_fails(tmp_path, extra, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        crossings.read_log(_log(tmp_path / "row", ROW, extra), crossings.ROW)


def test_absent_log_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no run log"):
        crossings.read_log(tmp_path / "run.log", crossings.POWER)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_of_two_crossings(tmp_path, first, second):
    slow = dict(ROW, row_decision_ns=7.3, row_decision_k8_ns=7.3, tap_error_mv=0.01)
    fast = dict(ROW, row_decision_ns=4.6, row_decision_k8_ns=4.6, decision_errors=1)
    logs = [_log(tmp_path / "slow", slow), _log(tmp_path / "fast", fast)]
    order = [crossings.CROSSINGS[0], crossings.CROSSINGS[1]]
    table = {order[index]: crossings.read_log(logs[index], crossings.ROW) for index in (first, second)}
    assert crossings.worst(table, crossings.ROW) == dict(ROW, row_decision_ns=7.3, row_decision_k8_ns=7.3, decision_errors=1)
    lines = crossings.report_row(table).splitlines()
    assert len(lines) == 5
    assert lines[-1] == "| worst | | | | 7.3 | 5.8 | 7.3 | 5.75 | 1 | 7.9 | 6.1 | 20.6 | 0.03 |"


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_margins_are_worst_at_their_least(first, second):
    figures = [dict(POWER, select_margin_ns=12.4, edge_order_ns=-0.2), dict(POWER, select_margin_ns=9.1, edge_order_ns=1.9)]
    table = {crossings.CROSSINGS[index]: figures[index] for index in (first, second)}
    assert crossings.worst(table, crossings.POWER) == {"decision_errors": 0, "select_margin_ns": 9.1, "edge_order_ns": -0.2}
    assert crossings.report_power(table).splitlines()[-1] == "| worst | | | | 0 | 9.1 | -0.2 |"


def test_power_report_at_the_slow_and_cold_crossing():
    lines = crossings.report_power({crossings.CROSSINGS[0]: POWER}).splitlines()
    assert lines[0] == "| Crossing | Section | Temperature | Supply | decision_errors | select_margin_ns | edge_order_ns |"
    assert lines[2] == "| slow and cold | ss | -40 C | 1.62 V | 0 | 12.4 | 1.9 |"


def test_worst_of_no_crossing_fails():
    with pytest.raises(ValueError, match="no crossings"):
        crossings.worst({}, crossings.POWER)


def test_missing_subadc_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="netlist not found"):
        crossings.run_row(tmp_path / "absent.spice", tmp_path / "runs", jobs=2)


def test_missing_power_bench_fails(tmp_path):
    netlist = tmp_path / "stage.spice"
    netlist.write_text(".subckt stage A B\n.ends\n")
    with pytest.raises(ngspice.SimulationError, match="testbench not found"):
        crossings.run_power(netlist, tmp_path / "runs", benches=tmp_path / "benches")
