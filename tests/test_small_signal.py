"""The noise, gain and psrr benches of the stage, on a linear stand-in mdac with known answers."""

import math
import re
from pathlib import Path

import pytest

from vetstage import emit, netlists, ngspice

STANDIN = Path(__file__).parent / "cases" / "benches" / "mdac_linear.spice"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
COMMON_ERROR = "Error: output common mode outside 0.8 V to 1.0 V"
DIFFERENTIAL_ERROR = "Error: differential output beyond 10 mV"
RESULT = {"capacitors": {"unit_f": 45e-15, "ceq_f": 720e-15, "feedback_f": 180e-15, "parasitic_f": 140e-15},
          "levels": {"amplifier_common_mode_v": 0.75}}
ARCH = {
    "converter": {"reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9,
                  "input_common_mode_v": 0.9, "sample_rate_hz": 2e6, "fft_points": 8192},
    "stage": {"load_f": 0.25e-12},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}
PARAMETERS = {"gain": 4, "supply": 1e-3, "shiftp": 0, "shiftn": 0}


def _log(tmp_path, bench, **parameters):
    """Run log of a bench on the stand-in; the given values come after the deck's own, so they win."""
    title, body = emit.render_bench(bench, RESULT, ARCH).split("\n", 1)
    lines = "".join(f".param {name}={value}\n" for name, value in (PARAMETERS | parameters).items())
    body = body.replace(".control\n", lines + ".control\n", 1)
    deck = f"{title}\n.param vdd=1.8\n.include {STANDIN}\n{body}"
    try:
        return ngspice.run(deck, tmp_path / "run"), (tmp_path / "run" / "run.log").read_text()
    except ngspice.SimulationError:
        return None, (tmp_path / "run" / "run.log").read_text()


def test_noise_against_hand_calculation(tmp_path):
    figures, _ = _log(tmp_path, "noise")
    thermal = BOLTZMANN * KELVIN
    caps = RESULT["capacitors"]
    share = 1 + (caps["feedback_f"] + caps["parasitic_f"]) / caps["ceq_f"]
    summing, output = thermal / 1e-12, thermal / (2e-12 + 0.25e-12)
    track = math.sqrt(2 * (share ** 2 * summing + (caps["feedback_f"] / caps["ceq_f"]) ** 2 * output))
    amplify = math.sqrt(2 * output) / 4
    assert figures["track_noise_uvrms"] == pytest.approx(track * 1e6, rel=5e-3)
    assert figures["amplify_noise_uvrms"] == pytest.approx(amplify * 1e6, rel=5e-3)
    assert figures["input_noise_uvrms"] == pytest.approx(math.hypot(track, amplify) * 1e6, rel=5e-3)


@pytest.mark.parametrize("gain", [3.996, 4.004])
def test_gain_error_against_hand_calculation(tmp_path, gain):
    figures, _ = _log(tmp_path, "gain", gain=gain)
    # the 10 kOhm outputs into the bench's 100 MOhm holds
    loaded = gain * 1e8 / (1e8 + 1e4)
    assert figures["closed_loop_gain"] == pytest.approx(loaded, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx((loaded / 4 - 1) * 100, rel=1e-3)


@pytest.mark.parametrize("supply", [1e-3, 1e-2])
def test_psrr_against_hand_calculation(tmp_path, supply):
    figures, _ = _log(tmp_path, "psrr", supply=supply)
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(supply), abs=1e-3)
    assert figures["psrr_input_db"] == pytest.approx(-20 * math.log10(supply / 4), abs=1e-3)


@pytest.mark.parametrize("bench", ["noise", "gain", "psrr"])
@pytest.mark.parametrize("shiftp, shiftn, common, differential", [
    (-0.0995, -0.0995, False, False), (-0.1005, -0.1005, True, False),
    (0.0995, 0.0995, False, False), (0.1005, 0.1005, True, False),
    (0.0049, -0.0049, False, False), (0.0051, -0.0051, False, True), (-0.0051, 0.0051, False, True),
])
def test_operating_point_out_of_range_fails(tmp_path, bench, shiftp, shiftn, common, differential):
    figures, log = _log(tmp_path, bench, shiftp=shiftp, shiftn=shiftn)
    assert (COMMON_ERROR in log) == common
    assert (DIFFERENTIAL_ERROR in log) == differential
    assert (figures is None) == (common or differential)


@pytest.mark.parametrize("cut", [False, True])
def test_noise_bench_without_its_track_part_fails(tmp_path, cut):
    deck = emit.render_bench("noise", RESULT, ARCH)
    if cut:
        deck = deck[:deck.index("* track: PHI1")] + deck[deck.index("* amplify: PHI2"):]
    title, body = deck.split("\n", 1)
    values = "".join(f".param {name}={value}\n" for name, value in PARAMETERS.items())
    text = f"{title}\n.param vdd=1.8\n.include {STANDIN}\n{values}{body}"
    figures = ["track_noise_uvrms", "amplify_noise_uvrms", "input_noise_uvrms"]
    if not cut:
        assert set(figures) <= set(ngspice.run(text, tmp_path / "run", figures=figures))
        return
    with pytest.raises(ngspice.SimulationError, match="noise4|track"):
        ngspice.run(text, tmp_path / "run", figures=figures)


@pytest.mark.parametrize("bench", ["noise", "psrr"])
@pytest.mark.parametrize("cell, ports, inner", [("stage", netlists.STAGE_PORTS, "xdut.xmdac."),
                                                ("mdac", netlists.MDAC_PORTS, "xdut.")])
def test_each_cell_places_its_ports_and_probes_the_mdac(bench, cell, ports, inner):
    deck = emit.render_bench(bench, RESULT, ARCH, cell=cell)
    duts = [line.split() for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert duts == [["Xdut", *[port for port, _ in ports], cell]]
    assert len(duts[0]) == 2 + {"stage": 45, "mdac": 35}[cell]
    nets = {"sump", "sumn", "xresamp.ctrl", "xresamp.vbref"}
    if bench == "noise":
        nets |= {f"b{side}{i}" for side in "pn" for i in range(16)}
    assert set(re.findall(r"xdut\.[\w.]+", deck)) == {inner + net for net in nets}
