"""The sndr bench: weights by .ac on a stand-in mdac and stage with known elements, its inputs, and its failing figures."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vetstage import spec
from vetstage.benches import sndr
from vetstage.benches import weights as stage_weights
from vetstage.sizing import rules, switches

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
STANDIN = CASES / "stage_weights.spice"
# the stand-in stage: stage and subadc around the stand-in mdac
SPLIT = CASES / "weights_stage_split.spice"
WEIGHT_FIGURES = ["stage_gain", "stage_gain_error_pct", "weight_deviation_rms_pct", "weight_deviation_max_pct",
                  "weights_seconds"]
SWITCH_TABLE = Path(__file__).parent / "cases" / "gmid" / "switch.csv"
# elements of 0.5 with deviations of -1 % to +1 %, so the stand-in's gain is near 4
ELEMENTS = 0.5 * (1 + 0.01 * (np.arange(16) - 7.5) / 7.5)
# the real part of the stand-in's 1 uF, 1 MOhm coupling of the references at 1 kHz
COUPLING = (2 * np.pi * 1e3) ** 2 / (1 + (2 * np.pi * 1e3) ** 2)


@pytest.fixture(scope="module")
def sizes(tmp_path_factory):
    """The sizing's figures that the bench and the converter read, from the sized capacitors and the kit's switch table."""
    stage = spec.load()
    caps = rules.capacitors(stage, 89.2e-15, 0.25)
    table = switches.Conductance(SWITCH_TABLE)
    gate = switches.input_switch(stage, caps, table, 0.093)
    delay = switches.track_delay(gate["nfet_width_um"], table, caps.ceq_f, 0.9, 1.0)
    result = {"capacitors": {"unit_f": caps.unit_f, "ceq_f": caps.ceq_f, "feedback_f": caps.feedback_f,
                             "unit_sigma_pct": caps.unit_sigma_pct},
              "levels": {"amplifier_common_mode_v": 0.8}, "amplifier": {"gain_error_pct": -0.039},
              "switches": {"input": dict(gate, track_delay=delay)}}
    path = tmp_path_factory.mktemp("sizing") / "stage.json"
    path.write_text(json.dumps(result))
    return path


def header(folder, elements=ELEMENTS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(".param vdd=1.8\n" + "".join(f".param k{index}={float(value)!r}\n" for index, value in enumerate(elements)))
    return path


def whole_stage(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stage.spice"
    path.write_text(STANDIN.read_text() + "\n" + SPLIT.read_text())
    return path


def signoff_values(tmp_path, netlist=STANDIN, elements=ELEMENTS):
    return {"SIGNOFF_HEADER": str(header(tmp_path / "models", elements)), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_SEED": "3", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def test_ac_weights_of_the_stand_in_by_hand(tmp_path, sizes):
    result = json.loads(sizes.read_text())
    measured, cached = stage_weights.measure_ac(result, spec.load(), header(tmp_path), STANDIN, 1.8, tmp_path / "run")
    assert not cached
    # low less X_i high is k_i, so the gain is half their sum and each step 2 k_i over it
    assert measured.gain == pytest.approx(COUPLING * ELEMENTS.sum() / 2, rel=1e-9)
    assert measured.steps == pytest.approx(2 * ELEMENTS / ELEMENTS.sum(), rel=1e-9)
    assert measured.responses["low"] == pytest.approx(COUPLING * ELEMENTS.sum() / 2, rel=1e-9)
    assert measured.responses["high"] == pytest.approx(-COUPLING * ELEMENTS.sum() / 2, rel=1e-9)


def test_the_bench_prints_both_figures_and_keeps_the_weights(tmp_path, sizes):
    lines, status = sndr.main(sizes, values=signoff_values(tmp_path))
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert status == 0
    assert float(figures["sndr_calibrated_db"]) > 56
    assert float(figures["stage_gain"]) == pytest.approx(COUPLING * ELEMENTS.sum() / 2, rel=1e-8)
    about, kept = stage_weights.read(tmp_path / "run" / "weights.json")
    assert about == {"corner": "tt", "seed": 3, "cell": "mdac", "gain": kept.gain, "steps": list(kept.steps),
                     "responses": kept.responses}
    assert kept.steps == pytest.approx(2 * ELEMENTS / ELEMENTS.sum(), rel=1e-9)


def test_a_second_run_of_the_same_inputs_reads_the_kept_weights(tmp_path, sizes):
    cache = tmp_path / "cache"
    lines, _ = sndr.main(sizes, values=signoff_values(tmp_path / "first"), cache=cache)
    assert "weights_cached = 0" in lines and len(list(cache.iterdir())) == 1

    # the same header and netlist in another run folder: no ngspice run
    again, _ = sndr.main(sizes, values=signoff_values(tmp_path / "second"), cache=cache)
    assert "weights_cached = 1" in again
    assert not (tmp_path / "second" / "run" / "weights").exists()
    assert [line for line in again if line.startswith("stage_gain")] == [line for line in lines if line.startswith("stage_gain")]

    # another element, another sample's seed line or another netlist runs afresh
    changed = ELEMENTS.copy()
    changed[3] *= 1.001
    assert "weights_cached = 0" in sndr.main(sizes, values=signoff_values(tmp_path / "third", elements=changed), cache=cache)[0]
    values = signoff_values(tmp_path / "fourth")
    Path(values["SIGNOFF_HEADER"]).write_text(Path(values["SIGNOFF_HEADER"]).read_text() + ".option seed=2\n")
    assert "weights_cached = 0" in sndr.main(sizes, values=values, cache=cache)[0]
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(STANDIN.read_text() + "* another netlist\n")
    assert "weights_cached = 0" in sndr.main(sizes, values=signoff_values(tmp_path / "fifth", netlist), cache=cache)[0]
    assert len(list(cache.iterdir())) == 4


def test_a_garbled_kept_run_fails(tmp_path, sizes):
    cache = tmp_path / "cache"
    sndr.main(sizes, values=signoff_values(tmp_path / "first"), cache=cache)
    kept, = cache.iterdir()
    kept.write_text('{"steps": [0.1')
    lines, status = sndr.main(sizes, values=signoff_values(tmp_path / "second"), cache=cache)
    assert lines[:2] == ["sndr_calibrated_db = 0", "sndr_raw_db = 0"] and "unreadable" in lines[2]


def test_a_stage_whose_output_does_not_move_prints_failing_figures(tmp_path, sizes):
    lines, status = sndr.main(sizes,
                              values=signoff_values(tmp_path, elements=np.zeros(16)))
    assert status == 0
    assert lines[:2] == ["sndr_calibrated_db = 0", "sndr_raw_db = 0"]
    assert "does not fall" in lines[2]
    assert not (tmp_path / "run" / "weights.json").exists()


def test_a_netlist_that_does_not_simulate_exits_non_zero(tmp_path, sizes):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace("Bdiff diff 0 v=", "Bdiff diff 0 q="))
    lines, status = sndr.main(sizes, values=signoff_values(tmp_path, broken))
    assert status == 1
    assert lines[:2] == ["sndr_calibrated_db = 0", "sndr_raw_db = 0"]
    assert "simulation failed" in lines[2]
    assert not (tmp_path / "run" / "weights.json").exists()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED"])
def test_a_missing_signoff_value_fails(tmp_path, sizes, name):
    values = signoff_values(tmp_path)
    del values[name]
    with pytest.raises(sndr.SndrError, match=f"{name} not set"):
        sndr.main(sizes, values=values)
    assert not (tmp_path / "run").exists()


def test_a_header_that_is_not_a_file_or_a_garbled_seed_fails(tmp_path):
    with pytest.raises(sndr.SndrError, match="is not a file"):
        sndr.environment(signoff_values(tmp_path) | {"SIGNOFF_HEADER": str(tmp_path / "absent.spice")})
    with pytest.raises(sndr.SndrError, match="is not a number"):
        sndr.environment(signoff_values(tmp_path) | {"SIGNOFF_SEED": "one"})


def test_a_netlist_without_mdac_or_stage_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt resamp A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(stage_weights.WeightsError, match="holds no .subckt mdac or .subckt stage"):
        sndr.environment(signoff_values(tmp_path, cells))


def test_the_command_without_signoff_gives_one_line(tmp_path, sizes):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"), "HOME": str(tmp_path)}
    arguments = ["--sizes", str(sizes), "--spec", str(ROOT / "spec" / "stage.toml"),
                 "--limits", str(ROOT / "signoff" / "stage.limits.toml")]
    done = subprocess.run([sys.executable, "-m", "vetstage", "sndr", *arguments],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0
    assert done.stderr.startswith("sndr: FAIL: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_SEED, SIGNOFF_VDD not set")
    assert list(tmp_path.iterdir()) == []


# the first-order stand-in has 16 equal elements of gain 4 times scale: with the input at -1 + 2/16 of
# the reference, every select low leaves 0.5 V times scale and any one high leaves 0
def test_transient_weights_of_the_first_order_stand_in_by_hand(tmp_path, sizes):
    result = json.loads(sizes.read_text())
    models = tmp_path / "header.spice"
    models.write_text(".param vdd=1.8 tau=1n scale=1.01 shiftp=0 shiftn=0 drift=0\n")
    standin = CASES / "mdac_first_order.spice"
    measured = stage_weights.measure_transient(result, spec.load(), models, standin, tmp_path / "run")
    assert measured.responses["low"] == pytest.approx(0.5 * 1.01, abs=1e-6)
    assert measured.responses["x7"] == pytest.approx(0, abs=1e-6)
    assert measured.gain == pytest.approx(4 * 1.01, rel=1e-5)
    assert measured.steps == pytest.approx(np.full(16, 0.125), rel=1e-5)


# the whole stage, and the weights alone

def test_the_stage_gives_the_weights_of_its_mdac(tmp_path, sizes):
    result = json.loads(sizes.read_text())
    measured, _ = stage_weights.measure_ac(result, spec.load(), header(tmp_path), whole_stage(tmp_path), 1.8,
                                           tmp_path / "run")
    assert measured.gain == pytest.approx(COUPLING * ELEMENTS.sum() / 2, rel=1e-9)
    assert measured.steps == pytest.approx(2 * ELEMENTS / ELEMENTS.sum(), rel=1e-9)
    deck = (tmp_path / "run" / "deck.spice").read_text()
    assert "v(xdut.xmdac.sump)" in deck and "xdut.sump" not in deck


@pytest.mark.parametrize("cell", ["mdac", "stage"])
def test_weights_only_prints_the_figures_and_keeps_the_cell(tmp_path, sizes, cell):
    netlist = STANDIN if cell == "mdac" else whole_stage(tmp_path / "netlist")
    lines, status = sndr.main(sizes, values=signoff_values(tmp_path, netlist), weights_only=True)
    assert status == 0
    assert [line.split(" = ")[0] for line in lines] == WEIGHT_FIGURES
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["stage_gain"]) == pytest.approx(COUPLING * ELEMENTS.sum() / 2, rel=1e-8)
    about, kept = stage_weights.read(tmp_path / "run" / "weights.json")
    assert (about["corner"], about["seed"], about["cell"]) == ("tt", 3, cell)
    assert kept.steps == pytest.approx(2 * ELEMENTS / ELEMENTS.sum(), rel=1e-9)


@pytest.mark.parametrize("elements, broken, reason", [(np.zeros(16), False, "does not fall"),
                                                      (ELEMENTS, True, "simulation failed")])
def test_weights_only_without_weights_exits_non_zero(tmp_path, sizes, elements, broken, reason):
    netlist = STANDIN
    if broken:
        netlist = tmp_path / "broken.spice"
        netlist.write_text(STANDIN.read_text().replace("Bdiff diff 0 v=", "Bdiff diff 0 q="))
    lines, status = sndr.main(sizes, values=signoff_values(tmp_path, netlist, elements), weights_only=True)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("weights: no weights: ") and reason in lines[0]
    assert not (tmp_path / "run" / "weights.json").exists()


def test_the_command_with_weights_only(tmp_path, sizes):
    values = signoff_values(tmp_path, whole_stage(tmp_path / "netlist"))
    environment = {"PATH": os.environ["PATH"], "PYTHONPATH": str(ROOT / "src"), "HOME": str(tmp_path), **values}
    arguments = ["--sizes", str(sizes), "--spec", str(ROOT / "spec" / "stage.toml"),
                 "--limits", str(ROOT / "signoff" / "stage.limits.toml"), "--weights-only"]
    done = subprocess.run([sys.executable, "-m", "vetstage", "sndr", *arguments],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == WEIGHT_FIGURES
    assert stage_weights.read(tmp_path / "run" / "weights.json")[0]["cell"] == "stage"


def test_the_cells_keep_their_own_cached_weights(tmp_path, sizes):
    cache = tmp_path / "cache"
    stage = whole_stage(tmp_path / "netlist")
    lines, _ = sndr.main(sizes, values=signoff_values(tmp_path / "first"), cache=cache)
    assert "weights_cached = 0" in lines
    again, _ = sndr.main(sizes, values=signoff_values(tmp_path / "second", stage), cache=cache)
    assert "weights_cached = 0" in again
    third, _ = sndr.main(sizes, values=signoff_values(tmp_path / "third", stage), cache=cache)
    assert "weights_cached = 1" in third
    assert len(list(cache.iterdir())) == 2
    assert stage_weights.read(tmp_path / "third" / "run" / "weights.json")[0]["cell"] == "stage"


@pytest.mark.parametrize("dropped", ["mdac", "subadc"])
def test_a_stage_netlist_without_mdac_or_subadc_fails(tmp_path, dropped):
    text = whole_stage(tmp_path / "netlist").read_text().replace(f".subckt {dropped} ", f".subckt other{dropped} ")
    netlist = tmp_path / "broken.spice"
    netlist.write_text(text)
    with pytest.raises(stage_weights.WeightsError, match=f"holds .subckt stage but no .subckt {dropped}$"):
        sndr.environment(signoff_values(tmp_path, netlist))
    assert not (tmp_path / "run").exists()
