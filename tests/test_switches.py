"""Sizing rule 4: switch conductance, tracking and widths, against hand calculations."""

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from vetstage import spec
from vetstage.sizing import rules, switches

ROOT = Path(__file__).parent.parent
TABLE = Path(__file__).parent / "cases" / "gmid" / "switch.csv"


def _table(tmp_path, n, p):
    """A switch table whose gate conductance per um is n(level) + 2 p(level)."""
    levels = np.arange(0, 1.621, 0.01)
    lines = ["# made by the test", ",".join(switches.COLUMNS)]
    lines += [f"{level:.4g},{n(level):.6g},{p(level):.6g}" for level in levels]
    path = tmp_path / "switch.csv"
    path.write_text("\n".join(lines) + "\n")
    return switches.Conductance(path)


@pytest.fixture(scope="module")
def stage():
    return spec.load(ROOT / "spec" / "stage.toml", ROOT / "signoff" / "stage.limits.toml")


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        switches.Conductance(tmp_path / "absent.csv")
    (tmp_path / "bad.csv").write_text("level_v,n_siemens_per_um,p_siemens_per_um\n0,1e-4,abc\n")
    with pytest.raises(ValueError, match="garbled"):
        switches.Conductance(tmp_path / "bad.csv")
    (tmp_path / "other.csv").write_text("l_um,vgs\n1,2\n")
    with pytest.raises(ValueError, match="not a switch table"):
        switches.Conductance(tmp_path / "other.csv")


def test_secant_of_a_linear_conductance(tmp_path):
    table = _table(tmp_path, lambda v: 1e-4 + 1e-4 * v, lambda v: 1e-6)
    # the integral of a + b v over [0.2, 1.0], over the span, is a + b 0.6, plus the pfet twice
    assert float(table.secant(np.array(1.0), np.array(0.2))) == pytest.approx(1.6e-4 + 2e-6, rel=1e-6)
    assert float(table.secant(np.array(0.2), np.array(1.0))) == pytest.approx(1.6e-4 + 2e-6, rel=1e-6)


def test_constant_switch_is_a_first_order_lowpass(tmp_path):
    table = _table(tmp_path, lambda v: 5e-5, lambda v: 2.5e-5)
    capacitance, width = 1e-12, 1.0
    tau = capacitance / (width * 1e-4)
    frequency = 1e6
    figure, departure = switches.sine_tracking([width], table, capacitance, 0.9, 0.5, frequency, step=1e-9)
    assert figure[0] > 90
    # the held difference lags the input by the RC transfer
    omega = 2 * math.pi * frequency * tau
    gain = 1 / math.sqrt(1 + omega ** 2)
    hand = 1.0 * math.sqrt((1 - gain * math.cos(math.atan(omega))) ** 2 + (gain * math.sin(math.atan(omega))) ** 2)
    assert departure[0] == pytest.approx(hand, rel=0.02)


def test_step_error_of_a_constant_switch(tmp_path):
    table = _table(tmp_path, lambda v: 5e-5, lambda v: 2.5e-5)
    tau = 1e-12 / 1e-4
    error = switches.step_error([1.0], table, 1e-12, 0.4, 1.4, 50e-9)[0]
    assert error == pytest.approx(2.0 * math.exp(-50e-9 / tau), rel=0.01)


def test_sinad_of_a_known_harmonic():
    times = np.arange(2000) * 1e-9
    wave = np.sin(2 * math.pi * 1e6 * times) + 10 ** (-62 / 20) * np.sin(2 * math.pi * 3e6 * times)
    assert switches.sinad(wave, 1e6, times)[0] == pytest.approx(62.0, abs=0.01)


def test_smallest_width_just_past_its_bound():
    width = switches._smallest(lambda widths: np.asarray(widths) >= 12.34)
    assert width == 12.35
    assert switches._smallest(lambda widths: np.asarray(widths) >= 3000.0) is None


def test_ninth_hand_calculation():
    assert switches.ninth(1e-12, 0.9, 90e-9, lambda level: 1e-4, 9) == pytest.approx(1.0, rel=1e-9)


def test_input_switch_on_the_kit_table(stage):
    table = switches.Conductance(TABLE)
    caps = rules.capacitors(stage, 140e-15, 0.5)
    result = switches.input_switch(stage, caps, table, 0.093)
    assert result["bound_by"] == "sinad" and result["sinad_db"] >= 62
    narrower = switches.sine_tracking([result["nfet_width_um"] - 0.1], table, caps.ceq_f, 0.9, 0.5, 1e5)[0][0]
    assert narrower < 62


def test_input_switch_bound_by_the_step(stage):
    table = switches.Conductance(TABLE)
    short = copy.deepcopy(stage)
    short.arch["timing"]["track_ns"] = 0.2
    caps = rules.capacitors(stage, 140e-15, 0.5)
    result = switches.input_switch(short, caps, table, 0.093)
    assert result["bound_by"] == "step"
    assert result["widths_um"]["step"] > result["widths_um"]["sinad"]


def test_track_delay_gives_the_sampled_sinad_of_the_tracking_run(stage):
    # the behavioural converter's first-order track error against the integrated tracking
    table = switches.Conductance(TABLE)
    caps = rules.capacitors(stage, 140e-15, 0.5)
    gate = switches.input_switch(stage, caps, table, 0.093)
    delay = switches.track_delay(gate["nfet_width_um"], table, caps.ceq_f, 0.9, 1.0)
    times = np.arange(5000) * 2e-9
    wave = np.sin(2 * math.pi * 1e5 * times)
    slope = 2 * math.pi * 1e5 * np.cos(2 * math.pi * 1e5 * times)
    held = wave - np.interp(wave, delay["level_v"], delay["delay_s"]) * slope
    assert switches.sinad(held, 1e5, times)[0] == pytest.approx(gate["sinad_db"], abs=0.5)
    assert np.abs(held - wave).max() == pytest.approx(gate["departure_v"], rel=0.1)


def test_track_delay_is_the_mean_of_the_two_sides():
    table = switches.Conductance(TABLE)
    delay = switches.track_delay(10.0, table, 1e-12, 0.9, 1.0)
    index = delay["level_v"].index(0.5)
    expected = (1e-12 / (10 * table.gate(1.15)) + 1e-12 / (10 * table.gate(0.65))) / 2
    assert delay["delay_s"][index] == pytest.approx(expected, rel=1e-12)
    assert delay["delay_s"] == pytest.approx(delay["delay_s"][::-1], rel=1e-12)


# the summing-node gate and the output short

def test_recovery_of_a_constant_switch(tmp_path):
    table = _table(tmp_path, lambda v: 5e-5, lambda v: 2.5e-5)
    tau = 1e-12 / 1e-4
    left = switches.recovery([1.0, 2.0], table, 1e-12, 0.8, 0.7, 30e-9)
    assert left[0] == pytest.approx(0.7 * math.exp(-30e-9 / tau), rel=0.01)
    assert left[1] == pytest.approx(0.7 * math.exp(-60e-9 / tau), rel=0.01)


def test_recovery_pulled_back_by_the_pfet(tmp_path):
    # an nfet that is off above 0.9 V leaves the kick where it is; the pfet carries it
    off_above = _table(tmp_path, lambda v: 1e-4 if v < 0.795 else 1e-12, lambda v: 1e-12)
    assert switches.recovery([10.0], off_above, 1e-12, 0.8, 0.7, 100e-9)[0] > 0.5
    both = _table(tmp_path, lambda v: 1e-4 if v < 0.795 else 1e-12, lambda v: 5e-5)
    assert switches.recovery([10.0], both, 1e-12, 0.8, 0.7, 100e-9)[0] < 1e-3


def test_reset_gain_hand_calculation():
    # gm1 / 2 G_SO times gm2 / 2 G_SH
    assert switches.reset_gain(100e-6, 340e-6, 200e-6, 85e-6) == pytest.approx(0.25 * 2.0, rel=1e-9)


def test_output_short_just_holds_the_gain(stage, tmp_path):
    table = _table(tmp_path, lambda v: 2e-5 if v < 0.8 else 1e-6, lambda v: 1e-7)
    short = switches.output_short(stage, table, 100e-6, 340e-6, 0.75)
    reset = stage["cells"]["reset"]
    first = reset["first_short_width"] * reset["first_short_fingers"] * 2e-5
    assert short["first_conductance_s"] == pytest.approx(first, rel=1e-9)
    assert short["gain"] <= 1
    assert short["fingers"] > 1
    one_less = (short["fingers"] - 1) * reset["output_short_width"] * 1.2e-6
    assert switches.reset_gain(100e-6, 340e-6, first, one_less) > 1
    assert short["pfet_width_um"] == pytest.approx(2 * short["width_um"])


def test_output_short_fails_without_a_first_short(stage, tmp_path):
    table = _table(tmp_path, lambda v: 2e-5, lambda v: 1e-6)
    garbled = copy.deepcopy(stage)
    garbled.arch["cells"]["reset"]["first_short_fingers"] = 0
    with pytest.raises(ValueError, match="first-stage short"):
        switches.output_short(garbled, table, 100e-6, 340e-6, 0.75)


def test_summing_switch_loaded_by_the_reset_gain(stage):
    table = switches.Conductance(TABLE)
    caps = rules.capacitors(stage, 140e-15, 0.5)
    alone = switches.summing_switch(stage, caps, table, 0.8, 0.0)
    loaded = switches.summing_switch(stage, caps, table, 0.8, 1.0)
    assert loaded["load_f"] - alone["load_f"] == pytest.approx(caps.feedback_f, rel=1e-9)
    assert loaded["width_um"] > alone["width_um"]
    # the kick is the reference span times Ceq over the node
    node = caps.ceq_f + caps.feedback_f + caps.parasitic_f
    assert loaded["kick_v"] == pytest.approx(1.0 * caps.ceq_f / node, rel=1e-9)
    assert loaded["recovered_v"] <= loaded["error_limit_v"]
    narrower = switches.recovery([loaded["widths_um"]["kick"] - 0.05], table, loaded["load_f"], 0.8, loaded["kick_v"],
                                 loaded["phase_s"] / 2)[0]
    assert narrower > loaded["error_limit_v"]
