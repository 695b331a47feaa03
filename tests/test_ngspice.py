import os
import subprocess
import sys
from pathlib import Path

import pytest

from vetstage import ngspice
from vetstage.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "ngspice"


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("divider") / "run"
    figures = ngspice.run(CASES / "rc_divider.spice", run_dir, figures=("vout", "tau"))
    return run_dir, figures


def test_divider_figures(divider):
    _, figures = divider

    # 1 V across 1k over 3k; tau from 1n and 1k parallel 3k
    assert figures["vout"] == pytest.approx(0.75, rel=1e-6)
    assert figures["tau"] == pytest.approx(750e-9, rel=0.01)


def test_run_folder(divider):
    run_dir, _ = divider
    assert "vout" in (run_dir / "run.log").read_text()
    spiceinit = (run_dir / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit
    assert "set ngbehavior=hsa" in spiceinit
    assert ".options itl1=100 itl2=100" in (run_dir / "rc_divider.spice").read_text()

    with pytest.raises(SimulationError, match="already holds a run"):
        ngspice.run(CASES / "rc_divider.spice", run_dir)


def test_deck_text_and_iteration_limit(tmp_path, monkeypatch):
    calls, real_run = [], ngspice.subprocess.run

    def recording_run(*args, **kwargs):
        calls.append(kwargs)
        return real_run(*args, **kwargs)

    monkeypatch.setattr(ngspice.subprocess, "run", recording_run)
    deck = (CASES / "rc_divider.spice").read_text()
    ngspice.run(deck, tmp_path / "run", figures=("vout",), max_iterations=40)

    assert calls[0]["env"]["OMP_NUM_THREADS"] == "1"
    assert ".options itl1=40 itl2=40" in (tmp_path / "run" / "deck.spice").read_text()


@pytest.mark.parametrize("given, expected", [(None, "1"), ("3", "3")])
def test_the_package_keeps_blas_to_one_thread_unless_told(given, expected):
    environment = {key: value for key, value in os.environ.items() if key != "OPENBLAS_NUM_THREADS"}
    if given is not None:
        environment["OPENBLAS_NUM_THREADS"] = given
    probe = "import os, vetstage; print(os.environ['OPENBLAS_NUM_THREADS'])"
    out = subprocess.run([sys.executable, "-c", probe], env=environment, capture_output=True, text=True, check=True)
    assert out.stdout.strip() == expected


@pytest.mark.parametrize("deck, reason", [
    ("meas_unknown_node", r"ngspice reported: meas dc vmissing .* failed"),
    ("bad_device", "ngspice reported: Error on line"),
    ("garbled_figure", "unreadable figure line: gain = 1.2.3"),
    ("nan_figure", "unreadable figure line: gain = nan"),
    ("conflicting_figure", "printed as both 2 and 3"),
    ("nonzero_exit", "exit"),
])
def test_bad_deck(tmp_path, deck, reason):
    with pytest.raises(SimulationError, match=reason) as caught:
        ngspice.run(CASES / f"{deck}.spice", tmp_path / "run")
    assert caught.value.run_dir == tmp_path / "run"
    assert (tmp_path / "run" / "run.log").exists()


def test_missing_deck(tmp_path):
    with pytest.raises(SimulationError, match="deck not found"):
        ngspice.run(CASES / "no_such_deck.spice", tmp_path / "run")


def test_unprinted_figure(tmp_path):
    with pytest.raises(SimulationError, match="figures not printed: gain"):
        ngspice.run(CASES / "rc_divider.spice", tmp_path / "run", figures=("vout", "gain"))


def test_ngspice_not_found(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        ngspice.run(CASES / "rc_divider.spice", tmp_path / "run")


def test_read_figures_annotations_and_repeats():
    stdout = ("tr                  =  1.304408e-09 targ=  2.788635e-09 trig=  1.484228e-09\n"
              "gain = 12\ngain = 1.2e+01\nNo. of Data Rows : 1\nStack = 0 bytes.\n")
    assert ngspice.read_figures(stdout, "run") == {"tr": 1.304408e-09, "gain": 12.0}
    with pytest.raises(SimulationError, match="unreadable figure line: gain = abc"):
        ngspice.read_figures("gain = abc\n", "run")


def test_model_line(tmp_path):
    line = ngspice.model_line("tt")
    assert line.startswith(".lib ") and line.endswith('/sky130A/libs.tech/combined/sky130.lib.spice" tt')

    with pytest.raises(ValueError, match="unknown process kit 'nokit'"):
        ngspice.model_line("tt", kit="nokit")
    with pytest.raises(ValueError, match="unknown sky130 corner 'xx'"):
        ngspice.model_line("xx")
    with pytest.raises(SimulationError, match="unknown sky130 corner"):
        ngspice.run(CASES / "rc_divider.spice", tmp_path / "run", models="xx")
    assert not (tmp_path / "run").exists()
