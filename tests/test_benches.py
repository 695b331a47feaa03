"""The measurements of the amp_ac and reset benches, on stand-in cells with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from vetstage import emit, ngspice

CASES = Path(__file__).parent / "cases" / "benches"
WINDOW_ERROR = "Error: output outside 0.3 V to 1.5 V"
NULL_ERROR = "Error: differential output out of range"
RESULT = {"capacitors": {"feedback_f": 180e-15, "ceq_f": 720e-15, "parasitic_f": 140e-15},
          "levels": {"amplifier_common_mode_v": 0.75}}
ARCH = {"stage": {"load_f": 0.25e-12}, "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5}}


def _run(tmp_path, bench, standin, parameters):
    body = emit.render_bench(bench, RESULT, ARCH).split("\n", 1)[1]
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


# the DC loop leaves the input at the offset times A0 / (1 + A0), A0 = 1000
@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_amp_ac_offset_against_hand_calculation(tmp_path, offset):
    figures = _run(tmp_path, "amp_ac", "resamp_offset.spice", {"offset": offset})
    assert figures["op_offset_mv"] == pytest.approx(offset * 1e3 * 1000 / 1001, rel=1e-4)


def test_benches_take_the_sized_capacitors():
    deck = emit.render_bench("amp_ac", RESULT, ARCH)
    assert "cload=0.25p cfb=0.18p" in deck
    deck = emit.render_bench("amp_noise", RESULT, ARCH)
    assert "ceq=0.72p cf=0.18p cp=0.14p cload=0.25p" in deck


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_reset_residue_against_hand_calculation(tmp_path, slope):
    figures = _run(tmp_path, "reset", "resamp_ramp.spice", {"slope": slope})
    assert figures["reset_diff_mv"] == pytest.approx(abs(slope) * 9.759e-6 * 1e3, rel=1e-3)
    assert figures["reset_vocm_v"] == pytest.approx(0.9, abs=1e-6)


NETLISTED = """** sch_path: /somewhere/tb_resamp_amp_ac.sch
**.subckt tb_resamp_amp_ac
Xdut INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS resamp
**** begin user architecture code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
Vdd VDD 0 {vdd}
Xhelp a b helper
**** end user architecture code
**.ends
.subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD
+ VSS
Rdeck INP INN 1
.ends
.subckt helper a b
Rhelp a b 1
.ends
.end
"""


def test_bench_deck_replaces_the_decks_models_supply_and_cells(tmp_path):
    (tmp_path / "amp_ac.spice").write_text(NETLISTED)
    (tmp_path / "resamp.spice").write_text(".subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS\nRown INP INN 2\n.ends\n")
    lines = ngspice.bench_deck(tmp_path / "amp_ac.spice", tmp_path / "resamp.spice", "ss", -40, 1.62).splitlines()
    assert lines[0] == "* amp_ac at ss, -40 C, 1.62 V"
    assert [line for line in lines if line.startswith(".lib")] == [ngspice.model_line("ss")]
    assert [line for line in lines if line.startswith(".param vdd")] == [".param vdd=1.62"]
    assert "Rdeck INP INN 1" not in lines and "+ VSS" not in lines
    assert ".subckt helper a b" in lines and "Rhelp a b 1" in lines
    assert lines[-1] == ".end" and "** sch_path" not in lines[0]


def test_bench_deck_parameters_follow_the_decks_own(tmp_path):
    # ngspice takes the last .param of a name, so a given value must come after the deck's
    (tmp_path / "amp_ac.spice").write_text(NETLISTED)
    (tmp_path / "resamp.spice").write_text(".subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS\n.ends\n")
    lines = ngspice.bench_deck(tmp_path / "amp_ac.spice", tmp_path / "resamp.spice", "tt", 27, 1.8,
                               {"offset": 2e-3}).splitlines()
    assert lines[-2:] == [".param offset=0.002", ".end"]


@pytest.mark.parametrize("missing", ["amp_ac.spice", "resamp.spice"])
def test_bench_deck_missing_input_fails(tmp_path, missing):
    (tmp_path / "amp_ac.spice").write_text(NETLISTED)
    (tmp_path / "resamp.spice").write_text(".subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS\n.ends\n")
    (tmp_path / missing).unlink()
    with pytest.raises(ngspice.SimulationError, match="not found"):
        ngspice.bench_deck(tmp_path / "amp_ac.spice", tmp_path / "resamp.spice", "tt", 27, 1.8)
