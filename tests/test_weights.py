"""Weights of mdac and stage from pattern responses, the netlists they take, the two methods compared, and the spread."""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from vetstage import cli, netlists, spec
from vetstage.benches import compare
from vetstage.benches import weights as stage_weights

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"

SIZES = {"capacitors": {"unit_f": 81.92e-15, "ceq_f": 1310.72e-15, "feedback_f": 327.68e-15, "unit_sigma_pct": 0.0734375}}
SIGMA = stage_weights.deviation_sigma(SIZES)
STEP = 0.125


def responses(steps, gain=4.0, low=4.0, high=True):
    """Residues of every pattern for a linear stage with these steps."""
    values = {"low": low} | {f"x{index}": low - gain * step for index, step in enumerate(steps)}
    if high:
        values["high"] = low - 2 * gain * sum(steps) / 2
    return values


def drawn(seed, sigma=SIGMA):
    rng = np.random.default_rng(seed)
    steps = STEP * (1 + sigma * rng.standard_normal(16))
    return steps * 2 / steps.sum()


def weights_of(steps, gain=4.0):
    return stage_weights.from_responses(responses(steps, gain), SIZES)


def test_sigma_of_the_sum_of_two_units_by_hand():
    # 0.0734375 % for a unit, sqrt(15/32) for two units normalised to the sum of 32
    assert SIGMA == pytest.approx(0.000734375 * 0.684653, rel=1e-5)


def test_steps_and_gain_from_responses():
    steps = drawn(1)
    weights = weights_of(steps, gain=3.9985)
    assert weights.gain == pytest.approx(3.9985, rel=1e-12)
    assert weights.steps == pytest.approx(steps, rel=1e-12)
    assert weights.deviations.sum() == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("x7"), "no response for pattern x7"),
    (lambda values: values.update(x3=values["low"]), "does not fall when X3 rises"),
    (lambda values: values.update(x3=values["low"] + 0.1), "does not fall when X3 rises"),
    (lambda values: values.update(x5=math.nan), "not a finite number"),
    (lambda values: values.update(high=values["high"] * 1.02), "every select high moves the residue"),
])
def test_responses_that_give_no_weights_fail(change, message):
    values = responses(drawn(2))
    change(values)
    with pytest.raises(stage_weights.WeightsError, match=message):
        stage_weights.from_responses(values, SIZES)


@pytest.mark.parametrize("gain, fails", [(2.001, False), (1.999, True), (-4.0, True)])
def test_gain_just_inside_and_past_half_the_nominal(gain, fails):
    steps = np.full(16, STEP)
    if fails:
        with pytest.raises(stage_weights.WeightsError):
            weights_of(steps, gain)
    else:
        assert weights_of(steps, gain).gain == pytest.approx(gain)


@pytest.mark.parametrize("off, fails", [(0.199, False), (0.201, True), (-0.201, True)])
def test_an_element_just_inside_and_past_its_window(off, fails):
    steps = np.full(16, STEP)
    steps[4] *= 1 + off
    steps[9] *= 1 - off
    if fails:
        with pytest.raises(stage_weights.WeightsError, match="element 4|element 9"):
            weights_of(steps)
    else:
        weights_of(steps)


# the method comparison

def test_methods_that_agree_pass():
    steps = drawn(3)
    gap, _, agree = stage_weights.compare_methods(weights_of(steps), weights_of(steps, gain=3.99), SIGMA)
    assert agree and gap < 1e-9


@pytest.mark.parametrize("scale, agree", [(1.0 + 0.199 / 2.5, True), (2.0, False), (0.5, False)])
def test_deviations_scaled(scale, agree):
    # one element 2.5 sigma off, the rest nominal: a scale moves it by (scale - 1) 2.5 sigma
    deviation = np.zeros(16)
    deviation[6], deviation[7] = 2.5 * SIGMA * STEP, -2.5 * SIGMA * STEP
    first = weights_of(STEP + deviation)
    second = weights_of(STEP + scale * deviation)
    gap, element, result = stage_weights.compare_methods(first, second, SIGMA)
    assert result is agree
    assert element in (6, 7)
    assert gap == pytest.approx(abs(scale - 1) * 2.5, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_swapped_elements_fail(order):
    steps = drawn(4)
    swapped = steps.copy()
    first, second = np.argmax(steps), np.argmin(steps)
    swapped[[first, second]] = steps[[second, first]]
    pair = [weights_of(steps), weights_of(swapped)]
    gap, element, agree = stage_weights.compare_methods(pair[order[0]], pair[order[1]], SIGMA)
    assert not agree
    assert element in (first, second)


def test_methods_with_unequal_lengths_fail():
    short = stage_weights.Weights(steps=np.full(8, 0.25), gain=4.0, responses={})
    with pytest.raises(stage_weights.WeightsError, match="16 and 8"):
        stage_weights.compare_methods(weights_of(np.full(16, STEP)), short, SIGMA)


# the spread over samples

def samples_with(ratio, count=10, seed=5):
    """Samples whose pooled spread is exactly ratio times SIGMA."""
    rng = np.random.default_rng(seed)
    deviations = rng.standard_normal((count, 16))
    deviations -= deviations.mean(axis=0)
    deviations *= ratio * SIGMA * STEP / np.sqrt((deviations ** 2).sum() / (16 * (count - 1)))
    return STEP + deviations


@pytest.mark.parametrize("ratio, within", [(1.0, True), (1.399, True), (1.401, False), (1 / 1.399, True),
                                           (1 / 1.401, False)])
def test_spread_just_inside_and_past_its_window(ratio, within):
    measured, found, inside = stage_weights.spread(samples_with(ratio), SIGMA)
    assert found == pytest.approx(ratio, rel=1e-9)
    assert measured == pytest.approx(ratio * SIGMA, rel=1e-9)
    assert inside is within


def test_spread_drops_a_fixed_offset_of_each_element():
    samples = samples_with(1.0)
    offset = np.linspace(-1, 1, 16) * 5 * SIGMA * STEP
    assert stage_weights.spread(samples + offset, SIGMA)[1] == pytest.approx(1.0, rel=1e-9)


def test_spread_of_drawn_samples_against_their_sigma():
    # 30 samples drawn at the predicted sigma come out within 15 % of it
    rng = np.random.default_rng(7)
    units = 1 + SIZES["capacitors"]["unit_sigma_pct"] / 100 * rng.standard_normal((30, 2, 16))
    sums = units.sum(axis=1)
    steps = 2 * sums / sums.sum(axis=1, keepdims=True)
    assert stage_weights.spread(steps, SIGMA)[1] == pytest.approx(1.0, abs=0.15)


@pytest.mark.parametrize("samples, message", [
    (np.full((2, 16), STEP), "at least three samples"),
    (np.full(16, STEP), "at least three samples"),
    (np.where(np.eye(3, 16) > 0, math.nan, STEP), "not a finite number"),
])
def test_spread_of_too_few_or_garbled_samples_fails(samples, message):
    with pytest.raises(stage_weights.WeightsError, match=message):
        stage_weights.spread(samples, SIGMA)


def _write_samples(folder, corner, samples):
    for seed, steps in enumerate(samples, start=1):
        run = folder / "sndr" / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        stage_weights.write(run / "weights.json", weights_of(steps), corner=corner, seed=seed)


@pytest.mark.parametrize("ratios, within", [((1.0, 1.2), True), ((1.0, 1.5), False), ((1.5, 1.0), False)])
def test_spread_of_a_signoff_run_by_corner(tmp_path, ratios, within):
    sizes = tmp_path / "stage.json"
    sizes.write_text(json.dumps(SIZES))
    for corner, ratio in zip(("ss", "tt"), ratios):
        _write_samples(tmp_path / "runs", corner, samples_with(ratio))
    text, inside = compare.spread(sizes, tmp_path / "runs", tmp_path / "out")
    assert inside is within
    assert "| ss | 10 |" in text and "| tt | 10 |" in text
    assert (tmp_path / "out" / "spread.md").read_text() == text


def test_spread_without_runs_or_with_a_garbled_file_fails(tmp_path):
    sizes = tmp_path / "stage.json"
    sizes.write_text(json.dumps(SIZES))
    with pytest.raises(stage_weights.WeightsError, match="no weights.json"):
        compare.spread(sizes, tmp_path / "runs", tmp_path / "out")
    _write_samples(tmp_path / "runs", "tt", samples_with(1.0, count=3))
    (tmp_path / "runs" / "sndr" / "tt_sample_2" / "weights.json").write_text('{"corner": "tt", "seed": 2, "steps": [0.1')
    with pytest.raises(stage_weights.WeightsError, match="unreadable"):
        compare.spread(sizes, tmp_path / "runs", tmp_path / "out")


def test_two_files_for_one_sample_fail(tmp_path):
    _write_samples(tmp_path / "first", "tt", samples_with(1.0, count=3))
    _write_samples(tmp_path / "second", "tt", samples_with(1.0, count=3))
    with pytest.raises(stage_weights.WeightsError, match="two weights files for tt sample 1"):
        compare.collect(tmp_path)


# patterns

def test_patterns_raise_and_lower_one_select_at_a_time():
    rows = stage_weights.patterns(4)
    assert [row["name"] for row in rows] == ["low", "x0", "x1", "x2", "x3", "high"]
    assert rows[0]["raise"] == [] and rows[0]["lower"] == []
    assert rows[2]["raise"] == [1] and rows[2]["lower"] == [0]
    assert rows[-1]["raise"] == [0, 1, 2] and rows[-1]["lower"] == []


# each element's own spread

def samples_with_element(ratio, element, count=200, seed=9):
    """Samples whose every element spreads at exactly SIGMA, but element at ratio times it."""
    rng = np.random.default_rng(seed)
    deviations = rng.standard_normal((count, 16))
    deviations -= deviations.mean(axis=0)
    scale = np.full(16, SIGMA * STEP)
    scale[element] *= ratio
    deviations *= scale / deviations.std(axis=0, ddof=1)
    return STEP + deviations


@pytest.mark.parametrize("element", [0, 15])
@pytest.mark.parametrize("ratio, within", [(1.399, True), (1.401, False), (1 / 1.399, True), (1 / 1.401, False)])
def test_an_element_just_inside_and_past_its_window(element, ratio, within):
    ratios, inside = stage_weights.element_spread(samples_with_element(ratio, element), SIGMA)
    assert ratios[element] == pytest.approx(ratio, rel=1e-9)
    assert np.delete(ratios, element) == pytest.approx(1.0, rel=1e-9)
    assert inside is within


def test_element_spread_of_too_few_or_garbled_samples_fails():
    with pytest.raises(stage_weights.WeightsError, match="at least three samples"):
        stage_weights.element_spread(np.full((2, 16), STEP), SIGMA)
    with pytest.raises(stage_weights.WeightsError, match="not a finite number"):
        stage_weights.element_spread(np.where(np.eye(3, 16) > 0, math.nan, STEP), SIGMA)


@pytest.mark.parametrize("each, within", [(False, True), (True, False)])
def test_a_long_run_holds_every_element(tmp_path, each, within):
    sizes = tmp_path / "stage.json"
    sizes.write_text(json.dumps(SIZES))
    # one element at 1.6 sigma leaves the pooled ratio inside the window
    _write_samples(tmp_path / "runs", "tt", samples_with_element(1.6, 4, count=30))
    text, inside = compare.spread(sizes, tmp_path / "runs", tmp_path / "out", each=each)
    assert inside is within
    assert re.search(r"\(element \d+\), 1\.4[1-9]\d \(element 4\) \|", text)


# a run that misses a corner or a sample

def test_spread_of_runs_missing_a_corner_or_a_sample_fails(tmp_path):
    sizes = tmp_path / "stage.json"
    sizes.write_text(json.dumps(SIZES))
    for corner in ("tt", "ss"):
        _write_samples(tmp_path / "runs", corner, samples_with(1.0))
    compare.spread(sizes, tmp_path / "runs", tmp_path / "out", corners=["ss", "tt"], samples=10)
    with pytest.raises(stage_weights.WeightsError, match="hold corners ss, tt, not ff, ss, tt"):
        compare.spread(sizes, tmp_path / "runs", tmp_path / "out", corners=["tt", "ss", "ff"], samples=10)
    with pytest.raises(stage_weights.WeightsError, match="do not hold samples 1 to 11"):
        compare.spread(sizes, tmp_path / "runs", tmp_path / "out", corners=["ss", "tt"], samples=11)
    (tmp_path / "runs" / "sndr" / "tt_sample_4" / "weights.json").unlink()
    with pytest.raises(stage_weights.WeightsError, match="runs of tt do not hold samples 1 to 10"):
        compare.spread(sizes, tmp_path / "runs", tmp_path / "out", corners=["ss", "tt"], samples=10)


def test_ac_responses_without_every_select_high_fail():
    values = {f"response_{name}": value for name, value in responses(np.full(16, STEP)).items()}
    assert stage_weights.read_ac(values, SIZES).gain == pytest.approx(4.0)
    del values["response_high"]
    with pytest.raises(stage_weights.WeightsError, match="no response for pattern high"):
        stage_weights.read_ac(values, SIZES)


# the netlists the benches take

def subckt(cell, ports=None, wrap=None):
    ports = [port for port, _ in netlists.CELLS[cell]["ports"]] if ports is None else ports
    if wrap is None:
        line = " ".join(ports)
    else:
        line = "\n+ ".join(" ".join(ports[start:start + wrap]) for start in range(0, len(ports), wrap))
    return f".subckt {cell} {line}\nR1 {ports[0]} {ports[-1]} 1k\n.ends\n"


def netlist_of(tmp_path, *texts):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n" + "\n".join(texts))
    return path


def test_an_mdac_netlist_renders_for_mdac(tmp_path):
    assert stage_weights.check_netlist(netlist_of(tmp_path, subckt("resamp"), subckt("mdac"))) == "mdac"


@pytest.mark.parametrize("wrap", [None, 10])
def test_a_whole_stage_renders_for_stage(tmp_path, wrap):
    path = netlist_of(tmp_path, subckt("mdac", wrap=wrap), subckt("subadc"), subckt("stage", wrap=wrap))
    assert stage_weights.check_netlist(path) == "stage"


@pytest.mark.parametrize("cells, message", [
    (("mdac", "stage"), "holds .subckt stage but no .subckt subadc$"),
    (("subadc", "stage"), "holds .subckt stage but no .subckt mdac$"),
    (("stage",), "holds .subckt stage but no .subckt mdac or subadc$"),
    (("subadc", "resamp"), "holds no .subckt mdac or .subckt stage$"),
])
def test_a_netlist_without_its_cells_fails(tmp_path, cells, message):
    with pytest.raises(stage_weights.WeightsError, match=message):
        stage_weights.check_netlist(netlist_of(tmp_path, *(subckt(cell) for cell in cells)))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(stage_weights.WeightsError, match="absent.spice not found"):
        stage_weights.check_netlist(tmp_path / "absent.spice")


MDAC_PORTS = [port for port, _ in netlists.CELLS["mdac"]["ports"]]


@pytest.mark.parametrize("text, message", [
    (b"\x89PNG\r\n\x1a\n\xff\xfe", "unreadable"),
    (b".subckt\n.ends\n", "names no cell"),
    (b"* an empty netlist\n", "holds no .subckt mdac"),
    # the mdac as drawn before its buffered clocks became ports
    (subckt("mdac", MDAC_PORTS[:28] + ["VDD", "VSS"]).encode(), "port 29 of .subckt mdac is VDD, but mdac has PHI1D"),
    (subckt("mdac", MDAC_PORTS[:-1]).encode(), "port 35 of .subckt mdac is nothing, but mdac has VSS"),
    (subckt("mdac", MDAC_PORTS + ["VSUB"]).encode(), "port 36 of .subckt mdac is VSUB, but mdac has nothing"),
    (subckt("mdac", [MDAC_PORTS[1], MDAC_PORTS[0], *MDAC_PORTS[2:]]).encode(), "port 1 of .subckt mdac is VINN"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_bytes(text)
    with pytest.raises(stage_weights.WeightsError, match=message):
        stage_weights.check_netlist(path)


def test_ports_of_another_case_and_parameters_pass(tmp_path):
    text = subckt("mdac").replace(".subckt mdac VINP", ".SUBCKT mdac vinp").replace("VDD VSS\n", "VDD VSS params: w=1\n", 1)
    assert stage_weights.check_netlist(netlist_of(tmp_path, text)) == "mdac"


# the decks of each cell

@pytest.fixture(scope="module")
def arch():
    return spec.load()


RESULT = {"capacitors": SIZES["capacitors"], "levels": {"amplifier_common_mode_v": 0.8}}


def test_a_stage_deck_probes_the_mdac_inside_it(tmp_path, arch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    stage = netlist_of(tmp_path, (CASES / "stage_weights.spice").read_text(), (CASES / "weights_stage_split.spice").read_text())
    mdac = CASES / "stage_weights.spice"
    for build in (lambda netlist: stage_weights.ac_deck(RESULT, arch, header, netlist, 1.8),
                  lambda netlist: stage_weights.transient_deck(RESULT, arch, header, netlist)):
        whole, alone = build(stage), build(mdac)
        assert "xdut.xmdac.xresamp.ctrl" in whole and "xdut.xresamp.ctrl" not in whole
        assert "xdut.xresamp.ctrl" in alone and "xmdac" not in alone
        placed = [line for line in whole.split("\n") if line.startswith("Xdut ")]
        assert len(placed) == 1 and placed[0].endswith(" D13 D14 VDD VSS stage")
        placed = [line for line in alone.split("\n") if line.startswith("Xdut ")]
        assert len(placed) == 1 and placed[0].endswith(" PHI2D PHI2B VDD VSS mdac")
    assert "v(xdut.xmdac.sump)" in stage_weights.ac_deck(RESULT, arch, header, stage, 1.8)


def test_a_deck_of_a_missing_header_fails(tmp_path, arch):
    with pytest.raises(stage_weights.WeightsError, match="model header .* not found"):
        stage_weights.ac_deck(RESULT, arch, tmp_path / "absent.spice", CASES / "stage_weights.spice", 1.8)


# the runs of weight-spread are of one cell

@pytest.mark.parametrize("cells", [("mdac", "stage"), ("stage", "mdac"), ("mdac", None)])
def test_spread_over_two_cells_fails(tmp_path, cells):
    for corner, cell in zip(("ss", "tt"), cells):
        for seed, steps in enumerate(samples_with(1.0, count=3), start=1):
            about = {"corner": corner, "seed": seed} | ({} if cell is None else {"cell": cell})
            stage_weights.write(tmp_path / "runs" / f"{corner}_sample_{seed}" / "weights.json", weights_of(steps), **about)
    with pytest.raises(stage_weights.WeightsError, match="are of (an unnamed cell and mdac|mdac and stage)$"):
        compare.collect(tmp_path / "runs")


def test_spread_of_one_cell_passes(tmp_path):
    for seed, steps in enumerate(samples_with(1.0, count=3), start=1):
        stage_weights.write(tmp_path / "runs" / f"tt_sample_{seed}" / "weights.json", weights_of(steps), corner="tt",
                            seed=seed, cell="mdac")
    assert sorted(compare.collect(tmp_path / "runs")["tt"]) == [1, 2, 3]


# the weights command on a netlist that gives none

@pytest.mark.parametrize("cells", [("mdac", "stage"), ("subadc", "stage")])
def test_the_weights_command_refuses_a_split_stage_and_writes_nothing(tmp_path, capsys, cells):
    sizes = tmp_path / "stage.json"
    sizes.write_text(json.dumps(RESULT))
    netlist = netlist_of(tmp_path, *(subckt(cell) for cell in cells))
    status = cli.main(["weights", "--sizes", str(sizes), "--netlist", str(netlist), "--out", str(tmp_path / "out"),
                       "--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml")])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1 and error.startswith("weights: FAIL: ") and "holds .subckt stage but no .subckt" in error
    assert not (tmp_path / "out").exists()


def test_the_weights_command_takes_the_mdac_netlist_by_default(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    sizes = tmp_path / "stage.json"
    sizes.write_text(json.dumps(RESULT))
    status = cli.main(["weights", "--sizes", str(sizes), "--spec", str(ROOT / "spec" / "stage.toml"),
                       "--limits", str(ROOT / "signoff" / "stage.limits.toml")])
    assert status == 1
    assert capsys.readouterr().err == "weights: FAIL: netlist build/xschem/mdac.spice not found\n"
    assert list(tmp_path.iterdir()) == [sizes]
