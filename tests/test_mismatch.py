"""Threshold mismatch sweep: the fit, the files, and one small nfet sweep against the kit's own parameter."""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from vetstage import ngspice
from vetstage.ngspice import SimulationError
from vetstage.sweeps import gmid, mirror, mismatch, switches

ROOT = Path(__file__).parent.parent


# fit

def test_fit_returns_a_known_a():
    sigmas = [4.75 / math.sqrt(width * length) for width, length in mismatch.SIZES]
    a, largest = mismatch.fit(mismatch.SIZES, sigmas)
    assert a == pytest.approx(4.75, rel=1e-12)
    assert largest < 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_fit_by_hand_in_either_order(order):
    # x = 1/sqrt(WL) is 1 and 0.5; A = (1 * 5 + 0.5 * 3) / (1 + 0.25) = 5.2,
    # so the residuals are 0.2 / 5 = 0.04 and 0.4 / 3 = 0.1333
    sizes, sigmas = [(1, 1), (4, 1)][::order], [5.0, 3.0][::order]
    a, largest = mismatch.fit(sizes, sigmas)
    assert a == pytest.approx(5.2, rel=1e-12)
    assert largest == pytest.approx(0.4 / 3, rel=1e-12)


@pytest.mark.parametrize("sizes, sigmas, reason", [
    ([], [], "no sizes"),
    ([(1, 1), (4, 1)], [5.0], "one positive sigma per size"),
    ([(1, 1), (4, 1)], [5.0, 0.0], "one positive sigma per size"),
    ([(1, 1), (4, 1)], [5.0, -1.0], "one positive sigma per size"),
    ([(1, 1), (4, 1)], [5.0, float("nan")], "one positive sigma per size"),
    ([(1, 1), (0, 1)], [5.0, 3.0], "positive"),
    ([(1, 1), (4, -1)], [5.0, 3.0], "positive"),
    ([(1, 1), (4, 1, 1)], [5.0, 3.0], "positive"),
    ([(1, 1), (True, 1)], [5.0, 3.0], "positive"),
])
def test_fit_refuses(sizes, sigmas, reason):
    with pytest.raises(ValueError, match=reason):
        mismatch.fit(sizes, sigmas)


# spread of the pairs

def test_spread_by_hand():
    # differences of -1, 1, -3 and 3 mV: sum of squares 20, over 3, is 6.667 mV^2
    vth = [[0.5, 0.501], [0.5, 0.499], [0.5, 0.503], [0.5, 0.497]]
    vgs = [[0.6, 0.602], [0.6, 0.598], [0.6, 0.606], [0.6, 0.594]]
    sigma_dvt, sigma_dvgs = mismatch.spread(vth, vgs)
    assert sigma_dvt == pytest.approx(math.sqrt(20 / 3), rel=1e-9)
    assert sigma_dvgs == pytest.approx(2 * math.sqrt(20 / 3), rel=1e-9)


def test_spread_needs_the_mismatch_drawn():
    vgs = [[0.6, 0.601]] * 4
    mismatch.spread([[0.5, 0.501], [0.5, 0.502], [0.5, 0.503], [0.5, 0.5]], vgs)
    with pytest.raises(ValueError, match="differs within only 2 of 4 pairs"):
        mismatch.spread([[0.5, 0.501], [0.5, 0.502], [0.5, 0.5], [0.5, 0.5]], vgs)


@pytest.mark.parametrize("vth, vgs, reason", [
    ([[0.5, 0.501]], [[0.6, 0.601]], "at least two pairs"),
    ([[0.5, 0.501], [0.5, 0.502]], [[0.6, 0.601]], "pairs x 2"),
    ([[0.5, 0.501, 0.5], [0.5, 0.502, 0.5]], [[0.6, 0.601, 0.6], [0.6, 0.602, 0.6]], "pairs x 2"),
    ([[0.5, 0.501], [0.5, float("nan")]], [[0.6, 0.601], [0.6, 0.602]], "non-finite"),
])
def test_spread_refuses(vth, vgs, reason):
    with pytest.raises(ValueError, match=reason):
        mismatch.spread(vth, vgs)


# files

def _rows(a, sizes=mismatch.SIZES):
    return [mismatch.Row(width, length, 200, a / math.sqrt(width * length), 0.98 * a / math.sqrt(width * length))
            for width, length in sizes]


@pytest.fixture
def written(tmp_path):
    mismatch.write(tmp_path, {"nfet": _rows(5.0), "pfet": _rows(8.0)}, 7)
    return tmp_path


def test_load_reads_what_write_wrote(written):
    # the table keeps four digits of each sigma, and the summary's fit is of those
    assert mismatch.load(written) == {"nfet": pytest.approx(5.0, rel=1e-3), "pfet": pytest.approx(8.0, rel=1e-3)}
    lines = (written / mismatch.TABLE).read_text().splitlines()
    assert lines[0].startswith("# ") and "written by vetstage gmid (generated file)" in lines[0]
    assert lines[1] == ",".join(mismatch.COLUMNS) and len(lines) == 2 + 2 * len(mismatch.SIZES)
    summary = json.loads((written / mismatch.SUMMARY).read_text())
    assert summary["pfet"] == {"a_vt_mv_um": pytest.approx(8.0, rel=1e-3), "largest_residual": pytest.approx(0, abs=1e-3), "seed": 7, "pairs": 200}
    rows = mismatch.read(written)
    assert [(row.w_um, row.l_um) for row in rows["nfet"]] == [(float(w), float(l)) for w, l in mismatch.SIZES]


def test_load_fails_on_a_missing_file(written):
    (written / mismatch.TABLE).unlink()
    with pytest.raises(ValueError, match="mismatch table not found"):
        mismatch.load(written)
    (written / mismatch.SUMMARY).unlink()
    with pytest.raises(ValueError, match="mismatch summary not found"):
        mismatch.load(written)


def test_load_fails_on_a_missing_device(tmp_path, written):
    mismatch.write(tmp_path / "nfet", {"nfet": _rows(5.0)}, 7)
    assert mismatch.load(tmp_path / "nfet", devices=("nfet",)) == {"nfet": pytest.approx(5.0, rel=1e-3)}
    with pytest.raises(ValueError, match="no A_VT for pfet"):
        mismatch.load(tmp_path / "nfet")

    table = written / mismatch.TABLE
    table.write_text("\n".join(line for line in table.read_text().splitlines() if not line.startswith("pfet")) + "\n")
    with pytest.raises(ValueError, match="no rows for pfet"):
        mismatch.load(written)


@pytest.mark.parametrize("old, new, reason", [
    ("nfet,1,0.5,200,", "nfet,1,0.5,two hundred,", "unreadable row"),
    ("nfet,1,0.5,200,", "nfet,1,0.5,", "unreadable row"),
    ("nfet,1,0.5,200,", "nfet,1,0.5,200,1,", "unreadable row"),
    ("nfet,1,0.5,200,", "nfet,1,0,200,", "unreadable row"),
    ("nfet,1,0.5,200,", "jfet,1,0.5,200,", "unreadable row"),
    ("nfet,1,0.5,200,", "nfet,1,0.5,1,", "unreadable row"),
    ("nfet,2,0.5,", "nfet,1,0.5,", "appears twice"),
    ("device,w_um", "device,width", "header"),
])
def test_load_fails_on_a_garbled_table(written, old, new, reason):
    table = written / mismatch.TABLE
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=reason):
        mismatch.load(written)


def test_load_fails_on_an_empty_table(written):
    table = written / mismatch.TABLE
    table.write_text("\n".join(table.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(ValueError, match="no rows"):
        mismatch.load(written)


@pytest.mark.parametrize("text, reason", [
    ('{"nfet": {"a_vt_mv_um": 5.0', "garbled"),
    ("[5.0, 8.0]", "garbled"),
    ("", "garbled"),
])
def test_load_fails_on_a_garbled_summary(written, text, reason):
    (written / mismatch.SUMMARY).write_text(text)
    with pytest.raises(ValueError, match=reason):
        mismatch.load(written)


@pytest.mark.parametrize("a", [0, -5.0, float("nan"), float("inf"), "5.0", True, None])
def test_load_fails_unless_a_is_positive(written, a):
    path = written / mismatch.SUMMARY
    summary = json.loads(path.read_text())
    summary["nfet"]["a_vt_mv_um"] = a
    path.write_text(json.dumps(summary))
    with pytest.raises(ValueError, match="A_VT of nfet is .*not a positive number"):
        mismatch.load(written)


@pytest.mark.parametrize("scale, agrees", [(1 + 0.5 * mismatch.AGREEMENT, True), (1 + 2 * mismatch.AGREEMENT, False),
                                           (1 - 2 * mismatch.AGREEMENT, False)])
def test_load_holds_the_summary_to_the_table(written, scale, agrees):
    path = written / mismatch.SUMMARY
    summary = json.loads(path.read_text())
    summary["nfet"]["a_vt_mv_um"] *= scale
    path.write_text(json.dumps(summary))
    if agrees:
        assert mismatch.load(written)["nfet"] == pytest.approx(5.0 * scale, rel=1e-6)
    else:
        with pytest.raises(ValueError, match="out of step"):
            mismatch.load(written)


# deck and output

def test_deck_by_hand():
    text = mismatch.deck("nfet", [(2, 0.5)], 3, 7, ".lib kit tt_mm")
    lines = text.splitlines()
    assert lines[:3] == ["* threshold mismatch of sky130_fd_pr__nfet_01v8, 3 pairs per size, seed 7", ".lib kit tt_mm",
                         ".option seed=7"]
    # 1 uA per square at W/L = 4
    assert "I1_2b 0 g1_2b 4e-06" in lines
    assert "X1_2b g1_2b g1_2b 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1" in lines
    assert sum(line.startswith("X") for line in lines) == 6
    assert "save all @m.x1_1a.msky130_fd_pr__nfet_01v8[vth]" in text

    pfet = mismatch.deck("pfet", [(1, 0.5)], 2, 7, ".lib kit tt_mm").splitlines()
    assert "Vsupply supply 0 1.8" in pfet and "I1_1a g1_1a 0 5e-07" in pfet
    assert "X1_1a g1_1a g1_1a supply supply sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1" in pfet


def test_read_raw(tmp_path):
    path = tmp_path / "out.raw"
    head = "Title: test\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
    names = "Variables:\n\t0\tv(g1_1a)\tvoltage\n\t1\tv(@m.x1_1a.mfet[vth])\tvoltage\n"
    path.write_text(head + names + "Values:\n 0\t7.5e-01\n\t6.25e-01\n")
    assert mismatch.read_raw(path, tmp_path) == {"v(g1_1a)": 0.75, "v(@m.x1_1a.mfet[vth])": 0.625}

    for text in [head + names + "Values:\n 0\t7.5e-01\n",
                 head + names + "Values:\n 0\t7.5e-01\n\tnan\n",
                 head + names + "Values:\n 0\t7.5e-01\n\t6.25e-01x\n",
                 head.replace("Points: 1", "Points: 2") + names + "Values:\n 0\t7.5e-01\n\t6.25e-01\n",
                 head + names]:
        path.write_text(text)
        with pytest.raises(SimulationError, match="garbled output"):
            mismatch.read_raw(path, tmp_path)
    with pytest.raises(SimulationError, match="output not written"):
        mismatch.read_raw(tmp_path / "none.raw", tmp_path)


@pytest.mark.parametrize("change, reason", [
    ({"kit": "nokit"}, "unknown process kit 'nokit'"),
    ({"devices": ("nfet", "jfet")}, "known"),
    ({"devices": ("nfet", "nfet")}, "distinct"),
    ({"devices": ()}, "distinct"),
    ({"sizes": ()}, "no sizes"),
    ({"sizes": ((1, 0.5), (1, 0.5))}, "repeated size"),
    ({"sizes": ((1, 0),)}, "positive"),
    ({"pairs": 1}, "pairs"),
    ({"pairs": 2.5}, "pairs"),
    ({"seed": 0}, "seed"),
    ({"seed": True}, "seed"),
])
def test_sweep_refuses_before_any_run(tmp_path, change, reason):
    with pytest.raises(ValueError, match=reason):
        mismatch.sweep(tmp_path / "out", **change)
    assert not (tmp_path / "out").exists()


def test_gmid_runs_the_mismatch_sweep(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(gmid, "sweep", lambda out, corners, **keywords: [Path(out) / f"nfet_{corner.name}.csv" for corner in corners])
    monkeypatch.setattr(switches, "sweep", lambda out, sizing, kit: (Path(out) / "switch.csv", 1.0))
    monkeypatch.setattr(mirror, "sweep", lambda out, corner, length, kit: (Path(out) / f"mirror_{corner.name}.csv", 1.0))
    monkeypatch.setattr(mismatch, "sweep", lambda out, devices, kit: calls.append((devices, kit)) or (Path(out) / "mismatch.csv", 1.0))
    paths = gmid.main(tmp_path, jobs=1, limits=ROOT / "signoff" / "stage.limits.toml", spec_path=ROOT / "spec" / "stage.toml")
    assert calls == [(("nfet", "pfet"), "sky130")]
    assert paths[-1] == tmp_path / "mismatch.csv"


# one small sweep against the kit

def _kit_parameter(name):
    """A number the kit sets in models_global.spice, found by name."""
    text = (ngspice.model_library().parent / "continuous" / "models_global.spice").read_text()
    found = re.findall(rf"^\+\s*{name}\s*=\s*({ngspice.NUMBER})\s*;", text, re.MULTILINE)
    assert len(found) == 1, name
    return float(found[0])


def _nfet_factor(width, length):
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("mismatch")
    path, _ = mismatch.sweep(out, devices=("nfet",), sizes=((1, 0.15), (4, 1)), pairs=200, seed=mismatch.SEED)
    return out, path


def test_small_sweep_against_the_kit(small):
    out, _ = small
    rows = mismatch.read(out)["nfet"]
    a = mismatch.load(out, devices=("nfet",))["nfet"]

    # The kit draws the nfet_01v8 threshold shift as
    #   delvto = swx_vth * (0.008*8/l+0.992) * (0.035*7/w+0.965) * (0.001*56/(w*l)+0.999)
    #   swx_vth = ... + sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(l*w*mult)
    # with w and l in um (the kit sets scale=1u), so for the difference of two devices
    #   sigma(dVT) = sqrt(2) * sw_mm_vth0 * factor / sqrt(W L)
    # With sw_mm_vth0 = 3.356 mV um this is 28.87 mV at 1 x 0.15 um (factor 2.356) and
    # 2.605 mV at 4 x 1 um (factor 1.098), and the fit of those two gives 10.96 mV um.
    models = (ngspice.model_library().parent / "continuous" / "models_fet.spice").read_text()
    nfet = models[models.index(".subckt  sky130_fd_pr__nfet_01v8 "):]
    nfet = nfet[:nfet.index(".ends")]
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in nfet
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in nfet
    coefficient = _kit_parameter("sw_mm_vth0_sky130_fd_pr__nfet_01v8") * 1e3
    assert coefficient == pytest.approx(3.356)

    hand = {(width, length): math.sqrt(2) * coefficient * _nfet_factor(width, length) / math.sqrt(width * length)
            for width, length in ((1, 0.15), (4, 1))}
    assert hand[1, 0.15] == pytest.approx(28.87, abs=0.01) and hand[4, 1] == pytest.approx(2.605, abs=0.001)
    for row in rows:
        assert row.pairs == 200
        assert row.sigma_dvt_mv == pytest.approx(hand[row.w_um, row.l_um], rel=0.2)
        # a pure threshold shift at a fixed current moves VGS by as much
        assert row.sigma_dvgs_mv == pytest.approx(row.sigma_dvt_mv, rel=0.2)
    hand_a, _ = mismatch.fit(list(hand), list(hand.values()))
    assert hand_a == pytest.approx(10.96, abs=0.01)
    assert a == pytest.approx(hand_a, rel=0.2)


def test_small_sweep_files(small):
    out, path = small
    assert path == out / mismatch.TABLE
    run = out / "runs" / "mismatch_nfet"
    assert "set num_threads=1" in (run / ".spiceinit").read_text()
    deck = (run / "deck.spice").read_text()
    assert "tt_mm" in deck.splitlines()[2] and f".option seed={mismatch.SEED}" in deck
    summary = json.loads((out / mismatch.SUMMARY).read_text())
    assert set(summary) == {"nfet"}
    assert (summary["nfet"]["seed"], summary["nfet"]["pairs"]) == (mismatch.SEED, 200)
    assert not list(out.glob("*.part"))
