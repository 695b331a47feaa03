"""The measurements of the amp_ac and reset benches, on stand-in cells with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from vetstage import ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
WINDOW_ERROR = "Error: output outside 0.3 V to 1.5 V"
NULL_ERROR = "Error: differential output out of range"


def _run(tmp_path, bench, standin, parameters):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    deck = f"* {bench} on {standin}\n.param vdd=1.8 {values}\n.include {CASES / standin}\n{body}"
    return ngspice.run(deck, tmp_path / "run")


def _log(tmp_path, bench, standin, parameters):
    """The run log of a deck that may stop on an error, for its op-check lines."""
    try:
        _run(tmp_path, bench, standin, parameters)
    except ngspice.SimulationError:
        pass
    return (tmp_path / "run" / "run.log").read_text()


def test_amp_ac_against_hand_calculation(tmp_path):
    figures = _run(tmp_path, "amp_ac", "resamp_looped.spice", {"cm": 0.9})
    frequency = np.logspace(5, 8, 300001)
    gain = 1000 / np.sqrt(1 + (frequency / 10e3) ** 2) / np.sqrt(1 + (frequency / 20e6) ** 2)
    unity = frequency[np.argmin(abs(gain - 1))]
    margin = 180 - math.degrees(math.atan(unity / 10e3) + math.atan(unity / 20e6))
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["op_vocm_v"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("common, fails", [(0.295, True), (0.305, False), (1.495, False), (1.505, True)])
def test_amp_ac_output_window(tmp_path, common, fails):
    log = _log(tmp_path, "amp_ac", "resamp_looped.spice", {"cm": common})
    assert (WINDOW_ERROR in log) == fails


@pytest.mark.parametrize("outp, outn, window, null", [
    (0.295, 0.300, True, False), (0.300, 0.295, True, False), (0.305, 0.310, False, False),
    (1.505, 1.500, True, False), (1.500, 1.505, True, False), (1.490, 1.495, False, False),
    (0.900, 0.9105, False, True), (0.9105, 0.900, False, True), (0.900, 0.9095, False, False),
])
def test_amp_ac_checks_unequal_outputs(tmp_path, outp, outn, window, null):
    log = _log(tmp_path, "amp_ac", "resamp_fixed.spice", {"outp": outp, "outn": outn})
    assert (WINDOW_ERROR in log) == window
    assert (NULL_ERROR in log) == null


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_reset_residue_against_hand_calculation(tmp_path, slope):
    figures = _run(tmp_path, "reset", "resamp_ramp.spice", {"slope": slope})
    assert figures["reset_diff_mv"] == pytest.approx(abs(slope) * 9.759e-6 * 1e3, rel=1e-3)
    assert figures["reset_vocm_v"] == pytest.approx(0.9, abs=1e-6)
