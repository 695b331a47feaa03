"""gm/ID sweeps and lookups, on the committed cut-down nfet table and one fresh tt sweep."""

import csv
import json
import math
from dataclasses import astuple
from pathlib import Path

import numpy as np
import pytest

from vetstage import cli, ngspice
from vetstage.ngspice import SimulationError
from vetstage.sweeps import gmid

CASES = Path(__file__).parent / "cases" / "gmid"
TABLE = CASES / "nfet_tt.csv"
TT = gmid.Corner("tt", "tt", 1.8, 27)


@pytest.fixture(scope="module")
def table():
    return gmid.Table(TABLE)


def _row(l_um, vgs):
    with open(TABLE) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if float(row["l_um"]) == l_um and math.isclose(float(row["vgs"]), vgs):
            return {name: float(value) for name, value in row.items()}
    raise KeyError((l_um, vgs))


def _write_table(path, rows):
    path.write_text("\n".join(["# test table", ",".join(gmid.COLUMNS), *rows]) + "\n")
    return path


# lookup

def test_committed_table_says_where_it_came_from():
    about = json.loads(TABLE.with_suffix(".json").read_text())
    assert about["written_by"].startswith("vetstage gmid")
    assert about["cut_down"].startswith("awk ") and about["lengths_um"] == [0.5, 1.0, 2.0]
    assert (about["w_um"], about["vds_v"], about["process"], about["temp_c"]) == (10, 0.9, "tt", 27)


@pytest.mark.parametrize("l_um, vgs", [(1, 0.5), (0.5, 0.75), (2, 1.2)])
def test_lookup_at_a_row(table, l_um, vgs):
    row = _row(l_um, vgs)
    point = table.at(l_um, row["gm_id"])
    assert point.vgs == pytest.approx(vgs, rel=1e-9)
    assert point.id_per_um == pytest.approx(row["id_per_um"], rel=1e-9)
    assert point.gm_gds == pytest.approx(row["gm_gds"], rel=1e-9)
    assert point.ft_hz == pytest.approx(row["ft_hz"], rel=1e-9)
    assert point.cgd_per_um == pytest.approx(row["cgd_per_um"], rel=1e-9)


def test_lookup_between_lengths(table):
    short, long, middle = table.at(0.5, 15), table.at(1, 15), table.at(0.75, 15)
    for name in ("vgs", "id_per_um", "gm_gds", "ft_hz"):
        low, high = sorted((getattr(short, name), getattr(long, name)))
        assert low < getattr(middle, name) < high
        assert getattr(middle, name) == pytest.approx((low + high) / 2, rel=1e-12)


def test_lookup_outside_the_table_raises(table):
    low, high = table.gm_id_range(1)
    assert high == pytest.approx(_row(1, 0.2)["gm_id"])
    table.at(1, high)
    with pytest.raises(ValueError, match=r"gm/ID = .* outside .* at L = 1 um in nfet_tt.csv"):
        table.at(1, high * 1.001)
    with pytest.raises(ValueError, match="gm/ID"):
        table.at(1, low * 0.999)
    with pytest.raises(ValueError, match=r"L = 2.01 um is outside 0.5 to 2 um"):
        table.at(2.01, 15)
    with pytest.raises(ValueError, match=r"L = 0.49 um is outside"):
        table.at(0.49, 15)


def test_missing_or_garbled_table(tmp_path):
    with pytest.raises(FileNotFoundError, match="gm/ID table not found"):
        gmid.Table(tmp_path / "nfet_xx.csv")

    good = "1,0.5,1e-08,20,100,1e+07,2e-16"
    for rows, reason in [
        ([], "no rows"),
        (["1,0.5,1e-08,20,100,1e+07"], "unreadable row"),
        (["1,0.5,1e-08,twenty,100,1e+07,2e-16"], "unreadable row"),
        (["1,0.5,1e-08,nan,100,1e+07,2e-16"], "unreadable row"),
        ([good, good], "repeated VGS"),
    ]:
        with pytest.raises(ValueError, match=reason):
            gmid.Table(_write_table(tmp_path / "garbled.csv", rows))

    (tmp_path / "header.csv").write_text("l,vgs,id,gm_id,gm_gds,ft,cgd\n" + good + "\n")
    with pytest.raises(ValueError, match="header"):
        gmid.Table(tmp_path / "header.csv")


def test_branch_stops_at_a_hump(tmp_path):
    # gm/ID dips and rises again at lower VGS, as the kit's pfet does
    rows = [f"1,{vgs},{1e-6 * vgs},{gm_id},100,1e+08,2e-16"
            for vgs, gm_id in [(0.2, 14), (0.3, 13), (0.4, 15), (0.5, 12), (0.6, 8), (0.7, 5)]]
    table = gmid.Table(_write_table(tmp_path / "hump.csv", rows))
    assert table.gm_id_range(1) == (5, 15)
    assert table.at(1, 13.5).vgs == pytest.approx(0.45)
    with pytest.raises(ValueError, match="outside 5 to 15"):
        table.at(1, 15.5)


def test_size_against_hand_calculation(table):
    # L = 1 um, VGS = 0.5 V row: gm/ID 23.8401 /V, 3.912102e-08 A/um
    size = table.size(1e-6, 23.8401, 1)
    assert size.w_um == pytest.approx(1e-6 / 23.8401 / 3.912102e-08, rel=1e-6)
    assert size.w_um == pytest.approx(1.0722, abs=1e-4)
    assert size.id == pytest.approx(41.946e-9, rel=1e-4)
    assert (size.vgs, size.gm_gds) == (pytest.approx(0.5), pytest.approx(155.6073))


# sweep

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    lines = []
    paths = gmid.sweep(out, [TT], devices=("nfet",), lengths=(1,), jobs=1, report=lines.append)
    return out, paths, lines


def test_fresh_sweep_files(fresh):
    out, paths, lines = fresh
    assert paths == [out / "nfet_tt.csv"] and len(lines) == 1 and lines[0].startswith("nfet tt: 181 points")
    assert not list(out.glob("*.part"))
    assert "set num_threads=1" in (out / "runs" / "nfet_tt" / ".spiceinit").read_text()

    about = json.loads((out / "nfet_tt.json").read_text())
    assert about["models"] == str(ngspice.model_library())
    assert (about["w_um"], about["vds_v"], about["process"], about["temp_c"]) == (10, 0.9, "tt", 27)

    text = (out / "nfet_tt.csv").read_text().splitlines()
    assert text[0].startswith("#") and "vetstage gmid" in text[0]
    assert text[1] == ",".join(gmid.COLUMNS) and len(text) == 2 + 181


def test_fresh_sweep_matches_committed_table(fresh, table):
    swept = gmid.Table(fresh[1][0])
    for gm_id in (5, 10, 15, 20, 25):
        assert astuple(swept.at(1, gm_id)) == pytest.approx(astuple(table.at(1, gm_id)), rel=1e-5)


def test_size_against_ngspice(tmp_path, table):
    # The table is swept at W = 10 um in 2.5 um fingers, so the check device is
    # that device scaled by m. One finger of the sized width carries more current
    # per um than the table's fingers, so it only gets a loose check.
    size = table.size(100e-6, 15, 1)
    device = "m.xm{}.msky130_fd_pr__nfet_01v8"
    deck = "\n".join([
        "* sized nfet at its looked-up bias",
        ".temp 27",
        f"Vgs g 0 {size.vgs!r}",
        "Vds d 0 0.9",
        f"XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf={gmid.FINGERS} m={size.w_um / 10!r}",
        f"XM2 d g 0 0 sky130_fd_pr__nfet_01v8 W={size.w_um!r} L=1 nf=1",
        ".control",
        "op",
        *(f"let {name}{index} = @{device.format(index)}[{name}]" for index in (1, 2) for name in ("id", "gm")),
        "print id1 gm1 id2 gm2",
        ".endc",
        ".end",
    ])
    figures = ngspice.run(deck + "\n", tmp_path / "run", figures=("id1", "gm1", "id2", "gm2"), models="tt")

    assert figures["id1"] == pytest.approx(100e-6 / 15, rel=0.05)
    assert figures["gm1"] == pytest.approx(100e-6, rel=0.05)
    assert figures["id2"] == pytest.approx(100e-6 / 15, rel=0.10)
    assert figures["gm2"] == pytest.approx(100e-6, rel=0.10)


# refusals

@pytest.mark.parametrize("change, reason", [
    ({"kit": "nokit"}, "unknown process kit 'nokit'"),
    ({"corners": [gmid.Corner("xx", "xx", 1.8, 27)]}, "unknown sky130 corner 'xx'"),
    ({"corners": []}, "no corners"),
    ({"devices": ("nfet", "jfet")}, "unknown devices"),
    ({"lengths": (1, 0.5)}, "ascending"),
])
def test_sweep_refuses_before_any_run(tmp_path, change, reason):
    arguments = {"corners": [TT], **change}
    with pytest.raises(ValueError, match=reason):
        gmid.sweep(tmp_path / "out", **arguments)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("variable, value, reason", [
    ("PDK_ROOT", None, "PDK_ROOT is not set"),
    ("PDK_ROOT", "nowhere", "model library not found"),
    ("PATH", "empty", "ngspice not found"),
])
def test_sweep_refuses_without_tools(tmp_path, monkeypatch, variable, value, reason):
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, str(tmp_path / value))
    with pytest.raises((ValueError, SimulationError), match=reason):
        gmid.sweep(tmp_path / "out", [TT])
    assert not (tmp_path / "out").exists()


def test_limits_without_corners(tmp_path, capsys):
    limits = tmp_path / "stage.limits.toml"
    limits.write_text('kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(ValueError, match=r"no \[\[corner\]\] entries"):
        gmid.load_corners(limits)

    assert cli.main(["gmid", "--out", str(tmp_path / "out"), "--limits", str(limits)]) == 1
    assert "no [[corner]] entries" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_stage_limits_corners():
    kit, corners = gmid.load_corners(Path(__file__).parent.parent / "signoff" / "stage.limits.toml")
    assert kit == "sky130"
    assert [(corner.name, corner.process, corner.temp) for corner in corners] == [
        ("tt", "tt", 27), ("ss", "ss", 85), ("ff", "ff", -40)]


# sweep output

def test_read_wrdata(tmp_path):
    names = ["@m.xm1.msky130_fd_pr__nfet_01v8[id]", "@m.xm1.msky130_fd_pr__nfet_01v8[gm]"]
    vgs = np.array([0.0, 0.01, 0.02])
    path = tmp_path / "sweep.dat"
    header = " v-sweep " + " ".join(names)

    path.write_text(header + "\n 0 1e-9 2e-8\n 0.01 2e-9 4e-8\n 0.02 4e-9 8e-8\n")
    _, values = gmid.read_wrdata(path, names, vgs, tmp_path)
    assert values[:, 1] == pytest.approx([2e-8, 4e-8, 8e-8])

    for text, reason in [
        (header + "\n 0 1e-9 2e-8\n 0.01 2e-9 4e-8\n", "2 rows, expected 3"),
        (header + "\n 0 1e-9 2e-8\n 0.01 2e-9 4e-8\n 0.02 4e-9 8e-8x\n", "garbled"),
        (header + "\n 0 1e-9 2e-8\n 0.01 2e-9 nan\n 0.02 4e-9 8e-8\n", "non-finite"),
        (header + "\n 0 1e-9 2e-8\n 0.01 2e-9\n 0.02 4e-9 8e-8\n", "ragged"),
        (" v-sweep " + names[0] + "\n 0 1e-9\n 0.01 2e-9\n 0.02 4e-9\n", "header"),
        (header + "\n 0 1e-9 2e-8\n 0.01 2e-9 4e-8\n 0.03 4e-9 8e-8\n", "VGS grid"),
    ]:
        path.write_text(text)
        with pytest.raises(SimulationError, match=reason) as caught:
            gmid.read_wrdata(path, names, vgs, tmp_path)
        assert caught.value.run_dir == tmp_path

    with pytest.raises(SimulationError, match="sweep output not written"):
        gmid.read_wrdata(tmp_path / "none.dat", names, vgs, tmp_path)
