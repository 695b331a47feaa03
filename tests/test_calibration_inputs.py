"""Inputs of the calibration model: the spectrum, weights files, parameters and the calibrate command."""

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vetstage import cli
from vetstage.calibration import converter as model
from vetstage.calibration import options, report, spectrum
from vetstage.calibration import weights as weights_file

ROOT = Path(__file__).parent.parent
INPUTS = ["--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml")]

# a short run without the sizing, one step of the schedule
SHORT = ["--sizes", "", "--unit-sigma-pct", "0.1", "--no-track", "--mu", "2e-6", "--checkpoints", "5"]

POINTS = 8192
RATE = 2e6
GOOD_HZ = 99853.515625


def _sine(cycles, points=POINTS, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def _calibrate(capsys, tmp_path, *arguments):
    try:
        status = cli.main(["calibrate", *INPUTS, "--out", str(tmp_path / "out"), *arguments])
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def _failure(capsys, tmp_path, *arguments):
    """The command's one-line failure message, after checking it returned 1."""
    status, _, err = _calibrate(capsys, tmp_path, *arguments)
    lines = err.strip().splitlines()
    assert status == 1, err
    assert len(lines) == 1 and lines[0].startswith("calibrate: FAIL: "), err
    return lines[0]


def _weights_text(rows, header="element,p,n"):
    return "# made by the test\n" + header + "\n" + "".join(f"{row}\n" for row in rows)


def _nominal_rows(elements=16, step=0.125):
    return [f"{index + 1},{step:.10f},{step:.10f}" for index in range(elements)]


# spectrum.sndr

def test_ideal_ten_bit_quantiser_sndr():
    step = 2 / 1024
    held = _sine(409, amplitude=10 ** (-0.5 / 20))
    quantised = (np.clip(np.floor(held / step), -512, 511) + 0.5) * step
    assert spectrum.sndr(quantised, 409) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_one_harmonic_sets_the_sndr():
    record = _sine(409) + 1e-3 * _sine(3 * 409)
    assert spectrum.sndr(record, 409) == pytest.approx(60.0, abs=0.01)


def test_sndr_needs_a_finite_record_of_eight_samples():
    record = _sine(1, points=8) + 1e-3 * _sine(3, points=8)
    assert spectrum.sndr(record, 1) == pytest.approx(60.0, abs=0.01)
    with pytest.raises(spectrum.SpectrumError, match="at least 8 samples"):
        spectrum.sndr(record[:7], 1)

    for bad in (math.nan, math.inf):
        garbled = _sine(409)
        garbled[100] = bad
        with pytest.raises(spectrum.SpectrumError, match="finite record"):
            spectrum.sndr(garbled, 409)
    with pytest.raises(spectrum.SpectrumError, match="finite record"):
        spectrum.sndr(np.ones((2, POINTS)), 409)


# spectrum.coherent_bin and nearest_coherent

def test_coherent_frequency_gives_its_bin():
    assert spectrum.coherent_bin(GOOD_HZ, RATE, POINTS) == 409


def test_leaking_frequency_names_the_nearest_coherent_one():
    with pytest.raises(spectrum.SpectrumError, match=r"not coherent.*409\.6000 cycles.*nearest coherent one is 99853\.5 Hz"):
        spectrum.coherent_bin(100e3, RATE, POINTS)


def test_coherence_tolerance():
    hertz_per_cycle = RATE / POINTS
    assert spectrum.coherent_bin(409 * (1 + 0.9e-6) * hertz_per_cycle, RATE, POINTS) == 409
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.coherent_bin(409 * (1 + 1.1e-6) * hertz_per_cycle, RATE, POINTS)


def test_even_or_out_of_band_tone_fails():
    with pytest.raises(spectrum.SpectrumError, match=r"410 cycles.*share no factor with 8192.*99853\.5 Hz"):
        spectrum.coherent_bin(410 * RATE / POINTS, RATE, POINTS)

    assert spectrum.coherent_bin(4095 * RATE / POINTS, RATE, POINTS) == 4095
    with pytest.raises(spectrum.SpectrumError, match="between 0 and 4096"):
        spectrum.coherent_bin(4097 * RATE / POINTS, RATE, POINTS)
    with pytest.raises(spectrum.SpectrumError, match="between 0 and 4096"):
        spectrum.coherent_bin(0.0, RATE, POINTS)


def test_nearest_coherent_from_either_side():
    hertz_per_cycle = RATE / POINTS
    assert spectrum.nearest_coherent(100e3, RATE, POINTS) == 409 * hertz_per_cycle
    assert spectrum.nearest_coherent(410.4 * hertz_per_cycle, RATE, POINTS) == 411 * hertz_per_cycle

    # halfway between two odd counts the lower one is taken
    assert spectrum.nearest_coherent(410 * hertz_per_cycle, RATE, POINTS) == 409 * hertz_per_cycle


# weights files

def test_weights_file_reads_back_exactly(tmp_path):
    sides = np.array([[float(f"{0.125 + 1e-5 * index:.10f}") for index in range(16)],
                      [float(f"{0.125 - 3e-6 * index:.10f}") for index in range(16)]])
    path = weights_file.write(tmp_path / "first.csv", sides, "made by the test")
    read = weights_file.read(path, 16)
    assert read.shape == (2, 16)
    assert np.array_equal(read, sides)

    again = weights_file.write(tmp_path / "second.csv", read, "made by the test")
    assert again.read_text() == path.read_text()


def test_missing_weights_file_fails(tmp_path):
    with pytest.raises(model.ConverterError, match="absent.csv not found"):
        weights_file.read(tmp_path / "absent.csv", 16)


@pytest.mark.parametrize("text, message", [
    ("", "first row must be element,p,n"),
    (_weights_text(_nominal_rows(), header="element,positive,negative"), "first row must be element,p,n"),
    (_weights_text(_nominal_rows()[:2] + ["3,0.125,abc"] + _nominal_rows()[3:]), "row 3 is not three numbers: 3,0.125,abc"),
    (_weights_text(_nominal_rows()[:4] + ["5,0.125"] + _nominal_rows()[5:]), "row 5 is not three numbers"),
    (_weights_text(["2,0.125,0.125", "1,0.125,0.125"] + _nominal_rows()[2:]), "row 1 is out of order"),
    (_weights_text(_nominal_rows()[:6] + ["7,nan,0.125"] + _nominal_rows()[7:]), "row 7 is out of order or not finite"),
])
def test_garbled_weights_file_fails(tmp_path, text, message):
    path = tmp_path / "weights.csv"
    path.write_text(text)
    with pytest.raises(model.ConverterError, match=message):
        weights_file.read(path, 16)


@pytest.mark.parametrize("elements", [15, 17])
def test_wrong_length_weights_file_fails(tmp_path, elements):
    path = tmp_path / "weights.csv"
    path.write_text(_weights_text(_nominal_rows(elements)))
    with pytest.raises(model.ConverterError, match=f"holds {elements} elements; the converter has 16"):
        weights_file.read(path, 16)


# stage_from_sides

def test_weight_bound_is_twenty_percent():
    converter = model.Converter()
    offsets = np.zeros(converter.comparators)
    for factor in (1.1999, 0.8001):
        sides = np.full((2, 16), converter.step)
        sides[1, 5] *= factor
        stage = model.stage_from_sides(converter, sides, offsets)
        assert stage.steps[5] == pytest.approx(converter.step * (1 + factor) / 2)
    for factor in (1.2001, 0.7999):
        sides = np.full((2, 16), converter.step)
        sides[0, 9] *= factor
        with pytest.raises(model.ConverterError, match="more than 20 % from the nominal step 0.125"):
            model.stage_from_sides(converter, sides, offsets)


@pytest.mark.parametrize("value", [0.0, -0.125, math.nan])
def test_weight_must_be_positive(value):
    converter = model.Converter()
    sides = np.full((2, 16), converter.step)
    sides[0, 3] = value
    with pytest.raises(model.ConverterError, match="must be a positive number"):
        model.stage_from_sides(converter, sides, np.zeros(converter.comparators))


def test_stage_needs_one_weight_per_element():
    converter = model.Converter()
    with pytest.raises(model.ConverterError, match="needs 16 weights per side, not 15"):
        model.stage_from_sides(converter, np.full((2, 15), converter.step), np.zeros(converter.comparators))


# the summary's worst sample

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_worst_sample(order):
    samples = [SimpleNamespace(seed=3, raw_db=55.0, calibrated_db=60.2, converged_after=1000,
                               history=[(0, 0.0, 1e-4, None)], seconds=1.0),
               SimpleNamespace(seed=4, raw_db=57.0, calibrated_db=59.1, converged_after=3000,
                               history=[(0, 0.0, 2e-4, None)], seconds=1.0)]
    summary = report.summary([samples[index] for index in order], {})
    assert summary["worst_calibrated_sndr_db"] == 59.1
    assert summary["worst_seed"] == 4
    assert summary["worst_raw_sndr_db"] == 55.0
    assert summary["most_conversions_to_converge"] == 3000


# the calibrate command

def test_short_run_writes_its_files_and_its_weights_run_again(capsys, tmp_path):
    status, out, err = _calibrate(capsys, tmp_path, *SHORT, "--conversions", "200000", "--samples", "2")
    assert status == 0, err
    results = tmp_path / "out"
    summary = json.loads((results / "summary.json").read_text())
    assert [sample["seed"] for sample in summary["samples"]] == [1, 2]
    assert summary["worst_calibrated_sndr_db"] == min(sample["calibrated_sndr_db"] for sample in summary["samples"])
    for seed in (1, 2):
        for name in ("dac_weights.csv", "estimated.csv", "convergence.csv"):
            assert (results / f"seed_{seed}" / name).is_file()
    assert (results / "convergence.png").stat().st_size > 0
    assert "worst calibrated SNDR" in out

    drawn = results / "seed_1" / "dac_weights.csv"
    again = tmp_path / "again"
    status, _, err = _calibrate(capsys, again, "--sizes", "", "--no-track", "--mu", "2e-6", "--conversions", "200000",
                                "--checkpoints", "5", "--weights", str(drawn))
    assert status == 0, err
    assert (again / "out" / "seed_1" / "dac_weights.csv").read_text() == drawn.read_text()


def test_missing_weights_fail_the_command(capsys, tmp_path):
    line = _failure(capsys, tmp_path, *SHORT, "--conversions", "1000", "--weights", str(tmp_path / "absent.csv"))
    assert "absent.csv not found" in line


def test_garbled_weights_fail_the_command(capsys, tmp_path):
    path = tmp_path / "weights.csv"
    path.write_text(_weights_text(_nominal_rows()[:2] + ["3,0.125,abc"] + _nominal_rows()[3:]))
    line = _failure(capsys, tmp_path, *SHORT, "--conversions", "1000", "--weights", str(path))
    assert "row 3 is not three numbers" in line


@pytest.mark.parametrize("elements", [15, 17])
def test_wrong_length_weights_fail_the_command(capsys, tmp_path, elements):
    path = tmp_path / "weights.csv"
    path.write_text(_weights_text(_nominal_rows(elements)))
    line = _failure(capsys, tmp_path, *SHORT, "--conversions", "1000", "--weights", str(path))
    assert f"holds {elements} elements; the converter has 16" in line


def test_leaking_test_frequency_fails_the_command(capsys, tmp_path):
    line = _failure(capsys, tmp_path, *SHORT, "--conversions", "1000", "--test-frequency-hz", "100000")
    assert "not coherent" in line and "99853.5 Hz" in line


@pytest.mark.parametrize("mu", ["0", "-0.000001", "-1e-6"])
def test_mu_must_be_positive(capsys, tmp_path, mu):
    line = _failure(capsys, tmp_path, "--sizes", "", "--unit-sigma-pct", "0.1", "--mu", mu, "--conversions", "1000")
    assert "mu must be positive" in line


def test_mu_and_conversions_must_pair(capsys, tmp_path):
    line = _failure(capsys, tmp_path, "--sizes", "", "--unit-sigma-pct", "0.1", "--mu", "1e-6", "2e-7",
                    "--conversions", "1000")
    assert "mu and conversions need one entry each" in line


@pytest.mark.parametrize("text, message", [
    ("bogus_bits = 9\n", "unknown parameter 'bogus_bits'"),
    ('backend_bits = "nine"\n', "backend_bits must be int, not 'nine'"),
    ("dither = 1\n", "dither must be bool, not 1"),
    ("backend_bits = \n", "not valid TOML"),
])
def test_bad_config_fails_the_command(capsys, tmp_path, text, message):
    path = tmp_path / "calibration.toml"
    path.write_text(text)
    line = _failure(capsys, tmp_path, *SHORT, "--conversions", "1000", "--config", str(path))
    assert message in line and str(path) in line


def test_missing_config_fails_the_command(capsys, tmp_path):
    line = _failure(capsys, tmp_path, *SHORT, "--conversions", "1000", "--config", str(tmp_path / "absent.toml"))
    assert "absent.toml not found" in line


def test_drawn_weights_need_the_unit_mismatch(capsys, tmp_path):
    line = _failure(capsys, tmp_path, "--sizes", "", "--mu", "2e-6", "--conversions", "1000")
    assert "drawn weights need the unit mismatch" in line


def test_track_error_needs_the_sizing(capsys, tmp_path):
    line = _failure(capsys, tmp_path, "--sizes", "", "--unit-sigma-pct", "0.1", "--track", "--mu", "2e-6",
                    "--conversions", "1000")
    assert "track error comes from the sizes" in line


# parameter precedence: specification, then the TOML file, then the command line

def _backend_bits(capsys, tmp_path, file_bits=None, line_bits=None):
    arguments = [*SHORT, "--conversions", "20000"]
    if file_bits is not None:
        config = tmp_path / "calibration.toml"
        config.write_text(f"backend_bits = {file_bits}\n")
        arguments += ["--config", str(config)]
    if line_bits is not None:
        arguments += ["--backend-bits", str(line_bits)]
    status, _, err = _calibrate(capsys, tmp_path, *arguments)
    assert status == 0, err
    return json.loads((tmp_path / "out" / "summary.json").read_text())["parameters"]["backend_bits"]


def test_default_backend_bits(capsys, tmp_path):
    assert _backend_bits(capsys, tmp_path) == 8


def test_config_overrides_the_default(capsys, tmp_path):
    assert _backend_bits(capsys, tmp_path, file_bits=9) == 9


@pytest.mark.parametrize("file_bits, line_bits", [(9, 10), (10, 9)])
def test_command_line_overrides_the_config(capsys, tmp_path, file_bits, line_bits):
    assert _backend_bits(capsys, tmp_path, file_bits=file_bits, line_bits=line_bits) == line_bits


def test_checked_converts_and_refuses():
    assert options.checked({"gain": 4, "mu": 2e-6}, "here") == {"gain": 4.0, "mu": [2e-6]}
    with pytest.raises(model.ConverterError, match="here: comparators must be int, not True"):
        options.checked({"comparators": True}, "here")
    with pytest.raises(model.ConverterError, match="here: gain must be float, not '4'"):
        options.checked({"gain": "4"}, "here")
