"""DAC step sizes of the extracted capdac, on a hand-written stand-in in Magic's format."""

import json
import re
from pathlib import Path

import pytest

from vetstage import cli
from vetstage.layout import steps

ROOT = Path(__file__).parent.parent
STAND_IN = Path(__file__).parent / "cases" / "extracted" / "capdac.spice"
ARGUMENTS = ["--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml")]

MIM = {"f_per_um2": 2e-15, "edge_um": 0.15}
CAPACITORS = {"unit_f": 81.92e-15, "unit_side_um": 6.25, "unit_sigma_pct": 0.0734375}
ALLOWANCE = 20e-15
# 2 fF/um2 over 6.4 x 6.4 um
UNIT = 81.92e-15

# the stand-in's wiring at each summing node beyond its own units, apart from the node's own Cw to VSS
SUMP_OTHERS = (0.84 + 0.062 + 0.031) * 1e-15
SUMN_OTHERS = (0.84 + 0.058 + 0.029) * 1e-15


def _pair(a, b):
    return frozenset((a, b))


def _variant(tmp_path, wiring=None, edits=()):
    """The stand-in with Cw values set by net pair and (pattern, replacement) edits that must each match."""
    wiring = wiring or {}
    lines = []
    for line in STAND_IN.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and _pair(*words[1:3]) in wiring:
            line = f"{words[0]} {words[1]} {words[2]} {wiring[_pair(*words[1:3])]:.9g}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count, pattern
    path = tmp_path / "capdac.spice"
    path.write_text(text)
    return path


def _report(path):
    return steps.report(steps.read(path), CAPACITORS, ALLOWANCE, MIM)


def _flat(value=1.5e-15):
    return {_pair(f"B{letter}{index}", f"SUM{letter}"): value for letter in "PN" for index in range(16)}


def _sizes(tmp_path):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"resamp": {}, "capacitors": CAPACITORS}))
    return path


def _cli(tmp_path, netlist, capsys):
    status = cli.main(["capdac-steps", "--netlist", str(netlist), "--sizes", str(_sizes(tmp_path)),
                       "--out", str(tmp_path / "out"), *ARGUMENTS])
    return status, capsys.readouterr().err.strip().splitlines()


def test_kit_formula():
    mim = steps.kit_mim("sky130")
    assert (mim["f_per_um2"], mim["edge_um"]) == pytest.approx((MIM["f_per_um2"], MIM["edge_um"]), rel=1e-12)
    with pytest.raises(ValueError, match="nokit"):
        steps.kit_mim("nokit")


def test_stand_in_by_hand(tmp_path):
    result = _report(STAND_IN)
    assert result["steps_f"]["BP0"] == pytest.approx(UNIT + 1.512e-15, rel=1e-12)
    assert result["steps_f"]["BN13"] == pytest.approx(UNIT + 1.525e-15, rel=1e-12)
    assert result["groups"]["P feedback"]["total_f"] == pytest.approx(4 * UNIT + 4.62e-15, rel=1e-12)
    assert result["groups"]["N feedback"]["mean_f"] == pytest.approx(UNIT + 4.71e-15 / 4, rel=1e-12)
    assert result["summing_extra_f"]["SUMP"] == pytest.approx(14.3e-15 + SUMP_OTHERS, rel=1e-12)
    assert result["summing_extra_f"]["SUMN"] == pytest.approx(14.9e-15 + SUMN_OTHERS, rel=1e-12)
    assert (result["groups"]["P DAC"]["highest"], result["groups"]["P DAC"]["lowest"]) == ("BP13", "BP4")
    assert result["failures"] == []

    # the dummy ring may be dropped by the extraction
    assert len(steps.read(STAND_IN).units) == 40
    without_dummies = _report(_variant(tmp_path, edits=[(r"^X\d+ VSS VSS .*\n", "")]))
    assert without_dummies["steps_f"] == result["steps_f"]


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_dac_sigma_at_the_random_sigma(tmp_path, factor, passes):
    # one unit d above fifteen equal ones: sigma = d / 4 / (C + w + d / 16)
    share = CAPACITORS["unit_sigma_pct"] / 100 * factor
    extra = share * (UNIT + 1.5e-15) / (0.25 - share / 16)
    result = _report(_variant(tmp_path, {**_flat(), _pair("BP7", "SUMP"): 1.5e-15 + extra}))
    assert result["groups"]["P DAC"]["sigma_pct"] == pytest.approx(CAPACITORS["unit_sigma_pct"] * factor, rel=1e-6)
    assert result["groups"]["P DAC"]["highest"] == "BP7"
    assert (result["failures"] == []) == passes


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_summing_extra_at_the_limit(tmp_path, factor, passes):
    result = _report(_variant(tmp_path, {_pair("SUMP", "VSS"): 1.1 * ALLOWANCE * factor - SUMP_OTHERS}))
    assert result["summing_extra_f"]["SUMP"] == pytest.approx(1.1 * ALLOWANCE * factor, rel=1e-9)
    assert (result["failures"] == []) == passes


@pytest.mark.parametrize("high, low", [("P", "N"), ("N", "P")])
def test_worst_group_and_side_named(tmp_path, high, low):
    wiring = {**_flat(), _pair(f"B{high}3", f"SUM{high}"): 2.0e-15, _pair(f"B{low}3", f"SUM{low}"): 1.9e-15,
              _pair(f"SUM{high}", "VSS"): 25e-15, _pair(f"SUM{low}", "VSS"): 24e-15,
              _pair(f"F{high}", f"SUM{high}"): 5e-15, _pair(f"F{low}", f"SUM{low}"): 4e-15}
    result = _report(_variant(tmp_path, wiring))
    assert result["worst_dac"] == f"{high} DAC"
    assert result["worst_side"] == f"SUM{high}"
    assert result["groups"][f"{high} DAC"]["highest"] == f"B{high}3"
    assert [failure.split()[0] for failure in result["failures"]] == [high, low, f"SUM{high}", f"SUM{low}"]
    sign = 1 if high == "P" else -1
    assert sign * result["imbalance_pct"]["DAC"] > 0
    assert sign * result["imbalance_pct"]["feedback"] == pytest.approx(1e-15 / (4 * UNIT + 4.5e-15) * 100, rel=1e-9)


@pytest.mark.parametrize("edits, reason", [
    (None, "no such netlist"),
    ([(r"(?s).*", "")], "empty netlist"),
    ([(r"^Cw7 .*$", "Cw7 BP1 SUMP")], "unknown line"),
    ([(r"^Rsubstrate .*$", "Rwire BP1 BP2 10")], "unknown line"),
    ([(r"^(X\d+ SUMP BP5 ).*$", r"\1sky130_fd_pr__cap_mim_m3_1 l=6.25")], "not a sky130_fd_pr__cap_mim_m3_1"),
    ([(r"^X\d+ SUMP BP5 .*\n", "")], "BP5 has 0 unit"),
    ([(r" BN3 ", " ")], "lacks the port(s) BN3"),
    ([(r"^\.ends capdac\n", "")], "no .ends"),
    ([(r"^(X\d+ SUMN) BN2 ", r"\1 BP2 ")], "neither a unit nor a dummy"),
    ([(r"^X5 VSS VSS ", "X5 VSS BP3 ")], "X5 from VSS to BP3 is neither"),
    ([(r"^(X\d+ SUMP BP9 sky130_fd_pr__cap_mim_m3_1) l=6.25", r"\1 l=6.3")], "drawn 6.3 x 6.25 um"),
])
def test_unreadable_netlist_fails_without_output(tmp_path, capsys, edits, reason):
    netlist = tmp_path / "absent.spice" if edits is None else _variant(tmp_path, edits=edits)
    status, errors = _cli(tmp_path, netlist, capsys)
    assert status == 1
    assert len(errors) == 1 and reason in errors[0]
    assert not (tmp_path / "out" / "capdac_steps.json").exists()


def test_failing_check_exits_with_its_reason(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(steps, "simulate", lambda netlist, extracted, side, kit, run_dir: {"BP0": UNIT + 1.5e-15, "bare": UNIT})
    status, errors = _cli(tmp_path, _variant(tmp_path, {**_flat(), _pair("BN7", "SUMN"): 1.9e-15}), capsys)
    assert status == 1
    assert len(errors) == 1 and "N DAC sigma" in errors[0]
    assert json.loads((tmp_path / "out" / "capdac_steps.json").read_text())["worst_dac"] == "N DAC"


def test_ngspice_agrees_and_catches_doubled_wiring(tmp_path, capsys):
    status, errors = _cli(tmp_path, STAND_IN, capsys)
    assert (status, errors) == (0, [])
    result = json.loads((tmp_path / "out" / "capdac_steps.json").read_text())
    simulated = {name: figure["simulated_f"] for name, figure in result["simulation"].items()}
    assert simulated["BP0"] == pytest.approx(UNIT + 1.512e-15, rel=5e-3)
    assert simulated["bare"] == pytest.approx(UNIT, rel=5e-3)

    # the stand-in's 1.512 fF on BP0 counted twice is 1.8 % too much
    extracted = steps.read(STAND_IN)
    extracted.wiring = {pair: 2 * value for pair, value in extracted.wiring.items()}
    doubled = steps.compare(steps.report(extracted, CAPACITORS, ALLOWANCE, MIM), simulated)
    disagreements = [failure for failure in doubled["failures"] if failure.startswith("ngspice")]
    assert len(disagreements) == 1 and "for BP0" in disagreements[0]
