"""Symbols, schematics and testbenches of vetstage emit, netlisted by xschem on a made-up cell registry."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vetstage import emit, netlists, spec

ROOT = Path(__file__).parent.parent
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
RESULT = {"resamp": {}, "capacitors": {"feedback_f": 180e-15, "ceq_f": 720e-15, "parasitic_f": 140e-15},
          "levels": {"amplifier_common_mode_v": 0.75}}
CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}]
ARCH = spec.Spec({"stage": {"load_f": 0.25e-12}, "timing": {"track_ns": 260}}, {}, CORNERS)
AMP_AC_DUT = "Xdut INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS resamp"

PROBE = """* probe: a made-up bench with "quotes", {braces} and a back\\slash
.param load={{ "%.3g" % (result.capacitors.feedback_f * 1e12) }}p
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin IN 0 0.5
Cout OUT 0 {load}
Einv inverse 0 vol='{vdd} - v(IN)'
Xdut IN OUT
+ VDD VSS top
.control
op
let out = v(OUT)
echo "out_v = $&out"
.endc
.end
"""


def _resistor(name, a, b):
    return netlists.Device(name, "res", {"P": a, "M": b, "B": "VSS"}, 0.35, 2.0)


def _inverter(result):
    return [
        netlists.Device("MN", "nfet", {"D": "Y", "G": "A", "S": "VSS", "B": "VSS"}, 1.0, 0.15),
        netlists.Device("MP", "pfet", {"D": "Y", "G": "A", "S": "VDD", "B": "VDD"}, 2.0, 0.15),
    ]


def _top(result):
    return [
        netlists.cell("leaf", "first", {"A": "IN", "Y": "mid", "VDD": "VDD", "VSS": "VSS"}),
        netlists.cell("leaf", "second", {"A": "mid", "Y": "OUT", "VDD": "VDD", "VSS": "VSS"}),
        _resistor("RL", "OUT", "VSS"),
    ]


# a stand-in resamp of one resistor, an inverter, and a cell of two of them
CELLS = {
    "resamp": {"ports": netlists.RESAMP_PORTS, "devices": lambda result: [_resistor("R1", "OUTP", "OUTN")]},
    "leaf": {"ports": [("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")], "devices": _inverter},
    "top": {"ports": [("IN", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")], "devices": _top},
}


@pytest.fixture
def cells(monkeypatch):
    monkeypatch.setattr(netlists, "CELLS", CELLS)
    return CELLS


@pytest.fixture
def sizes(tmp_path):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(RESULT))
    return path


@pytest.fixture
def benches(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    shutil.copy(emit.BENCHES / "amp_ac.sp.j2", folder)
    (folder / "probe.sp.j2").write_text(PROBE)
    return folder


def _bench(tmp_path, text, name="made_up"):
    folder = tmp_path / "one"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.sp.j2").write_text(text)
    return folder


def _xschem(schematic, out_dir, library, lvs=False):
    """xschem's netlist of `schematic` and its exit status."""
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    commands = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{library}" + ("; set lvs_netlist 1" if lvs else "")
    name = f"{schematic.stem}.spice"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", commands,
                             "-o", str(out_dir), "-N", name, str(schematic)],
                            env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=120)
    return result.returncode, (out_dir / name).read_text()


def _logical_lines(netlist):
    return netlist.replace("\n+", "").splitlines()


# symbols

def _symbol_pins(text):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\w+)\}", text, re.MULTILINE)


@pytest.mark.parametrize("cell", list(netlists.CELLS))
def test_symbol_pin_order_is_the_port_order(cell):
    ports = netlists.CELLS[cell]["ports"]
    assert _symbol_pins(emit.symbol_text(cell, ports)) == [tuple(port) for port in ports]


def test_symbol_sides():
    ports = [("VDD", "inout"), ("B", "out"), ("A", "in"), ("VSS", "inout"), ("C", "in")]
    width, height, pins = emit.symbol_pins("made", ports)
    assert [pin["name"] for pin in pins] == ["VDD", "B", "A", "VSS", "C"]
    sides = {pin["name"]: pin["side"] for pin in pins}
    assert sides == {"A": "left", "C": "left", "B": "right", "VDD": "top", "VSS": "bottom"}
    places = {pin["name"]: (pin["x"], pin["y"]) for pin in pins}
    assert places["A"][0] < 0 < width < places["B"][0]
    assert places["VDD"][1] < 0 < height < places["VSS"][1]
    assert len(set(places.values())) == len(places)


def test_symbol_refuses_an_unknown_direction():
    with pytest.raises(emit.BenchError, match="sideways"):
        emit.symbol_pins("made", [("A", "in"), ("B", "sideways")])


def test_cell_instance_netlists_in_port_order(cells, sizes, benches, tmp_path):
    out = tmp_path / "xschem"
    emit.emit(out, sizes, ARCH, benches)
    status, netlist = _xschem(out / "top.sch", tmp_path, out, lvs=True)
    lines = _logical_lines(netlist)
    assert status == 0
    assert ".subckt top IN OUT VDD VSS" in lines
    assert "Xfirst IN mid VDD VSS leaf" in lines and "Xsecond mid OUT VDD VSS leaf" in lines
    assert ".subckt leaf A Y VDD VSS" in lines


# testbenches

def test_emit_writes_every_cell_and_testbench(cells, sizes, benches, tmp_path):
    paths = emit.emit(tmp_path / "xschem", sizes, ARCH, benches)
    assert sorted(path.name for path in paths) == sorted([
        "resamp.sym", "resamp.sch", "leaf.sym", "leaf.sch", "top.sym", "top.sch", emit.MARKER,
        "tb_resamp_amp_ac.sch", "tb_top_probe.sch"])


def test_testbench_netlists_with_its_dut(cells, sizes, benches, tmp_path):
    out = tmp_path / "xschem"
    emit.emit(out, sizes, ARCH, benches)
    status, netlist = _xschem(out / "tb_resamp_amp_ac.sch", tmp_path, out)
    lines = _logical_lines(netlist)
    assert status == 0
    assert [line for line in lines if line.lower().startswith("xdut")] == [AMP_AC_DUT]

    # every other line of the deck, in order, then xschem's own .end after the cells
    _, _, _, rest = emit.split_deck("amp_ac", emit.render_bench("amp_ac", RESULT, ARCH))
    code = [line for line in rest if line.strip()]
    kept = [line for line in lines if line in code]
    assert kept == code
    assert "cload=0.25p cfb=0.18p" in netlist
    assert lines[-1] == ".end" and ".subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS" in lines
    assert ".param vdd=1.8" in lines
    assert any(re.fullmatch(r"\.lib \S+/sky130\.lib\.spice tt", line) for line in lines)


def test_testbench_keeps_quotes_braces_and_backslashes(cells, sizes, benches, tmp_path):
    out = tmp_path / "xschem"
    emit.emit(out, sizes, ARCH, benches)
    status, netlist = _xschem(out / "tb_top_probe.sch", tmp_path, out)
    lines = _logical_lines(netlist)
    assert status == 0
    assert [line for line in lines if line.startswith("Xdut")] == ["Xdut IN OUT VDD VSS top"]
    for line in ['* probe: a made-up bench with "quotes", {braces} and a back\\slash', ".param load=0.18p",
                 "Einv inverse 0 vol='{vdd} - v(IN)'", 'echo "out_v = $&out"']:
        assert line in lines


def test_split_deck_joins_a_continued_dut_line(cells, tmp_path):
    deck = emit.render_bench("probe", RESULT, ARCH, _bench(tmp_path, PROBE, "probe"))
    title, cell, nets, rest = emit.split_deck("probe", deck)
    assert cell == "top" and nets == {"IN": "IN", "OUT": "OUT", "VDD": "VDD", "VSS": "VSS"}
    assert title.startswith("* probe") and not any(line.startswith("+") for line in rest)
    assert rest[-1] == ".endc"


@pytest.mark.parametrize("lines, message", [
    (["Vin IN 0 1"], "0 lines start with Xdut"),
    (["Xdut IN OUT VDD VSS top", "Xdut IN OUT VDD VSS top"], "2 lines start with Xdut"),
    (["xdut IN OUT VDD VSS top", "XDUT IN OUT VDD VSS top"], "2 lines start with Xdut"),
    (["Xdut IN OUT VDD VSS nocell"], "no cell named nocell"),
    (["Xdut IN OUT VDD top"], "3 nets, but top has 4 ports"),
    (["Xdut IN OUT VDD VSS VSS top"], "5 nets, but top has 4 ports"),
    (["Xdut IN OUT VDD VSS top w=2"], "takes no parameters"),
    (["Xdut IN OUT VDD VSS top", ".end", "Vin IN 0 1"], ".end before the last line"),
])
def test_bad_dut_lines_fail(cells, lines, message):
    deck = "\n".join(["* made up", *lines, ".end"]) + "\n"
    with pytest.raises(emit.BenchError, match=message):
        emit.split_deck("made_up", deck)


def test_template_with_two_duts_fails_to_emit(cells, sizes, tmp_path):
    folder = _bench(tmp_path, "* made up\nXdut IN OUT VDD VSS top\nXdut A B VDD VSS top\n.end\n")
    with pytest.raises(emit.BenchError, match="bench made_up: 2 lines start with Xdut"):
        emit.emit(tmp_path / "xschem", sizes, ARCH, folder)
    assert not (tmp_path / "xschem" / "top.sym").exists()


def test_template_without_a_dut_fails_to_emit(cells, sizes, tmp_path):
    folder = _bench(tmp_path, "* made up\nVin IN 0 1\n.end\n")
    with pytest.raises(emit.BenchError, match="bench made_up: 0 lines start with Xdut"):
        emit.emit(tmp_path / "xschem", sizes, ARCH, folder)


def test_unknown_cell_fails_to_emit(cells, sizes, tmp_path):
    folder = _bench(tmp_path, "* made up\nXdut IN OUT VDD VSS nocell\n.end\n")
    with pytest.raises(emit.BenchError, match="no cell named nocell"):
        emit.emit(tmp_path / "xschem", sizes, ARCH, folder)


def test_cell_name_with_underscore_fails_for_a_testbench(monkeypatch, sizes, tmp_path):
    monkeypatch.setattr(netlists, "CELLS", CELLS | {"two_words": CELLS["top"]})
    folder = _bench(tmp_path, "* made up\nXdut IN OUT VDD VSS two_words\n.end\n")
    with pytest.raises(emit.BenchError, match="without _"):
        emit.emit(tmp_path / "xschem", sizes, ARCH, folder)


def test_template_needing_what_the_sizing_lacks_fails(cells, sizes, tmp_path):
    folder = _bench(tmp_path, "* made up\n.param c={{ result.capacitors.unit_f }}\nXdut IN OUT VDD VSS top\n.end\n")
    with pytest.raises(emit.BenchError, match="bench made_up: .*unit_f"):
        emit.emit(tmp_path / "xschem", sizes, ARCH, folder)


def test_missing_sizing_result_fails(cells, benches, tmp_path):
    with pytest.raises(netlists.SizesError, match="not found"):
        emit.emit(tmp_path / "xschem", tmp_path / "absent.json", ARCH, benches)


def test_garbled_sizing_result_fails(cells, benches, tmp_path):
    path = tmp_path / "stage.json"
    path.write_text('{"resamp": {}, "capacitors": ')
    with pytest.raises(netlists.SizesError, match="not a readable sizing result"):
        emit.emit(tmp_path / "xschem", path, ARCH, benches)


def test_unknown_template_fails(cells):
    with pytest.raises(emit.BenchError, match="no bench template nobench"):
        emit.render_bench("nobench", RESULT, ARCH)


def test_cell_instance_with_other_ports_fails(cells):
    device = netlists.Device("odd", "cell", {"Y": "a", "A": "b", "VDD": "VDD", "VSS": "VSS"}, extra={"cell": "leaf"})
    with pytest.raises(emit.BenchError, match="does not match the ports of leaf"):
        emit.schematic_text([device], CELLS["top"]["ports"], "stage.json")


def test_committed_templates_each_place_one_dut():
    names = emit.bench_names()
    assert {"amp_ac", "amp_noise", "reset"} <= set(names)
    for name in ("amp_ac", "amp_noise", "reset"):
        _, cell, nets, _ = emit.split_deck(name, emit.render_bench(name, RESULT, ARCH))
        assert cell == "resamp" and list(nets.values()) == [port for port, _ in netlists.RESAMP_PORTS]


# benches for two cells

TWO_CELLS = """* made up for {{ cell | default("leaf") }}
Vdd VDD 0 {vdd}
Xdut IN OUT VDD VSS {{ cell | default("leaf") }}
.end
"""


def test_bench_for_two_cells_writes_a_testbench_each(monkeypatch, cells, sizes, tmp_path):
    monkeypatch.setitem(emit.BENCH_CELLS, "made_up", ("top", "other"))
    monkeypatch.setitem(netlists.CELLS, "other", {"ports": CELLS["top"]["ports"], "devices": _top})
    folder = _bench(tmp_path, TWO_CELLS)
    written = {path.name for path in emit.emit(tmp_path / "xschem", sizes, ARCH, folder)}
    assert {"tb_top_made_up.sch", "tb_other_made_up_other.sch"} <= written


def test_bench_variants_name_the_later_cells():
    assert emit.bench_variants("settle") == [("settle", "stage"), ("settle_mdac", "mdac")]
    assert emit.bench_variants("offset") == [("offset", None)]


def test_bench_rendered_for_a_cell_it_does_not_place_fails(monkeypatch, cells, sizes, tmp_path):
    monkeypatch.setitem(emit.BENCH_CELLS, "made_up", ("top",))
    folder = _bench(tmp_path, "* made up\nXdut A Y VDD VSS leaf\n.end\n")
    with pytest.raises(emit.BenchError, match="bench made_up: rendered for top, but its Xdut is a leaf"):
        emit.emit(tmp_path / "xschem", sizes, ARCH, folder)
    assert not (tmp_path / "xschem").exists()
