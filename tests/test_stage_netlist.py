"""capdac, mdac, subadc and stage device lists, their SPICE text, and the select logic worked at the switch level."""

import copy
import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from vetstage import netlists

SPEC = Path(__file__).parent.parent / "spec" / "stage.toml"
RESULT = {
    "capacitors": {"unit_side_um": 4.6},
    "switches": {
        "input": {"nfet_width_um": 104.75, "pfet_width_um": 209.5},
        "summing node to VCMI": {"width_um": 2.75, "pfet_width_um": 5.5},
        "bottom plate to VREFP": {"width_um": 0.42},
        "bottom plate to VREFN": {"width_um": 0.42},
    },
    "resamp": {
        "bias": {"unit_width": 3.85, "unit_fingers": 3, "length": 1.0, "tail_units": 4},
        "input_pair": {"width": 2.9, "fingers": 8, "length": 1.0},
        "first_load": {"width": 2.55, "fingers": 4, "unit_fingers": 2, "length": 2.0},
        "first_cmfb": {"width": 3.75, "fingers": 4, "length": 1.0},
        "second_stage": {"width": 2.55, "fingers": 4, "unit_fingers": 1, "length": 0.5},
        "second_load": {"width": 2.55, "fingers": 4, "unit_fingers": 1, "length": 1.0},
        "compensation": {"capacitor_side": 19.5, "resistor_length": 3.45},
        "output_cmfb": {"hold_side": 6.0, "sample_side": 4.0, "switch_width": 0.5},
        "reset": {"output_short_width": 3.0, "output_short_fingers": 3, "first_short_width": 2.0,
                  "first_short_fingers": 4},
        "clock": {"width": 1.0},
    },
    "comparator": {"threshold_side_um": 2.5, "tap_switch_um": 1.0, "input_gate": {"nfet_width_um": 4.3, "pfet_model": "pfet_01v8_lvt", "pfet_length_um": 0.35}, "reset_switch_um": 0.5, "threshold_units": 2,
                   "pair": [10.0, 0.5], "pair_fingers": 4, "latch_nfet": [2.0, 0.5], "latch_pfet": [4.0, 0.5],
                   "tail": [1.5, 1.0], "reset_pfet": [1.0, 0.15]},
    "ladder": {"segments": 32, "segment_length_um": 3.6,
               "taps": [[k, 16 + 2 * (k - 8), 16 - 2 * (k - 8)] for k in range(1, 16)]},
}


@pytest.fixture(scope="module")
def cells():
    with open(SPEC, "rb") as handle:
        return netlists.stage_cells(tomllib.load(handle)["cells"])


@pytest.fixture(scope="module")
def devices(cells):
    return netlists.mdac(RESULT, cells)


def _names(ports):
    return [name for name, _ in ports]


@pytest.fixture()
def registered(monkeypatch, cells):
    monkeypatch.setitem(netlists.CELLS, "mdac", {"ports": netlists.MDAC_PORTS,
                                                 "devices": lambda result: netlists.mdac(result, cells)})


@pytest.fixture()
def whole(registered, cells):
    return RESULT | {"stage": {"logic": cells["logic"], "clock_buffer": cells["clock_buffer"]}}


# ports

def test_capdac_ports():
    expected = ["SUMP", "SUMN", *[f"BP{i}" for i in range(16)], *[f"BN{i}" for i in range(16)], "FP", "FN", "VSS"]
    assert _names(netlists.CAPDAC_PORTS) == expected


def test_mdac_ports():
    expected = ("VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 "
                + " ".join(f"X{i}" for i in range(16)) + " PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS").split()
    assert _names(netlists.MDAC_PORTS) == expected
    directions = dict(netlists.MDAC_PORTS)
    assert directions["VOUTP"] == "out" and directions["PHI1ED"] == "out"


def test_subadc_ports():
    expected = ("VINP VINN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B "
                + " ".join(f"D{k}" for k in range(15)) + " VDD VSS").split()
    assert _names(netlists.SUBADC_PORTS) == expected
    assert dict(netlists.SUBADC_PORTS)["D14"] == "out"


def test_stage_ports():
    expected = ("VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 "
                + " ".join(f"X{i}" for i in range(16)) + " " + " ".join(f"D{k}" for k in range(15)) + " VDD VSS").split()
    assert _names(netlists.STAGE_PORTS) == expected
    assert dict(netlists.STAGE_PORTS)["VOUTP"] == "out" and dict(netlists.STAGE_PORTS)["D0"] == "out"


def test_cells_registered_in_netlist_order():
    assert list(netlists.CELLS) == ["resamp", "capdac", "comparator", "mdac", "subadc", "stage"]
    assert netlists.CELLS["comparator"]["ports"] is netlists.COMPARATOR_PORTS
    assert netlists.CELLS["capdac"]["ports"] is netlists.CAPDAC_PORTS
    assert netlists.CELLS["mdac"]["ports"] is netlists.MDAC_PORTS
    assert netlists.CELLS["subadc"]["ports"] is netlists.SUBADC_PORTS
    assert netlists.CELLS["stage"]["ports"] is netlists.STAGE_PORTS


# device counts

def test_capdac_units():
    devices = netlists.capdac(RESULT)
    assert len(devices) == 40 and {device.kind for device in devices} == {"mim"}
    assert {(device.width, device.length) for device in devices} == {(4.6, 4.6)}
    for side in "PN":
        tops = [device for device in devices if device.pins["c0"] == f"SUM{side}"]
        bottoms = Counter(device.pins["c1"] for device in tops)
        assert len(tops) == 20
        assert bottoms[f"F{side}"] == 4
        assert all(bottoms[f"B{side}{i}"] == 1 for i in range(16))


def test_mdac_counts(devices):
    kinds = Counter(device.kind for device in devices)
    assert kinds["mim"] == 0 and kinds["res"] == 0
    assert sorted(device.extra["cell"] for device in devices if device.kind == "cell") == ["capdac", "resamp"]
    switches = [device for device in devices if device.role == "switch"]
    assert len(switches) == 4 + 32 * 4
    assert sum(device.pins["S"] == "VREFP" and device.kind == "pfet" for device in switches) == 32
    assert sum(device.pins["S"] == "VREFN" and device.kind == "nfet" for device in switches) == 32

    # the summing-node transmission gates, the pfet on phi1eb and twice as wide
    summing = [device for device in switches if device.pins["S"] == "VCMI"]
    assert sorted((device.kind, device.pins["G"]) for device in summing) == [("nfet", "PHI1ED")] * 2 + [("pfet", "phi1eb")] * 2
    nfet = sum(device.total_width for device in summing if device.kind == "nfet")
    assert sum(device.total_width for device in summing if device.kind == "pfet") == pytest.approx(2 * nfet, rel=0.01)

    # 32 NAND2 and 32 NOR2 of four devices, 16 select inverters and the clock chains
    with open(SPEC, "rb") as handle:
        buffers = netlists.stage_cells(tomllib.load(handle)["cells"])["clock_buffer"]
    stages = sum(len(buffers[name]) for name, _, _ in netlists.CLOCK_CHAINS)
    assert sum(device.role == "logic" for device in devices) == 32 * 8 + 16 * 2 + 2 * stages


def test_input_gate_shared_over_units(devices):
    gates = [device for device in devices if device.name.startswith("SI")]
    nfet = sum(device.total_width for device in gates if device.kind == "nfet" and device.pins["D"] == "VINP")
    pfet = sum(device.total_width for device in gates if device.kind == "pfet" and device.pins["D"] == "VINP")
    assert 104.75 <= nfet < 104.75 + 16 * 0.01
    assert 209.5 <= pfet < 209.5 + 16 * 0.015
    assert all(device.width <= netlists.FINGER_UM for device in devices if device.kind in ("nfet", "pfet"))


def test_no_ideal_elements(registered):
    text = netlists.subcircuits("mdac", RESULT)
    for line in text.splitlines():
        assert line.startswith((".subckt", ".ends", "X")), line
        assert re.search(r" sky130_fd_pr__\w+ | (capdac|resamp)$", line) or line.startswith("."), line


def test_no_ideal_elements_in_the_whole_stage(whole):
    text = netlists.subcircuits("stage", whole)
    for line in text.splitlines():
        assert line.startswith((".subckt", ".ends", "X")), line
        assert re.search(r" sky130_fd_pr__\w+ | (capdac|resamp|comparator|mdac|subadc)$", line) or line.startswith("."), line


# feedback sign

def test_feedback_closes_from_the_opposite_output(devices):
    amplifier = next(device for device in devices if device.extra.get("cell") == "resamp")
    array = next(device for device in devices if device.extra.get("cell") == "capdac")

    # OUTP of resamp follows INP, so the P summing node's CF must return from OUTN
    assert amplifier.pins["INP"] == array.pins["SUMP"]
    assert array.pins["FP"] == amplifier.pins["OUTN"] == "VOUTP"
    assert array.pins["FN"] == amplifier.pins["OUTP"] == "VOUTN"


# gates

def test_no_floating_gate(devices):
    inputs = {name for name, direction in netlists.MDAC_PORTS if direction == "in"}
    driven = {device.pins["D"] for device in devices if device.role == "logic"}
    gates = {device.pins["G"] for device in devices if device.kind in ("nfet", "pfet")}
    assert gates - inputs - driven == set()
    instance_inputs = {device.pins[port] for device in devices if device.kind == "cell"
                       for port, direction in netlists.CELLS[device.extra["cell"]]["ports"] if direction == "in"}
    assert instance_inputs - inputs - driven - {"sump", "sumn"} == set()


@pytest.mark.parametrize("name", ["capdac", "mdac", "subadc", "stage"])
def test_nets_differ_by_more_than_case(whole, name):
    # SPICE folds case, so PHI1 and phi1 would be one net
    nets = {port for port, _ in netlists.CELLS[name]["ports"]}
    nets |= {net for device in netlists.CELLS[name]["devices"](whole) for net in device.pins.values()}
    folded = Counter(net.lower() for net in nets)
    assert [net for net in nets if folded[net.lower()] > 1] == []


def _evaluate(devices, inputs):
    """Logic value of every net that the logic devices drive, from the given input levels."""
    values = {"VDD": 1, "VSS": 0, **inputs}
    logic = [device for device in devices if device.role == "logic"]
    for _ in range(len(logic)):
        changed = False
        for net in {device.pins["D"] for device in logic} | {device.pins["S"] for device in logic}:
            if net in ("VDD", "VSS"):
                continue
            up = _reaches(logic, values, net, "VDD", "pfet", 0)
            down = _reaches(logic, values, net, "VSS", "nfet", 1)
            assert not (up and down), f"{net} fights"
            value = 1 if up else 0 if down else None
            if value is not None and values.get(net) != value:
                values[net], changed = value, True
        if not changed:
            return values
    raise AssertionError("the logic did not settle")


def _reaches(logic, values, start, rail, kind, on):
    seen, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        if net == rail:
            return True
        for device in logic:
            if device.kind != kind or values.get(device.pins["G"]) != on:
                continue
            ends = device.pins["D"], device.pins["S"]
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in seen:
                    seen.add(other)
                    frontier.append(other)
    return False


def _references(devices, values, side, unit):
    """The references that bottom plate `unit` of `side` connects to."""
    up = next(device for device in devices if device.name == f"SH{side}{unit}")
    down = next(device for device in devices if device.name == f"SL{side}{unit}")
    references = set()
    if values[up.pins["G"]] == 0:
        references.add("VREFP")
    if values[down.pins["G"]] == 1:
        references.add("VREFN")
    return references


@pytest.mark.parametrize("select", [0, 1])
def test_sides_take_opposite_references(devices, select):
    selects = {f"X{i}": (select if i % 2 == 0 else 1 - select) for i in range(16)}
    values = _evaluate(devices, {"PHI1": 0, "PHI1E": 0, "PHI2": 1, **selects})
    for unit in range(16):
        high = selects[f"X{unit}"] == 1
        assert _references(devices, values, "P", unit) == ({"VREFP"} if high else {"VREFN"})
        assert _references(devices, values, "N", unit) == ({"VREFN"} if high else {"VREFP"})


@pytest.mark.parametrize("phi1", [0, 1])
@pytest.mark.parametrize("select", [0, 1])
def test_no_reference_outside_phase_2(devices, phi1, select):
    values = _evaluate(devices, {"PHI1": phi1, "PHI1E": phi1, "PHI2": 0, **{f"X{i}": select for i in range(16)}})
    assert all(_references(devices, values, side, unit) == set() for side in "PN" for unit in range(16))


@pytest.mark.parametrize("phi1", [0, 1])
def test_clock_buffer_polarity(devices, phi1):
    values = _evaluate(devices, {"PHI1": phi1, "PHI1E": phi1, "PHI2": 1 - phi1, **{f"X{i}": 0 for i in range(16)}})
    assert (values["PHI1D"], values["PHI1B"], values["PHI1ED"], values["phi1eb"]) == (phi1, 1 - phi1, phi1, 1 - phi1)
    assert (values["PHI2D"], values["PHI2B"]) == (1 - phi1, phi1)


def test_wrong_buffer_polarity_fails(cells):
    broken = copy.deepcopy(cells)
    broken["clock_buffer"]["phi1b"] = [1.0, 4.0]
    with pytest.raises(netlists.SizesError, match="phi1b"):
        netlists.mdac(RESULT, broken)


def test_missing_buffer_fails(cells):
    broken = copy.deepcopy(cells)
    del broken["clock_buffer"]["phi2b"]
    with pytest.raises(netlists.SizesError, match="phi2b"):
        netlists.mdac(RESULT, broken)


@pytest.mark.parametrize("cells", [{"logic": {"nfet_width_um": 0.42}}, {"clock_buffer": {}}, None, {"logic": 1, "clock_buffer": {}}])
def test_missing_cells_table_fails(cells):
    with pytest.raises(netlists.SizesError, match="clock_buffer"):
        netlists.stage_cells(cells)


def test_mdac_takes_its_cells_from_the_sizing_result(cells):
    assert netlists.mdac(RESULT | {"stage": cells}) == netlists.mdac(RESULT, cells)
    with pytest.raises(netlists.SizesError, match="cells.logic"):
        netlists.mdac(RESULT)


def test_missing_switch_size_fails(cells):
    result = copy.deepcopy(RESULT)
    del result["switches"]["bottom plate to VREFN"]
    with pytest.raises(KeyError):
        netlists.mdac(result, cells)


# sub-ADC

def test_subadc_ladder_runs_from_vrefn_to_vrefp():
    resistors = [device for device in netlists.subadc(RESULT) if device.kind == "res"]
    assert len(resistors) == 32 and {device.length for device in resistors} == {3.6}
    chain = [(device.pins["P"], device.pins["M"]) for device in resistors]
    assert chain[0][0] == "VREFN" and chain[-1][1] == "VREFP"
    assert all(upper == lower for (_, upper), (lower, _) in zip(chain, chain[1:]))


@pytest.mark.parametrize("k, p_tap, n_tap", [(1, "tap2", "tap30"), (8, "tap16", "tap16"), (15, "tap30", "tap2")])
def test_subadc_comparator_taps(k, p_tap, n_tap):
    comparator = next(device for device in netlists.subadc(RESULT) if device.name == f"c{k}")
    assert comparator.extra["cell"] == "comparator"
    assert (comparator.pins["REFP"], comparator.pins["REFN"], comparator.pins["D"]) == (p_tap, n_tap, f"D{k - 1}")


def test_subadc_end_taps_are_the_references():
    ladder = RESULT["ladder"] | {"taps": [[k, 16 + 2 * (k - 8) + (k == 15) * 2, 16 - 2 * (k - 8) - (k == 15) * 2]
                                          for k in range(1, 16)]}
    comparator = next(device for device in netlists.subadc(RESULT | {"ladder": ladder}) if device.name == "c15")
    assert (comparator.pins["REFP"], comparator.pins["REFN"]) == ("VREFP", "VREFN")


@pytest.mark.parametrize("taps", [14, 16])
def test_subadc_other_comparator_count_fails(taps):
    ladder = RESULT["ladder"] | {"taps": [[k, 16, 16] for k in range(1, taps + 1)]}
    with pytest.raises(netlists.SizesError, match=f"{taps} thresholds, but the sub-ADC has 15 comparators"):
        netlists.subadc(RESULT | {"ladder": ladder})


def test_subadc_tap_off_the_ladder_fails():
    ladder = RESULT["ladder"] | {"taps": [[k, 16, 16] for k in range(1, 15)] + [[15, 34, -2]]}
    with pytest.raises(netlists.SizesError, match="threshold 15"):
        netlists.subadc(RESULT | {"ladder": ladder})


@pytest.mark.parametrize("ladder", [None, {"segments": 32}])
def test_subadc_without_a_sized_ladder_fails(ladder):
    result = {key: value for key, value in RESULT.items() if key != "ladder"}
    if ladder is not None:
        result["ladder"] = ladder
    with pytest.raises(netlists.SizesError, match="no sized ladder"):
        netlists.subadc(result)


# whole stage

def test_stage_clocks_the_subadc_from_the_mdac_buffers(whole):
    mdac, subadc = netlists.stage(whole)
    assert (mdac.extra["cell"], subadc.extra["cell"]) == ("mdac", "subadc")
    for port in netlists.MDAC_CLOCKS:
        assert mdac.pins[port] == port
    assert [subadc.pins[port] for port in ("PHI1", "PHI1B", "PHI1E", "PHI2", "PHI2B")] == \
        [mdac.pins[port] for port in ("PHI1D", "PHI1B", "PHI1ED", "PHI2D", "PHI2B")]

    # the stage's own clocks reach mdac alone
    assert mdac.pins["PHI1E"] == "PHI1E" and "PHI1E" not in subadc.pins.values()


def test_stage_shares_inputs_references_and_brings_out_the_decisions(whole):
    mdac, subadc = netlists.stage(whole)
    for port in ("VINP", "VINN", "VREFP", "VREFN", "VCM", "VDD", "VSS"):
        assert mdac.pins[port] == subadc.pins[port] == port
    assert [subadc.pins[f"D{k}"] for k in range(15)] == [f"D{k}" for k in range(15)]
    ports = set(_names(netlists.STAGE_PORTS))
    nets = set(mdac.pins.values()) | set(subadc.pins.values())
    assert ports <= nets


# SPICE text

def test_subcircuits_lowest_first_and_once(registered):
    text = netlists.subcircuits("mdac", RESULT)
    heads = re.findall(r"(?m)^\.subckt (\S+) (.*)$", text)
    assert [name for name, _ in heads] == ["capdac", "resamp", "mdac"]
    assert text.count(".ends") == 3
    for name, ports in heads:
        assert ports.split() == _names(netlists.CELLS[name]["ports"])
    instance = re.search(r"(?m)^Xresamp (.*) resamp$", text)[1].split()
    assert instance == ["sump", "sumn", "VOUTN", "VOUTP", "VCM", "IBIAS", "PHI1D", "PHI2D", "VDD", "VSS"]


def test_stage_subcircuits_lowest_first_and_once(whole):
    text = netlists.subcircuits("stage", whole)
    heads = [name for name, _ in re.findall(r"(?m)^\.subckt (\S+) (.*)$", text)]
    assert heads == ["capdac", "resamp", "mdac", "comparator", "subadc", "stage"]
    assert len(re.findall(r"(?m)^Xc\d+ .* comparator$", text)) == 15


def test_subcircuits_unknown_cell_fails():
    with pytest.raises(netlists.SizesError, match="nocell"):
        netlists.subcircuits("nocell", RESULT)


@pytest.mark.parametrize("change", ["missing", "extra", "renamed"])
def test_wrong_net_map_fails(change):
    nets = {port: port.lower() for port, _ in netlists.RESAMP_PORTS}
    if change == "missing":
        del nets["VCM"]
    elif change == "extra":
        nets["VCMI"] = "vcmi"
    else:
        nets["OUT"] = nets.pop("OUTP")
    with pytest.raises(netlists.SizesError, match="do not match"):
        netlists.cell("resamp", "amplifier", nets)


def test_instance_out_of_port_order_fails(monkeypatch):
    instance = netlists.cell("capdac", "capdac", {port: port.lower() for port, _ in netlists.CAPDAC_PORTS})
    instance.pins = dict(reversed(list(instance.pins.items())))
    monkeypatch.setitem(netlists.CELLS, "broken", {"ports": [("VSS", "inout")], "devices": lambda result: [instance]})
    with pytest.raises(netlists.SizesError, match="capdac"):
        netlists.subcircuits("broken", RESULT)
