"""mdac against stage from hand-written sign-off runs."""

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vetstage.benches import equivalence
from vetstage.benches import weights as stage_weights

CASES = Path(__file__).parent / "cases" / "equivalence"
LIMITS = CASES / "limits.toml"
SIZES = CASES / "stage.json"
# unit sigma 0.1 % over 16 elements
SIGMA = 0.001 * math.sqrt(15 / 32)
STEP = 0.125


@pytest.fixture
def runs(tmp_path):
    return Path(shutil.copytree(CASES / "spec", tmp_path / "spec"))


def compare(runs, **options):
    return equivalence.compare(runs, SIZES, limits_path=LIMITS, **options)


def row(report, corner, figure, sample=None):
    found = [entry for entry in report["comparisons"]
             if entry["corner"] == corner and entry["figure"] == figure and entry["sample"] == sample]
    assert len(found) == 1
    return found[0]


def read_log_figure(runs, bench, corner, figure):
    text = (runs / bench / corner / "run.log").read_text()
    return float(re.search(rf"(?m)^{figure} = (\S+)$", text)[1])


def set_figure(runs, bench, corner, figure, line):
    log = runs / bench / corner / "run.log"
    text, count = re.subn(rf"(?m)^{figure} = .*$", line, log.read_text())
    assert count == 1
    log.write_text(text)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def weights_file(runs, bench, corner, sample):
    return runs / bench / f"{corner}_sample_{sample}" / "weights.json"


def change_weights(runs, bench, corner, sample, change):
    path = weights_file(runs, bench, corner, sample)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def weights(steps, gain=4.0):
    return stage_weights.Weights(steps=np.array(steps, dtype=float), gain=gain, responses={})


# the fixture as signoff would leave it

def test_intact_runs_pass_at_every_corner(runs, tmp_path):
    lines, status = equivalence.main(runs, SIZES, tmp_path / "out", limits_path=LIMITS)
    assert status == 0
    assert lines[0].startswith("equivalence: pass, worst ")
    report = json.loads((tmp_path / "out" / "equivalence.json").read_text())
    assert report["passed"] and len(report["comparisons"]) == 3 * (2 + 2 * 2)
    assert report["deviation_sigma"] == pytest.approx(SIGMA)
    table = (tmp_path / "out" / "equivalence.md").read_text()
    assert table.count("| pass |") == 18 and "worst element" in table


def test_one_corner(runs):
    shutil.rmtree(runs / "settle" / "tt")
    report = compare(runs, corners="ss")
    assert [entry["corner"] for entry in report["comparisons"]] == ["ss"] * 6


# bounds, with stage above and below mdac

@pytest.mark.parametrize("difference, passed", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_settling_bound(runs, difference, passed):
    mdac = read_log_figure(runs, "settle_mdac", "ss", "settling_error_pct")
    set_figure(runs, "settle", "ss", "settling_error_pct", f"settling_error_pct = {mdac + difference!r}")
    report = compare(runs)
    assert row(report, "ss", "settling_error_pct")["difference"] == pytest.approx(difference)
    assert row(report, "ss", "settling_error_pct")["passed"] is passed
    assert report["passed"] is passed
    assert equivalence.summary(report).startswith("equivalence: pass" if passed else "equivalence: FAIL in 1 of 18")


@pytest.mark.parametrize("ratio, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_noise_bound(runs, ratio, passed):
    mdac = read_log_figure(runs, "noise_mdac", "ff", "input_noise_uvrms")
    set_figure(runs, "noise", "ff", "input_noise_uvrms", f"input_noise_uvrms = {mdac * ratio!r}")
    report = compare(runs)
    assert row(report, "ff", "input_noise_uvrms")["difference"] == pytest.approx(ratio - 1)
    assert report["passed"] is passed


@pytest.mark.parametrize("sigmas, passed", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_gain_bound(runs, sigmas, passed):
    mdac = json.loads(weights_file(runs, "sndr", "tt", 2).read_text())["gain"]
    change_weights(runs, "weights_stage", "tt", 2, lambda data: data.update(gain=mdac * (1 + sigmas * SIGMA)))
    report = compare(runs)
    assert row(report, "tt", "gain", 2)["difference"] == pytest.approx(sigmas)
    assert report["passed"] is passed


@pytest.mark.parametrize("sigmas, passed", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_element_bound(runs, sigmas, passed):
    steps = np.array(json.loads(weights_file(runs, "sndr", "ss", 1).read_text())["steps"])
    # the mean takes 1/16 of the move, so element 4 moves by 15/16 of it against the others
    steps[4] += sigmas * SIGMA * STEP * 16 / 15
    change_weights(runs, "weights_stage", "ss", 1, lambda data: data.update(steps=list(steps)))
    entry = row(compare(runs), "ss", "element", 1)
    assert entry["element"] == 4
    assert entry["difference"] == pytest.approx(sigmas, rel=1e-6)
    assert entry["passed"] is passed


# the weight comparison

def test_weight_comparison_by_hand():
    # Element 5 goes up and element 6 down by 1e-5, so the mean stays at 0.125 and each deviation
    # is 1e-5 / 0.125 = 8e-5 of a step, or 8e-5 / 6.846532e-4 = 0.116847 sigma. The gain is 1e-4
    # high, which is 1e-4 / 6.846532e-4 = 0.146059 sigma.
    sigma = stage_weights.deviation_sigma({"capacitors": {"unit_f": 1.0, "ceq_f": 16.0, "unit_sigma_pct": 0.1}})
    assert sigma == pytest.approx(6.846532e-4, rel=1e-6)
    stage = [STEP] * 16
    stage[5] += 1e-5
    stage[6] -= 1e-5
    gain, element = equivalence.compare_weights(weights(stage, 4.0004), weights([STEP] * 16, 4.0), sigma)
    assert gain["difference"] == pytest.approx(0.146059, rel=1e-5) and gain["passed"]
    assert element["element"] == 5
    assert element["stage"] == pytest.approx(8e-5) and element["mdac"] == pytest.approx(0.0, abs=1e-15)
    assert element["difference"] == pytest.approx(0.116847, rel=1e-5) and element["passed"]


@pytest.mark.parametrize("larger, smaller", [(3, 9), (9, 3)])
def test_the_worst_element_is_named(larger, smaller):
    stage = np.full(16, STEP)
    stage[larger] += 0.15 * SIGMA * STEP
    stage[smaller] += 0.05 * SIGMA * STEP
    _, element = equivalence.compare_weights(weights(stage), weights(np.full(16, STEP)), SIGMA)
    assert element["element"] == larger
    # the mean moves by 0.2 / 16 sigma
    assert element["difference"] == pytest.approx(0.15 - 0.2 / 16)


def test_elements_of_other_counts_fail():
    with pytest.raises(equivalence.EquivalenceError, match="16 and 15"):
        equivalence.compare_weights(weights(np.full(16, STEP)), weights(np.full(15, 2 / 15)), SIGMA)


@pytest.mark.parametrize("noise_ratio, settling, worst", [(1.015, 0.0009, "ss settling error"), (1.019, 0.0006, "tt input noise")])
def test_the_summary_names_the_worst_comparison(runs, noise_ratio, settling, worst):
    mdac = read_log_figure(runs, "noise_mdac", "tt", "input_noise_uvrms")
    set_figure(runs, "noise", "tt", "input_noise_uvrms", f"input_noise_uvrms = {mdac * noise_ratio!r}")
    mdac = read_log_figure(runs, "settle_mdac", "ss", "settling_error_pct")
    set_figure(runs, "settle", "ss", "settling_error_pct", f"settling_error_pct = {mdac - settling!r}")
    report = compare(runs)
    assert report["passed"]
    assert equivalence.summary(report).startswith(f"equivalence: pass, worst {worst} ")


def test_a_failing_comparison_writes_its_report_and_fails(runs, tmp_path):
    set_figure(runs, "noise", "tt", "input_noise_uvrms", "input_noise_uvrms = 190")
    lines, status = equivalence.main(runs, SIZES, tmp_path / "out", limits_path=LIMITS)
    assert status == 1
    assert lines[0].startswith("equivalence: FAIL in 1 of 18 comparisons, worst tt input noise +4.452 %")
    assert "| tt | input noise (uVrms) | 190 | 181.902 | +4.452 % | 2 % | FAIL |" in (tmp_path / "out" / "equivalence.md").read_text()
    assert not json.loads((tmp_path / "out" / "equivalence.json").read_text())["passed"]


def test_noise_that_is_not_positive_fails():
    with pytest.raises(equivalence.EquivalenceError, match="cannot be compared"):
        equivalence.compare_noise(180.0, 0.0)


# pairing

def test_a_settle_run_on_mdac_fails(runs):
    edit(runs / "settle" / "tt" / "run.sp", "VDD VSS stage\n", "VDD VSS mdac\n")
    with pytest.raises(equivalence.EquivalenceError, match="places mdac, but settle must run on stage"):
        compare(runs)


def test_a_noise_mdac_run_on_stage_fails(runs):
    edit(runs / "noise_mdac" / "ff" / "run.sp", "VDD VSS mdac\n", "VDD VSS stage\n")
    with pytest.raises(equivalence.EquivalenceError, match="places stage, but noise_mdac must run on mdac"):
        compare(runs)


def swap(first, second):
    spare = first.with_name("spare")
    first.rename(spare)
    second.rename(first)
    spare.rename(second)


@pytest.mark.parametrize("change, message", [
    (lambda runs: swap(runs / "settle" / "ss", runs / "settle" / "ff"),
     r"ran at ff, 1\.98 V, -40 C, res low, cap low, not at corner ss"),
    (lambda runs: shutil.copy(runs / "noise_mdac" / "tt" / "run.log", runs / "noise_mdac" / "ss" / "run.log"),
     r"run\.log ran at tt, 1\.8 V, 27 C, not at corner ss"),
    (lambda runs: swap(runs / "weights_stage" / "tt_sample_1", runs / "weights_stage" / "ss_sample_1"),
     "measured at corner ss, not tt"),
    (lambda runs: shutil.copy(runs / "sndr" / "tt_sample_1" / "cells.spice", runs / "weights_stage" / "tt_sample_1" / "cells.spice"),
     r"cells\.spice places mdac, but weights_stage must run on stage"),
], ids=["swapped corners", "log of another corner", "swapped weight corners", "weights from the mdac netlist"])
def test_runs_paired_wrongly_fail(runs, change, message):
    change(runs)
    with pytest.raises(equivalence.EquivalenceError, match=message):
        compare(runs)


@pytest.mark.parametrize("bench, cell", [("weights_stage", "mdac"), ("sndr", "stage")])
def test_weights_of_the_wrong_cell_fail(runs, bench, cell):
    change_weights(runs, bench, "ff", 2, lambda data: data.update(cell=cell))
    with pytest.raises(equivalence.EquivalenceError, match=f"places {cell}, but {bench} must run on"):
        compare(runs)


def test_the_netlist_alone_names_the_cell(runs):
    change_weights(runs, "weights_stage", "tt", 1, lambda data: data.pop("cell"))
    assert compare(runs)["passed"]


def test_weights_that_name_no_cell_fail(runs):
    change_weights(runs, "sndr", "tt", 1, lambda data: data.pop("cell"))
    (runs / "sndr" / "tt_sample_1" / "cells.spice").unlink()
    with pytest.raises(equivalence.EquivalenceError, match="names no cell"):
        compare(runs)


def test_a_netlist_with_two_top_cells_fails(runs):
    with (runs / "sndr" / "ss_sample_2" / "cells.spice").open("a") as netlist:
        netlist.write(".subckt spare A B\n.ends\n")
    with pytest.raises(equivalence.EquivalenceError, match=r"2 top cells \(mdac, spare\)"):
        compare(runs)


@pytest.mark.parametrize("old, new, message", [("* tt sample 1\n", "* ss sample 1\n", "is for ss sample 1, not tt sample 1"),
                                               (".temp 27\n", ".temp 85\n", "sets temp 85, not 27"),
                                               (".option seed=1 \n", "", "sets no seed")])
def test_a_header_of_another_run_fails(runs, old, new, message):
    edit(runs / "weights_stage" / "tt_sample_1" / "header.spice", old, new)
    with pytest.raises(equivalence.EquivalenceError, match=message):
        compare(runs)


def test_seeds_that_differ_fail(runs):
    change_weights(runs, "weights_stage", "ss", 2, lambda data: data.update(seed=3))
    edit(runs / "weights_stage" / "ss_sample_2" / "header.spice", ".option seed=2 \n", ".option seed=3 \n")
    with pytest.raises(equivalence.EquivalenceError, match="has seed 3 but its partner .* has seed 2"):
        compare(runs)


def test_a_seed_other_than_the_sample_fails(runs):
    for bench in equivalence.WEIGHT_PAIR:
        change_weights(runs, bench, "ff", 1, lambda data: data.update(seed=4))
        edit(runs / bench / "ff_sample_1" / "header.spice", ".option seed=1 \n", ".option seed=4 \n")
    with pytest.raises(equivalence.EquivalenceError, match="seed 4 in the folder of sample 1"):
        compare(runs)


@pytest.mark.parametrize("bench", ["weights_stage", "sndr"])
def test_weights_without_their_header_fail(runs, bench):
    (runs / bench / "tt_sample_2" / "header.spice").unlink()
    with pytest.raises(equivalence.EquivalenceError, match=r"header\.spice not found, so the corner and seed"):
        compare(runs)


@pytest.mark.parametrize("seed", [None, "1", True, 1.0])
def test_weights_without_a_whole_seed_fail(runs, seed):
    change_weights(runs, "sndr", "tt", 2, lambda data: data.update(seed=seed))
    with pytest.raises(equivalence.EquivalenceError, match="names no seed"):
        compare(runs)


# missing runs

def test_missing_runs_folder_fails(tmp_path):
    with pytest.raises(equivalence.EquivalenceError, match="not found; run signoff run"):
        compare(tmp_path / "spec")


@pytest.mark.parametrize("removed, message", [
    (["settle_mdac/ss"], "settle_mdac has no run at ss .*so the settle run there has no partner"),
    (["noise/ff"], "noise has no run at ff .*so the noise_mdac run there has no partner"),
    (["settle/tt", "settle_mdac/tt"], r"settle has no run at tt \(.*not found\)$"),
    (["weights_stage/ff_sample_2"], "weights_stage has no weights at ff sample 2 .*so the sndr run there has no partner"),
    (["sndr/tt_sample_2/weights.json"], "sndr has no weights at tt sample 2 .*so the weights_stage run there has no partner"),
], ids=["stage run alone", "mdac run alone", "neither run", "stage sample alone", "mdac sample alone"])
def test_a_run_without_its_partner_fails(runs, removed, message):
    for name in removed:
        path = runs / name
        shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(equivalence.EquivalenceError, match=message):
        compare(runs)


@pytest.mark.parametrize("name", ["run.log", "run.sp"])
def test_a_run_missing_a_file_fails(runs, name):
    (runs / "noise" / "ss" / name).unlink()
    with pytest.raises(equivalence.EquivalenceError, match=f"{name} not found"):
        compare(runs)



def test_a_stage_sample_beyond_those_named_fails(runs):
    shutil.copytree(runs / "weights_stage" / "tt_sample_2", runs / "weights_stage" / "tt_sample_3")
    with pytest.raises(equivalence.EquivalenceError, match="weights_stage holds tt sample 3, which is not among samples 1, 2"):
        compare(runs)


def test_a_missing_figure_fails(runs):
    set_figure(runs, "settle_mdac", "ff", "settling_error_pct", "")
    with pytest.raises(equivalence.EquivalenceError, match="0 settling_error_pct lines, not one"):
        compare(runs)


# garbled runs

@pytest.mark.parametrize("line", ["settling_error_pct = nan", "settling_error_pct = 1.2.3", "settling_error_pct = 0.0004 %",
                                  "settling_error_pct = ", "settling_error_pct = inf"])
def test_a_garbled_figure_fails(runs, line):
    set_figure(runs, "settle", "tt", "settling_error_pct", line)
    with pytest.raises(equivalence.EquivalenceError, match="unreadable line"):
        compare(runs)


def test_a_figure_printed_twice_fails(runs):
    set_figure(runs, "noise_mdac", "tt", "input_noise_uvrms", "input_noise_uvrms = 181.9\ninput_noise_uvrms = 181.9")
    with pytest.raises(equivalence.EquivalenceError, match="2 input_noise_uvrms lines, not one"):
        compare(runs)


def test_a_log_with_an_error_fails(runs):
    with (runs / "settle" / "ff" / "run.log").open("a") as log:
        log.write("Error: output outside 0.4 V to 1.4 V in the last two amplify phases\n")
    with pytest.raises(equivalence.EquivalenceError, match="reports an error: Error: output outside"):
        compare(runs)


@pytest.mark.parametrize("title, message", [("* settle bench", "names no corner"), ("* run at tt, fast", "unreadable corner"),
                                            ("* run at tt, 1.8 V", "unreadable corner")])
def test_a_garbled_title_fails(runs, title, message):
    edit(runs / "settle" / "tt" / "run.sp", "* run at tt, 1.8 V, 27 C", title)
    with pytest.raises(equivalence.EquivalenceError, match=message):
        compare(runs)


@pytest.mark.parametrize("lines", ["", "Xdut A B stage\nXdut A B stage\n"])
def test_a_deck_without_one_xdut_line_fails(runs, lines):
    deck = runs / "noise" / "tt" / "run.sp"
    deck.write_text("\n".join(line for line in deck.read_text().splitlines() if not line.startswith("Xdut")) + "\n" + lines)
    with pytest.raises(equivalence.EquivalenceError, match="Xdut lines, not one"):
        compare(runs)


def test_an_xdut_line_continued_is_read(runs):
    edit(runs / "noise" / "tt" / "run.sp", " VDD VSS stage\n", "\n+ VDD VSS stage\n")
    assert compare(runs)["passed"]


@pytest.mark.parametrize("text", ["{", "[]", '{"gain": 4.0}', '{"gain": "four", "steps": []}'])
def test_a_garbled_weights_file_fails(runs, text):
    weights_file(runs, "sndr", "ss", 1).write_text(text)
    with pytest.raises(equivalence.EquivalenceError, match="weights file .* is") as raised:
        compare(runs)
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("change", [lambda data: data["steps"].pop(), lambda data: data["steps"].__setitem__(3, float("nan")),
                                    lambda data: data.update(gain=-3.98), lambda data: data.update(steps=[[0.125] * 16])])
def test_weights_that_are_not_sixteen_finite_steps_and_a_gain_fail(runs, change):
    change_weights(runs, "weights_stage", "ff", 1, change)
    with pytest.raises(equivalence.EquivalenceError, match="holds"):
        compare(runs)


# arguments and inputs

@pytest.mark.parametrize("corners", ["", "tt,,ss", "tt,tt", "tt ss"])
def test_garbled_corners_fail(runs, corners):
    with pytest.raises(equivalence.EquivalenceError, match="corners"):
        compare(runs, corners=corners)


@pytest.mark.parametrize("samples", ["", "0", "1,x", "1,1", "-1"])
def test_garbled_samples_fail(runs, samples):
    with pytest.raises(equivalence.EquivalenceError, match="samples"):
        compare(runs, samples=samples)


def test_a_corner_the_limits_do_not_define_fails(runs):
    with pytest.raises(equivalence.EquivalenceError, match="defines no corner sf"):
        compare(runs, corners="tt,sf")


@pytest.mark.parametrize("text", ["kit = ", "kit = 'sky130'\n", "[[corner]]\nname = 'tt'\n"])
def test_garbled_limits_fail(runs, tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(equivalence.EquivalenceError, match="limits file") as raised:
        equivalence.compare(runs, SIZES, limits_path=limits)
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("text", [None, "{", '{"capacitors": {}}', '{"capacitors": {"unit_f": 1, "ceq_f": 16, "unit_sigma_pct": 0}}'])
def test_sizes_without_a_sigma_fail(runs, tmp_path, text):
    sizes = tmp_path / "stage.json"
    if text is not None:
        sizes.write_text(text)
    with pytest.raises(equivalence.EquivalenceError, match="sizing result") as raised:
        equivalence.compare(runs, sizes, limits_path=LIMITS)
    assert "\n" not in str(raised.value)


def test_a_failed_check_leaves_no_report(runs, tmp_path):
    out = tmp_path / "out"
    equivalence.check(runs, SIZES, out, limits_path=LIMITS)
    assert sorted(path.name for path in out.iterdir()) == ["equivalence.json", "equivalence.md"]
    shutil.rmtree(runs / "noise" / "tt")
    with pytest.raises(equivalence.EquivalenceError):
        equivalence.check(runs, SIZES, out, limits_path=LIMITS)
    assert list(out.iterdir()) == []
