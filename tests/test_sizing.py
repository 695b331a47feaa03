"""Sizing rules against hand calculations, the specification's errors, and the cross-check."""

import copy
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from vetstage import cli, emit, netlists, ngspice, sizing, spec
from vetstage.sizing import crosscheck, rules, switches
from vetstage.sweeps import mismatch

ROOT = Path(__file__).parent.parent
TABLES = Path(__file__).parent / "cases" / "tables"
CROSSCHECK = Path(__file__).parent / "cases" / "crosscheck.json"
KT_HOT = 1.380649e-23 * (85 + 273.15)


@pytest.fixture(scope="module")
def stage():
    return spec.load(ROOT / "spec" / "stage.toml", ROOT / "signoff" / "stage.limits.toml")


@pytest.fixture(scope="module")
def tables(stage):
    return sizing.load_tables(TABLES, stage), switches.Conductance(TABLES / "switch.csv"), mismatch.load(TABLES)


@pytest.fixture(scope="module")
def sized(stage, tables):
    return sizing.size(stage, *tables)


def _with_limit(stage, name, value):
    changed = copy.deepcopy(stage)
    changed.limits[name] = value
    return changed


# rule 1: capacitors

def test_track_noise_hand_calculation():
    # 2kT (0.66 + 0.165 + 0.08) pF at 85 C, over 0.66 pF
    hand = math.sqrt(2 * KT_HOT * 0.905e-12) / 0.66e-12
    assert rules.track_noise(0.66e-12, 0.165e-12, 0.08e-12, 358.15) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(143.3e-6, rel=2e-3)


def test_unit_capacitor_is_the_smallest_that_meets_its_share(stage):
    caps = rules.capacitors(stage, 80e-15, 0.5)
    assert caps.track_noise_v <= caps.track_share_v
    smaller = rules.mim_capacitance(caps.unit_side_um - 0.05, stage["sizing"]) * 16
    assert rules.track_noise(smaller, smaller / 4, 80e-15, 358.15) > caps.track_share_v
    # 0.8 x 250 uV split evenly in power, so 141.4 uV for the track phase
    assert caps.track_share_v == pytest.approx(200e-6 / math.sqrt(2), rel=1e-9)
    assert caps.unit_sigma_pct == pytest.approx(0.47 / (caps.unit_side_um + 0.15), rel=1e-9)


def test_noise_limit_just_past_feasible(stage):
    # Ceq = 10 pF meets 35.3 uV of track share, which is a 62.4 uV limit
    rules.capacitors(_with_limit(stage, "noise", 63.0), 80e-15, 0.5)
    with pytest.raises(rules.InfeasibleError, match="10 pF"):
        rules.capacitors(_with_limit(stage, "noise", 62.0), 80e-15, 0.5)


# rule 2: amplifier

def test_closed_loop_gain_hand_calculation():
    assert rules.closed_loop_gain(0.64e-12, 0.16e-12, 0.08e-12, 1000) == pytest.approx(0.64 / 0.16088, rel=1e-9)


def test_output_noise_hand_calculation():
    kelvin = 300.15
    hand = math.sqrt(2 * 1.380649e-23 * kelvin * 2.0 * (1.4 / (0.2 * 0.8e-12) + 1.5 / 0.5e-12))
    assert rules.output_noise(2.0, 0.4, 0.5, 0.8e-12, 0.5e-12, 0.2, kelvin) == pytest.approx(hand, rel=1e-9)


def test_amplifier_meets_its_own_budget(stage, sized):
    amplifier = sized["amplifier"]
    for corner in amplifier["corners"].values():
        assert corner["extracted_settling_error_pct"] <= corner["target_pct"] <= stage.limits["settling"]
        assert corner["slew_s"] <= corner["slew_budget_s"]
    assert amplifier["cc_f"] >= max(amplifier["cc_noise_f"], amplifier["cc_pole_f"])
    assert sized["noise"]["total_v"] <= stage.limits["noise"] * 1e-6 * stage["sizing"]["noise_fraction"] * (1 + 1e-9)
    assert sized["resamp"]["input_pair"]["fingers"] % 4 == 0


def test_stage_current_just_past_limit(stage, tables, sized):
    total = sized["currents"]["total_a"] * 1e6
    sizing.size(_with_limit(stage, "supply_current", total + 0.1), *tables)
    with pytest.raises(rules.InfeasibleError, match="draws"):
        sizing.size(_with_limit(stage, "supply_current", total - 0.1), *tables)


@pytest.mark.parametrize("width, maximum, minimum, multiple, expected", [
    (23.1, 5.0, 2.5, 4, (8, 2.9)), (10.0, 5.0, 0.0, 1, (2, 5.0)), (10.05, 5.0, 0.0, 1, (3, 3.35)), (1.0, 5.0, 2.5, 1, (1, 2.5)),
])
def test_fingers(width, maximum, minimum, multiple, expected):
    assert rules.fingers(width, maximum, minimum, multiple) == expected


# rule 3: comparators

@pytest.mark.parametrize("limit, sigmas, expected", [(8.0, 4, 8e-3), (8.0, 20, 6.25e-3), (5.0, 4, 5e-3)])
def test_comparator_target_picks_the_smaller(stage, limit, sigmas, expected):
    changed = _with_limit(stage, "comparator_offset", limit)
    changed.arch["sizing"]["comparator_sigmas"] = sigmas
    target, redundancy = rules.comparator_offset_target(changed)
    assert redundancy == pytest.approx(0.125, rel=1e-9)
    assert target == pytest.approx(expected, rel=1e-9)


# bad input

@pytest.mark.parametrize("edit, message", [
    (lambda text, limits: ("", limits), "section"),
    (lambda text, limits: ("kit = [", limits), "not valid TOML"),
    (lambda text, limits: (text.replace('kit = "sky130"', 'kit = "nokit"'), limits), "nokit"),
    (lambda text, limits: (text, limits.replace('name = "noise"', 'name = "noise_renamed"')), "row noise"),
    (lambda text, limits: (text, limits.replace("[[corner]]", "[[unused]]")), "corner"),
])
def test_bad_specification_fails(tmp_path, edit, message):
    text, limits = edit((ROOT / "spec" / "stage.toml").read_text(), (ROOT / "signoff" / "stage.limits.toml").read_text())
    (tmp_path / "stage.toml").write_text(text)
    (tmp_path / "limits.toml").write_text(limits)
    with pytest.raises(spec.SpecError, match=message):
        spec.load(tmp_path / "stage.toml", tmp_path / "limits.toml")


def test_missing_specification_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "absent.toml", ROOT / "signoff" / "stage.limits.toml")


def test_size_command_writes_nothing_on_error(tmp_path, capsys):
    out = tmp_path / "sizing"
    code = cli.main(["size", "--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml"),
                     "--tables", str(tmp_path / "no_tables"), "--out", str(out)])
    assert code == 1 and not out.exists()
    assert "size:" in capsys.readouterr().err


def test_size_command_writes_result_and_report(tmp_path):
    out = tmp_path / "sizing"
    assert cli.main(["size", "--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml"),
                     "--tables", str(TABLES), "--out", str(out)]) == 0
    result = json.loads((out / "stage.json").read_text())
    assert set(result["resamp"]) >= {"bias", "input_pair", "second_stage", "compensation"}
    assert "Stage current" in (out / "report.md").read_text()


# cross-check

@pytest.mark.parametrize("predicted, passes", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_agreement_just_past_the_factor(predicted, passes):
    if passes:
        assert crosscheck.agree("figure", predicted, 1.0) == pytest.approx(predicted)
    else:
        with pytest.raises(crosscheck.CrossCheckError, match="outside"):
            crosscheck.agree("figure", predicted, 1.0)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_agreement_refuses_unusable_values(value):
    with pytest.raises(crosscheck.CrossCheckError, match="unusable"):
        crosscheck.agree("figure", value, 1.0)
    with pytest.raises(crosscheck.CrossCheckError, match="unusable"):
        crosscheck.agree("figure", 1.0, value)


@pytest.mark.parametrize("name", ["a0", "output_noise_v", "gain_error_pct", "track_noise_v", "amplify_noise_v",
                                  "ugf_tt_hz", "ugf_ss_hz"])
def test_planted_factor_of_two_fails(name):
    case = json.loads(CROSSCHECK.read_text())
    predicted, simulated = case["predicted"], case["simulated"]
    assert crosscheck.compare(predicted, simulated, 0.1)[1] == []
    for factor in (2.0, 0.5):
        planted = dict(predicted, **{name: predicted[name] * factor})
        assert any(name in failure for failure in crosscheck.compare(planted, simulated, 0.1)[1])


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_unity_gain_frequency_just_past_ten_percent(ratio, passes):
    case = json.loads(CROSSCHECK.read_text())
    predicted, simulated = case["predicted"], case["simulated"]
    planted = dict(predicted, ugf_tt_hz=simulated["ugf_tt_hz"] * ratio)
    failures = crosscheck.compare(planted, simulated, 0.1)[1]
    assert (failures == []) == passes


@pytest.mark.parametrize("predicted, simulated, passes", [
    (-0.0139, -0.01, True), (-0.0141, -0.01, False), (-0.01, -0.0139, True), (-0.01, -0.0141, False),
    (0.0139, 0.01, True), (0.0141, 0.01, False), (0.01, 0.0139, True), (0.01, 0.0141, False),
    (-0.01, 0.01, False), (0.01, -0.01, False),
])
def test_signed_agreement_just_past_the_factor_and_sign(predicted, simulated, passes):
    if passes:
        assert crosscheck.agree_signed("error", predicted, simulated) == pytest.approx(predicted / simulated)
    else:
        with pytest.raises(crosscheck.CrossCheckError, match="outside|opposite sign"):
            crosscheck.agree_signed("error", predicted, simulated)


@pytest.mark.parametrize("value", [0.0, float("nan"), None])
def test_signed_agreement_refuses_unusable_values(value):
    for pair in ((value, -0.01), (-0.01, value)):
        with pytest.raises(crosscheck.CrossCheckError, match="unusable"):
            crosscheck.agree_signed("error", *pair)


def test_flipped_gain_error_sign_fails():
    case = json.loads(CROSSCHECK.read_text())
    predicted, simulated = case["predicted"], case["simulated"]
    planted = dict(predicted, gain_error_pct=-predicted["gain_error_pct"])
    assert any("opposite sign" in failure for failure in crosscheck.compare(planted, simulated, 0.1)[1])


@pytest.mark.parametrize("name", ["track_noise_v", "amplify_noise_v", "gain_error_pct"])
def test_missing_stage_figure_fails(name):
    # a noise bench without its track part prints no track figure
    case = json.loads(CROSSCHECK.read_text())
    simulated = dict(case["simulated"])
    del simulated[name]
    assert any(name in failure for failure in crosscheck.compare(case["predicted"], simulated, 0.1)[1])


def test_missing_unity_gain_frequency_fails():
    case = json.loads(CROSSCHECK.read_text())
    simulated = dict(case["simulated"])
    del simulated["ugf_ss_hz"]
    assert any("ugf_ss_hz" in failure for failure in crosscheck.compare(case["predicted"], simulated, 0.1)[1])


def test_noise_factor_of_the_kit(stage, tmp_path):
    # drain noise of one input device at 200 MHz, above its flicker corner, against 4kT gm
    deck = f"""* thermal noise factor of nfet_01v8
{ngspice.model_line("tt")}
Vd d 0 0.65
Vg g 0 0.637 ac 1
Vs s 0 0
X1 d g s s sky130_fd_pr__nfet_01v8 L=1 W=11.6 nf=4
Hsense out 0 Vd 1
.control
op
let gm = @m.x1.msky130_fd_pr__nfet_01v8[gm]
noise v(out) Vg lin 1 200e6 200e6 1
setplot noise1
let gamma = onoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * op1.gm)
echo "gamma = $&gamma"
.endc
.end
"""
    gamma = ngspice.run(deck, tmp_path / "run", figures=["gamma"])["gamma"]
    assert gamma == pytest.approx(stage["sizing"]["noise_gamma"], rel=0.15)


CAPACITORS = {"capacitors": {"feedback_f": 180e-15, "ceq_f": 720e-15, "parasitic_f": 140e-15}}


def _benches(tmp_path, amp_ac, reset, noise="cf=0.18p ceq=0.72p cp=0.14p", stage_noise="cf=0.18p ceq=0.72p cp=0.14p"):
    for name, text in (("amp_ac", amp_ac), ("reset", reset), ("amp_noise", noise), ("noise_mdac", stage_noise)):
        (tmp_path / f"{name}.spice").write_text(f"** sch_path: tb_resamp_{name}.sch\n.param vcmi=0.75 cload=0.25p {text}\n")
    return tmp_path


@pytest.mark.parametrize("amp_ac, reset, noise, passes", [
    ("cfb=0.18p", "cfb=0.18p", "cf=0.18p ceq=0.72p cp=0.14p", True),
    ("cfb=0.1715p", "cfb=180f", "cf=0.1885p ceq=0.72p cp=0.14p", True),
    ("cfb=0.1705p", "cfb=0.18p", "cf=0.18p ceq=0.72p cp=0.14p", False),
    ("cfb=0.18p", "cfb=0.1895p", "cf=0.18p ceq=0.72p cp=0.14p", False),
    ("cfb=0.18p", "cfb=0.18p", "cf=0.1705p ceq=0.72p cp=0.14p", False),
    ("cfb=0.18p", "cfb=0.18p", "cf=0.18p ceq=0.76p cp=0.14p", False),
    ("cfb=0.18p", "cfb=0.18p", "cf=0.18p ceq=0.72p cp=0.13p", False),
    ("cfb=0.18p", "", "cf=0.18p ceq=0.72p cp=0.14p", False),
    ("cfb=0.18p", "cfb={cf}", "cf=0.18p ceq=0.72p cp=0.14p", False),
    ("cfb=0.18p\n.param cfb=0.18p", "cfb=0.18p", "cf=0.18p ceq=0.72p cp=0.14p", False),
    ("cfb=0.18p", "cfb=0.18p", "cf=0.18p cp=0.14p", False),
])
def test_bench_loads_follow_the_sizing(tmp_path, amp_ac, reset, noise, passes):
    benches = _benches(tmp_path, amp_ac, reset, noise)
    if passes:
        crosscheck.bench_loads(CAPACITORS, benches)
    else:
        with pytest.raises(crosscheck.CrossCheckError):
            crosscheck.bench_loads(CAPACITORS, benches)


@pytest.mark.parametrize("load_f, passes", [(0.26e-12, True), (0.24e-12, True), (0.27e-12, False), (0.23e-12, False)])
def test_bench_loads_follow_the_specified_load(tmp_path, load_f, passes):
    benches = _benches(tmp_path, "cfb=0.18p", "cfb=0.18p")
    if passes:
        crosscheck.bench_loads(CAPACITORS, benches, load_f)
    else:
        with pytest.raises(crosscheck.CrossCheckError, match="cload"):
            crosscheck.bench_loads(CAPACITORS, benches, load_f)


@pytest.mark.parametrize("stage_noise, passes", [("cf=0.18p ceq=0.72p cp=0.14p", True), ("cf=0.18p ceq=0.68p cp=0.14p", False),
                                                 ("cf=0.18p ceq=0.72p", False)])
def test_stage_noise_bench_follows_the_sizing(tmp_path, stage_noise, passes):
    benches = _benches(tmp_path, "cfb=0.18p", "cfb=0.18p", stage_noise=stage_noise)
    if passes:
        crosscheck.bench_loads(CAPACITORS, benches)
    else:
        with pytest.raises(crosscheck.CrossCheckError, match="noise"):
            crosscheck.bench_loads(CAPACITORS, benches)


def test_missing_bench_fails(tmp_path):
    benches = _benches(tmp_path, "cfb=0.18p", "cfb=0.18p")
    (benches / "reset.spice").unlink()
    with pytest.raises(crosscheck.CrossCheckError, match="not found"):
        crosscheck.bench_loads(CAPACITORS, benches)


def test_rendered_benches_carry_the_sized_capacitors(sized, stage, tmp_path):
    decks = {deck: (name, cell) for name in emit.bench_names() for deck, cell in emit.bench_variants(name)}
    for deck in crosscheck.BENCH_CAPACITORS:
        name, cell = decks[deck]
        (tmp_path / f"{deck}.spice").write_text(emit.render_bench(name, sized, stage, cell=cell))
    crosscheck.bench_loads(sized, tmp_path, stage["stage"]["load_f"])


def test_the_stage_figures_come_from_the_decks_of_mdac(sized, stage):
    decks = {deck: (name, cell) for name in emit.bench_names() for deck, cell in emit.bench_variants(name)}
    for deck in (crosscheck.GAIN_BENCH, crosscheck.NOISE_BENCH):
        name, cell = decks[deck]
        placed = [line for line in emit.render_bench(name, sized, stage, cell=cell).split("\n") if line.startswith("Xdut ")]
        assert len(placed) == 1 and placed[0].split()[-1] == "mdac"


def _cells(tmp_path, *names):
    path = tmp_path / "cells.spice"
    texts = []
    for name in names:
        ports = " ".join(port for port, _ in netlists.CELLS[name]["ports"])
        texts.append(f".subckt {name} {ports}\n.ends\n")
    path.write_text("".join(texts))
    return path


@pytest.mark.parametrize("names, message", [(("mdac", "stage"), "no .subckt subadc"), (("subadc", "stage"), "no .subckt mdac"),
                                            (("resamp",), "no .subckt mdac or .subckt stage")])
def test_a_netlist_without_mdac_runs_nothing(tmp_path, stage, names, message):
    (tmp_path / "benches").mkdir()
    benches = _benches(tmp_path / "benches", "cfb=0.18p", "cfb=0.18p")
    with pytest.raises(crosscheck.CrossCheckError, match=message):
        crosscheck.run(CAPACITORS, stage, tmp_path / "resamp.spice", _cells(tmp_path, *names), tmp_path / "runs", benches)
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("names", [("mdac",), ("mdac", "subadc", "stage")])
def test_a_netlist_holding_mdac_is_taken(tmp_path, names):
    crosscheck.check_netlist(_cells(tmp_path, *names))


def test_the_command_takes_the_mdac_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    limits = ["--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml")]
    assert cli.main(["crosscheck", *limits, "--sizes", str(tmp_path / "stage.json")]) == 1
    assert capsys.readouterr().err == "crosscheck: FAIL: netlist build/xschem/mdac.spice not found\n"
    netlist = _cells(tmp_path, "mdac", "stage")
    assert cli.main(["crosscheck", *limits, "--mdac-netlist", str(netlist), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == f"crosscheck: FAIL: netlist {netlist} holds .subckt stage but no .subckt subadc\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells.spice"]


@pytest.mark.parametrize("tail, second, expected", [(20e-6, 40e-6, 20e-6 / 0.8e-12), (20e-6, 10e-6, 10e-6 / 1.3e-12)])
def test_slew_rate_takes_the_slower(tail, second, expected):
    assert rules.slew_rate(tail, second, 0.8e-12, 0.5e-12) == pytest.approx(expected, rel=1e-9)


def test_pole_bound_can_set_cc(stage, tables):
    changed = copy.deepcopy(stage)
    changed.arch["sizing"]["first_pole_capacitance_ratio"] = 10.0
    amplifier = sizing.size(changed, *tables)["amplifier"]
    assert amplifier["cc_pole_f"] > amplifier["cc_noise_f"]
    assert amplifier["cc_f"] >= amplifier["cc_pole_f"]
