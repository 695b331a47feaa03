"""The power bench's measurement, on a stand-in mdac that draws known currents from each supply, and on a
stand-in stage whose sub-ADC decides by B-sources and whose DES is the bench's own."""

import json
import re
from pathlib import Path

import jinja2
import pytest

from vetstage import emit, netlists, ngspice, spec
from vetstage.sizing import report

ROOT = Path(__file__).parent.parent
TEMPLATES = ROOT / "src" / "vetstage" / "templates"
CASES = Path(__file__).parent / "cases" / "benches"
STANDIN = CASES / "stage_power.spice"
STAGE_STANDIN = CASES / "stage_des.spice"
WINDOW_ERROR = "Error: output outside 0.4 V to 1.4 V"
COMMON_ERROR = "Error: output common mode still moving"
RESULT = {"capacitors": {"unit_f": 81.92e-15, "ceq_f": 1310.72e-15, "feedback_f": 327.68e-15, "parasitic_f": 89.2e-15},
          "levels": {"amplifier_common_mode_v": 0.8}}
SPEC = {
    "converter": {"reference_high_v": 1.4, "reference_low_v": 0.4, "output_common_mode_v": 0.9,
                  "amplifier_common_mode_v": 0.75, "input_common_mode_v": 0.9, "full_scale_v": 2.0},
    "stage": {"load_f": 0.25e-12},
    "sizing": {"unit_current_a": 5e-6},
    "budget": {"ladder_a": 10e-6, "comparators_a": 5e-6, "reference_charge_a": 3e-6},
    "ladder": {"aim_a": 5e-6},
    "timing": {"track_ns": 260, "gap_ns": 20, "amplify_ns": 200, "early_ns": 5},
}
STAGE_SPEC = SPEC | {"stage": {"load_f": 0.25e-12, "comparators": 15}}
PERIOD_NS = 500
WARMUP = 4
SINE = [0.382683, 0.923880, 0.923880, 0.382683, -0.382683, -0.923880, -0.923880, -0.382683]
# stand-in currents in uA, each unlike the others so that a swapped or doubled source shows
CURRENTS = {"vdd": 100.0, "clock": 20.0, "vrefp": 3.0, "vrefn": 1.5, "vcm": 0.4, "vcmi": 0.25}
FIGURES = ("vdd_ua", "ibias_ua", "vrefp_ua", "vrefn_ua", "vcm_ua", "vcmi_ua", "budget_ua", "supply_current_ua",
           "common_mode_step_mv", "output_high_v", "output_low_v", "decision_errors", "select_margin_ns", "edge_order_ns")


def render(result=RESULT, spec=SPEC, cell="mdac", **extra):
    template = emit._environment(TEMPLATES / "benches").get_template("power.sp.j2")
    return template.render(result=result, spec=spec, timing=spec["timing"], cell=cell, **extra)


def _log(tmp_path, currents=CURRENTS, deck=None, control="", **parameters):
    """Run log of the bench (the mdac rendering unless deck is given) on the stand-ins; the deck's own
    defaults come first, so these win."""
    values = {f"i_{name}": f"{value}u" for name, value in currents.items()}
    values |= {"shiftp": 0, "shiftn": 0, "drift": 0, "kick": 0, "kick_at": 1, "second_kick": 0, "second_kick_at": 1, "i_pulse": 0, "pulse_from": 0,
               "pulse_to": 0, "phi1ed_delay": "0.2n", "gate_late": 0, "late_from": 0, "late_to": 0} | parameters
    title, body = (deck or render()).split("\n", 1)
    lines = "".join(f".param {name}={value}\n" for name, value in values.items())
    body = body.replace(".control\n", lines + ".control\n", 1).replace(".endc\n", control + ".endc\n", 1)
    includes = [STANDIN] + ([STAGE_STANDIN] if " stage\n" in body else [])
    deck = f"{title}\n.param vdd=1.8\n" + "".join(f".include {path}\n" for path in includes) + body
    try:
        ngspice.run(deck, tmp_path / "run")
    except ngspice.SimulationError:
        pass
    return (tmp_path / "run" / "run.log").read_text()


def _figures(log):
    found = (re.match(rf"^({'|'.join(FIGURES)}) = ({ngspice.NUMBER})$", line) for line in log.splitlines())
    return {match[1]: float(match[2]) for match in found if match}


def _hand(currents=CURRENTS):
    """Each source's average current and the total: the clock part flows while PHI2 is high, 200 of 500 ns."""
    figures = {"vdd_ua": currents["vdd"] + 0.4 * currents["clock"], "ibias_ua": 5.0, "budget_ua": 15.0}
    figures |= {f"{name}_ua": currents[name] for name in ("vrefp", "vrefn", "vcm", "vcmi")}
    figures["supply_current_ua"] = sum(abs(value) for value in figures.values())
    return figures


# ideal sub-ADC

def _level(text, time_ns):
    """Value of a pwl of points `t level` (or a constant) at time_ns, by the step the selects take."""
    words = text.replace("\n+", " ").replace("(", " ").replace(")", " ").split()
    if words[0] != "pwl":
        return words[0]
    points = list(zip(words[1::2], words[2::2]))
    value = points[0][1]
    for time, level in points:
        if float(time.rstrip("n")) <= time_ns:
            value = level
    return value


def _selects(deck, conversion, warmup=WARMUP):
    """High selects of measured conversion `conversion` (from 0), read from the X sources in phase 2."""
    sources = re.findall(r"^Vx(\d+) X\d+ 0 ((?:pwl\([^)]*\))|\S+)", deck, re.MULTILINE)
    time = (warmup + conversion) * PERIOD_NS + 380
    return {int(unit): _level(text, time) == "{vdd}" for unit, text in sources}


@pytest.mark.parametrize("conversion, below", [(0, 11), (1, 15), (2, 15), (3, 11), (4, 4), (5, 0), (6, 0), (7, 4)])
def test_sine_selects(conversion, below):
    selects = _selects(render(), conversion)
    assert sorted(selects) == list(range(16))
    assert [unit for unit in range(15) if selects[unit]] == list(range(below))

    # the PN unit alternates, +1/2 in the first measured conversion
    assert selects[15] == (conversion % 2 == 0)


# thresholds at (k - 8) 0.125 V; one exactly on a threshold is not below the input
@pytest.mark.parametrize("value, below", [(0.924, 15), (0.876, 15), (0.875, 14), (0.0, 7), (0.13, 9), (-0.13, 6),
                                          (-0.876, 0), (-0.874, 1)])
def test_selects_by_hand(value, below):
    deck = render(inputs=[value] * 8, pn=[-1] * 8)
    selects = _selects(deck, 3)
    assert [unit for unit in range(15) if selects[unit]] == list(range(below))
    assert not selects[15]


def test_input_follows_the_sine():
    deck = render()
    line = re.search(r"^Vinp sourcep 0 pwl\(([^)]*)\)", deck, re.MULTILINE)[1]
    for conversion, value in enumerate(SINE):
        level = _level(f"pwl {line}", (WARMUP + conversion) * PERIOD_NS + 100)
        assert float(level.strip("{}").removeprefix("input_common_mode")) == pytest.approx(value / 2, abs=1e-6)


# currents

def test_currents_against_hand_calculation(tmp_path):
    log = _log(tmp_path)
    figures = _figures(log)
    assert "Error" not in log
    for name, value in _hand().items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


@pytest.mark.parametrize("source", ["vrefp", "vrefn", "vcm", "vcmi"])
def test_a_sinking_source_counts_by_magnitude(tmp_path, source):
    currents = CURRENTS | {source: -CURRENTS[source]}
    figures = _figures(_log(tmp_path, currents))
    assert figures[f"{source}_ua"] == pytest.approx(-CURRENTS[source], rel=1e-3)
    assert figures["supply_current_ua"] == pytest.approx(_hand(currents)["supply_current_ua"], rel=1e-4)
    assert figures["supply_current_ua"] == pytest.approx(_hand()["supply_current_ua"], rel=1e-4)


# The measured window runs from 10 ns before the first measured conversion for eight periods.
WINDOW_NS = (WARMUP * PERIOD_NS - 10, (WARMUP + 8) * PERIOD_NS - 10)


@pytest.mark.parametrize("start, end, share", [
    (WINDOW_NS[0] - 1500, WINDOW_NS[0] - 5, 0), (WINDOW_NS[1] + 2, WINDOW_NS[1] + 10, 0),
    (WINDOW_NS[0], WINDOW_NS[0] + 400, 0.1), (WINDOW_NS[0] - 200, WINDOW_NS[0] + 200, 0.05),
    (WINDOW_NS[1] - 200, WINDOW_NS[1] + 10, 0.05),
])
def test_window_is_the_eight_measured_periods(tmp_path, start, end, share):
    figures = _figures(_log(tmp_path, i_pulse="50u", pulse_from=f"{start}n", pulse_to=f"{end}n"))
    assert figures["vdd_ua"] == pytest.approx(_hand()["vdd_ua"] + 50 * share, rel=1e-3)


def test_budget_follows_the_architecture():
    # the row's allowance, and the ladder's aim out of VREFP and into VREFN
    assert "let budget_ua = 25\n" in render(spec=SPEC | {"ladder": {"aim_a": 10e-6}})
    assert "let budget_ua = 35\n" in render(spec=SPEC | {"budget": SPEC["budget"] | {"comparators_a": 15e-6},
                                                          "ladder": {"aim_a": 10e-6}})


# output window and common mode

# Residues of +-0.4693 V leave the outputs at 0.9 V +- 0.2346 V; each output leaves the
# window at one end, as the upper or the lower of the two.
@pytest.mark.parametrize("shiftp, shiftn, fails", [
    (0.27, 0, True), (0.26, 0, False),
    (-0.27, 0, True), (-0.26, 0, False),
    (0, 0.27, True), (0, 0.26, False),
    (0, -0.27, True), (0, -0.26, False),
])
def test_output_window(tmp_path, shiftp, shiftn, fails):
    log = _log(tmp_path, shiftp=shiftp, shiftn=shiftn)
    assert (WINDOW_ERROR in log) == fails
    figures = _figures(log)
    swing = 4 * (0.5 - SINE[0]) / 2
    assert figures["output_high_v"] == pytest.approx(0.9 + swing + max(shiftp, shiftn, 0), abs=1e-4)
    assert figures["output_low_v"] == pytest.approx(0.9 - swing + min(shiftp, shiftn, 0), abs=1e-4)


# 2000 V/s is 1 mV per conversion
@pytest.mark.parametrize("drift, fails", [(2.2e3, True), (-2.2e3, True), (1.8e3, False), (-1.8e3, False)])
def test_common_mode_drift(tmp_path, drift, fails):
    log = _log(tmp_path, drift=drift)
    assert (COMMON_ERROR in log) == fails
    assert _figures(log)["common_mode_step_mv"] == pytest.approx(abs(drift) * 500e-9 * 1e3, rel=1e-3)


# A step of the common mode in the first or the last of the eight steps, either way, is the worst
@pytest.mark.parametrize("conversion", [0, 7])
@pytest.mark.parametrize("kick, fails", [(1.1e-3, True), (-1.1e-3, True), (0.9e-3, False), (-0.9e-3, False)])
def test_common_mode_step(tmp_path, conversion, kick, fails):
    log = _log(tmp_path, kick=kick, kick_at=f"{(WARMUP + conversion) * PERIOD_NS + 100}n")
    assert (COMMON_ERROR in log) == fails
    assert _figures(log)["common_mode_step_mv"] == pytest.approx(abs(kick) * 1e3, rel=1e-3)


# the reference sample is taken at the end of the last warm-up reset, 255 ns into it
@pytest.mark.parametrize("after, fails", [(200, False), (300, True)])
def test_common_mode_step_in_the_warmup(tmp_path, after, fails):
    log = _log(tmp_path, kick=5e-3, kick_at=f"{(WARMUP - 1) * PERIOD_NS + after}n")
    assert (COMMON_ERROR in log) == fails


# deck

def test_missing_sizing_fails():
    with pytest.raises(jinja2.UndefinedError):
        render({"capacitors": {"unit_f": 81.92e-15, "ceq_f": 1310.72e-15}})
    with pytest.raises(jinja2.UndefinedError):
        render(spec={name: table for name, table in SPEC.items() if name != "budget"})


@pytest.mark.parametrize("cell, ports", [("stage", netlists.STAGE_PORTS), ("mdac", netlists.MDAC_PORTS)])
def test_one_dut_line_and_title(cell, ports):
    deck = render(spec=STAGE_SPEC, cell=cell)
    assert deck.startswith("* power")
    duts = [line.split() for line in deck.splitlines() if line.lower().startswith("xdut")]
    assert duts == [["Xdut", *[port for port, _ in ports], cell]]


# missing sources

SOURCES = {"Vdd": "VDD", "Vbias": "IBIAS", "Ibias": "IBIAS", "Vrefp": "VREFP", "Vrefn": "VREFN", "Vcm": "VCM",
           "Vcmi": "VCMI"}


def test_every_supply_is_measured():
    emit.check_supplies("power", render())


@pytest.mark.parametrize("source, port", SOURCES.items())
def test_missing_source_fails(source, port):
    deck = re.sub(rf"^{source} .*\n", "", render(), count=1, flags=re.MULTILINE)
    with pytest.raises(emit.BenchError, match=rf"\b{port}\b"):
        emit.check_supplies("power", deck)


@pytest.mark.parametrize("source, port", [(source, port) for source, port in SOURCES.items() if source != "Ibias"])
def test_unmeasured_source_fails(source, port):
    deck = re.sub(rf"^meas tran \w+ avg i\({source}\) .*\n", "", render(), count=1, flags=re.MULTILINE)
    with pytest.raises(emit.BenchError, match=rf"into {port} \(net {port}\) is not measured"):
        emit.check_supplies("power", deck)


def test_garbled_dut_line_fails():
    deck = render().replace(" VDD VSS mdac\n", " VSS mdac\n")
    with pytest.raises(emit.BenchError, match="nets"):
        emit.check_supplies("power", deck)


def test_emit_checks_the_power_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(netlists, "CELLS", {"stage": {"ports": netlists.STAGE_PORTS, "devices": lambda result: []},
                                            "mdac": {"ports": netlists.MDAC_PORTS, "devices": lambda result: []}})
    sizes = tmp_path / "stage.json"
    sizes.write_text(json.dumps(RESULT | {"resamp": {}}))
    arch = spec.Spec(STAGE_SPEC, {}, [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}])
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (TEMPLATES / "benches" / "power.sp.j2").read_text()
    (benches / "power.sp.j2").write_text(text)
    (benches / "conversions.j2").write_text((TEMPLATES / "benches" / "conversions.j2").read_text())
    written = emit.emit(tmp_path / "good", sizes, arch, benches)
    assert {"tb_stage_power.sch", "tb_mdac_power_mdac.sch"} <= {path.name for path in written}

    (benches / "power.sp.j2").write_text(text.replace("Vcm VCM 0 {vocm_nominal}\n", ""))
    with pytest.raises(emit.BenchError, match="a missing source in the power bench.*VCM"):
        emit.emit(tmp_path / "bad", sizes, arch, benches)
    assert not (tmp_path / "bad").exists()


# the whole stage: its comparators, the bench's DES and the timing figures

STEPS = [7.5, -7.5, 6.5, -6.5, 0.5, -0.5, 3.5, -3.5]
STAGE_PN = [1, -1, -1, 1, -1, 1, 1, -1]
SELECTIONS = [4, 4, 4, 4, 12, 12, 12, 12]
# the stand-in decides decision_delay after PHI1E has fallen to 0 V, 255.5 ns into a conversion,
# and PHI2 rises through half the supply 280 ns into it
DECIDED_NS = 255.5
PHI2_NS = 280
STAGE_DEFAULTS = {"decision_delay": "5n", "decision_late": 0, "swap": 0, "tail_a": "1n", "tail_b": "1n", "tail_rest": "1n"}


def _stage_log(tmp_path, render_with=None, control="", **parameters):
    deck = render(spec=STAGE_SPEC, cell="stage", **(render_with or {}))
    return _log(tmp_path, deck=deck, control=control, **(STAGE_DEFAULTS | parameters))


def _hand_margin(decision_ns=5, des_ns=10):
    return PHI2_NS - DECIDED_NS - decision_ns - des_ns


@pytest.fixture(scope="module")
def intact(tmp_path_factory):
    return _stage_log(tmp_path_factory.mktemp("intact"))


def test_stage_figures_of_an_intact_stage(intact):
    figures = _figures(intact)
    assert "Error" not in intact
    assert figures["decision_errors"] == 0
    assert figures["select_margin_ns"] == pytest.approx(_hand_margin(), abs=0.1)
    assert figures["edge_order_ns"] == pytest.approx(1 - 0.2, abs=0.1)


def test_stage_has_no_allowance(intact):
    figures = _figures(intact)
    hand = _hand()
    assert "budget_ua" not in figures
    assert figures["supply_current_ua"] == pytest.approx(hand["supply_current_ua"] - hand["budget_ua"], rel=1e-3)


# each residue is +-0.25 V differential, +-0.125 V on each output around VCM
def test_stage_outputs_within_the_window(intact):
    figures = _figures(intact)
    assert figures["output_high_v"] == pytest.approx(0.9 + 0.125, abs=1e-3)
    assert figures["output_low_v"] == pytest.approx(0.9 - 0.125, abs=1e-3)


# Exchanging D13 and D14 shows only for the input between their thresholds, 6.5 steps, where both
# decisions are wrong.
def test_swapped_decisions_are_counted(tmp_path):
    figures = _figures(_stage_log(tmp_path, swap=1))
    assert figures["decision_errors"] == 2


@pytest.mark.parametrize("des_ns", [10, 19, 20, 30])
def test_select_margin_against_hand_calculation(tmp_path, des_ns):
    figures = _figures(_stage_log(tmp_path, des_delay=f"{des_ns}n"))
    assert figures["select_margin_ns"] == pytest.approx(_hand_margin(des_ns=des_ns), abs=0.1)
    assert (figures["select_margin_ns"] < 0) == (des_ns > 19.5)
    assert figures["decision_errors"] == 0


# one late decision, in the first or the last measured conversion, sets the least margin
@pytest.mark.parametrize("conversion", [0, 7])
def test_select_margin_is_the_least(tmp_path, conversion):
    start = (WARMUP + conversion) * PERIOD_NS
    figures = _figures(_stage_log(tmp_path, decision_late="3n", late_from=f"{start + 100}n", late_to=f"{start + 400}n"))
    assert figures["select_margin_ns"] == pytest.approx(_hand_margin() - 3, abs=0.1)


# Conversion 2 repeats conversion 1 with the same S and PN, so no select moves in it.
def test_conversion_without_select_edge_is_left_out(tmp_path):
    steps = [7.5, -7.5, -7.5, -6.5, 0.5, -0.5, 3.5, -3.5]
    log = _stage_log(tmp_path, {"inputs": [step * 0.125 for step in steps], "pn": [1, -1, -1, 1, -1, 1, 1, -1]})
    figures = _figures(log)
    assert "Error" not in log and "failed" not in log
    assert figures["select_margin_ns"] == pytest.approx(_hand_margin(), abs=0.1)


def test_no_phi2_edge_fails(tmp_path):
    deck = render(spec=STAGE_SPEC, cell="stage")
    deck, count = re.subn(r"^Vphi2 PHI2 0 pwl\([^)]*\)", "Vphi2 PHI2 0 0", deck, flags=re.MULTILINE)
    assert count == 1
    log = _log(tmp_path, deck=deck, **STAGE_DEFAULTS)
    assert "Error: PHI2 did not rise in a measured conversion" in log
    assert "select_margin_ns" not in _figures(log)


def test_no_select_edge_at_all_fails(tmp_path):
    log = _stage_log(tmp_path, {"inputs": [0.0625] * 8, "pn": [1] * 8, "selections": [9] * 8})
    assert "Error: no select moved in the measured conversions" in log
    assert "select_margin_ns" not in _figures(log)


# The tails of Xc3 and Xc12 come first in either order; a late summing-node switch gate turns
# the order negative.
@pytest.mark.parametrize("tail_a, tail_b, gate, order", [
    (0.4, 0.7, 0.1, 0.3), (0.7, 0.4, 0.1, 0.3), (0.4, 0.7, 0.6, -0.2), (0.7, 0.4, 0.6, -0.2),
    (0.4, 0.7, 0.35, 0.05), (0.7, 0.4, 0.45, -0.05),
])
def test_edge_order_is_the_earliest_tail(tmp_path, tail_a, tail_b, gate, order):
    figures = _figures(_stage_log(tmp_path, tail_a=f"{tail_a}n", tail_b=f"{tail_b}n", tail_rest="1.5n",
                                  phi1ed_delay=f"{gate}n"))
    assert figures["edge_order_ns"] == pytest.approx(order, abs=0.1)
    assert (figures["edge_order_ns"] < 0) == (order < 0)


# the gate late in the first or the last measured conversion sets the least order
@pytest.mark.parametrize("conversion", [0, 7])
def test_edge_order_is_the_least_over_conversions(tmp_path, conversion):
    start = (WARMUP + conversion) * PERIOD_NS
    figures = _figures(_stage_log(tmp_path, gate_late="1.5n", late_from=f"{start + 100}n", late_to=f"{start + 400}n"))
    assert figures["edge_order_ns"] == pytest.approx(1 - 0.2 - 1.5, abs=0.1)


# tails that turn on only after PHI2 has risen, or a gate that never falls in the window
@pytest.mark.parametrize("parameters", [{"tail_a": "30n", "tail_b": "30n", "tail_rest": "30n"}, {"phi1ed_delay": "30n"}])
def test_missing_edges_fail(tmp_path, parameters):
    log = _stage_log(tmp_path, **parameters)
    assert "Error: no comparator tail turned on or no summing-node switch gate fell" in log
    assert "edge_order_ns" not in _figures(log)


# DES by equation (6): x_i = PN for i = S, da_i for i < S and da_(i-1) for i > S, with X(i-1) = x_i
# and D(k-1) = da_k; a hand table of the high selects for S at both ends and in the middle
DES_CASES = [
    # S, input in steps, PN, high X
    (1, 0.5, -1, {1, 2, 3, 4, 5, 6, 7, 8}),
    (1, -6.5, 1, {0, 1}),
    (16, 0.5, -1, {0, 1, 2, 3, 4, 5, 6, 7}),
    (16, 6.5, 1, {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 15}),
    (9, 0.5, -1, {0, 1, 2, 3, 4, 5, 6, 7}),
    (9, 0.5, 1, {0, 1, 2, 3, 4, 5, 6, 7, 8}),
    (9, -3.5, 1, {0, 1, 2, 3, 8}),
    (9, 3.5, -1, {0, 1, 2, 3, 4, 5, 6, 7, 9, 10, 11}),
]


def test_des_against_equation_6(tmp_path):
    middle = WARMUP * PERIOD_NS + PHI2_NS + 100
    control = "".join(f"meas tran x_{i}_{c} find v(X{i}) at={middle + c * PERIOD_NS}n\n" for c in range(8) for i in range(16))
    selections, steps, signs, _ = zip(*DES_CASES)
    log = _stage_log(tmp_path, {"selections": list(selections), "inputs": [step * 0.125 for step in steps], "pn": list(signs)},
                     control=control)
    found = re.findall(rf"^x_(\d+)_(\d+)\s*=\s*({ngspice.NUMBER})", log, re.MULTILINE)
    levels = {(int(i), int(c)): float(value) for i, c, value in found}
    assert len(levels) == 16 * 8
    for c, (_, _, _, high) in enumerate(DES_CASES):
        assert {i for i in range(16) if levels[i, c] > 0.9} == high, c
        assert all(levels[i, c] < 1e-6 or levels[i, c] > 1.8 - 1e-6 for i in range(16))
    assert "Error" not in log


def test_des_lines_follow_equation_6():
    deck = render(spec=STAGE_SPEC, cell="stage", selections=[1, 16, 9])
    routes = dict(re.findall(r"^(Ades\d+_\d+) \[des_select\d+ (des_\w+)\]", deck, re.MULTILINE))
    for s in (1, 9, 16):
        for i in range(1, 17):
            expected = "des_pn" if i == s else (f"des_d{i - 1}" if i < s else f"des_d{i - 2}")
            assert routes[f"Ades{i - 1}_{s}"] == expected


def test_stage_comment_lists_the_conversions():
    deck = render(spec=STAGE_SPEC, cell="stage")
    rows = re.findall(r"^\*\s+(\d)\s+([+-][\d.]+)\s+(\d+)\s+(\d+)\s+([+-]1)/2\s+([+-][\d.]+)$", deck, re.MULTILINE)
    assert [int(row[0]) for row in rows] == list(range(1, 9))
    for row, steps, sign, s in zip(rows, STEPS, STAGE_PN, SELECTIONS):
        assert float(row[1]) == pytest.approx(steps * 0.125, abs=1e-4)
        assert int(row[2]) == sum(steps > k - 8 for k in range(1, 16))
        assert (int(row[3]), int(row[4])) == (s, sign)
        assert float(row[5]) == pytest.approx(-0.25 * sign, abs=1e-4)


def test_decisions_are_read_against_the_stimulus():
    deck = render(spec=STAGE_SPEC, cell="stage")
    reads = re.findall(r"^let decision_errors = decision_errors \+ \(d_(\d+)_(\d+) (lt|gt) half\)$", deck, re.MULTILINE)
    assert len(reads) == 15 * 8
    for k, c, test in reads:
        steps = STEPS[int(c) - WARMUP]
        assert (test == "lt") == (steps > int(k) - 8)


@pytest.mark.parametrize("comparators", [13, 16])
def test_des_needs_one_decision_fewer_than_units(comparators):
    arch = STAGE_SPEC | {"stage": {"load_f": 0.25e-12, "comparators": comparators}}
    message = f"maps 15 decisions and PN onto 16 DAC units, but spec.stage.comparators is {comparators}"
    with pytest.raises(jinja2.TemplateError, match=message):
        render(spec=arch, cell="stage")
    with pytest.raises(emit.BenchError) as error:
        emit.render_bench("power", RESULT, arch, cell="stage")
    assert str(error.value) == f"bench power: the DES {message}"


@pytest.mark.parametrize("selection", [0, 17, 4.5])
def test_selection_outside_the_units_fails(selection):
    with pytest.raises(jinja2.TemplateError, match=f"S must be a unit from 1 to 16, not {selection}"):
        render(spec=STAGE_SPEC, cell="stage", selections=[4, selection])


def test_stage_without_comparator_count_fails():
    with pytest.raises(jinja2.UndefinedError):
        render(cell="stage")


# the sizing report's prediction by source

BRANCHES = {"IBIAS": 5e-6, "first stage tail": 10e-6, "second stage": 40e-6, "vbref and vref1 references": 9e-6,
            "first-stage common-mode pairs": 8e-6, "clocked gates at the highest supply": 10.2e-6, "ladder": 10e-6,
            "comparators": 5e-6, "reference charge": 3e-6}


def test_prediction_by_source():
    rows = {source: (names, total) for source, names, total in report.by_source(BRANCHES)}
    assert list(rows) == ["VDD", "IBIAS", "VREFP and VREFN", "VCM and VCMI", "comparators and ladder"]
    assert rows["VDD"][1] == pytest.approx(77.2e-6)
    assert rows["IBIAS"] == (["IBIAS"], 5e-6)
    assert rows["VREFP and VREFN"] == (["reference charge"], 3e-6)
    assert rows["VCM and VCMI"] == ([], 0.0)
    assert rows["comparators and ladder"][1] == pytest.approx(15e-6)
    assert sum(total for _, total in rows.values()) == pytest.approx(sum(BRANCHES.values()))


def test_branch_without_a_source_fails():
    with pytest.raises(KeyError, match="output buffer"):
        report.by_source(BRANCHES | {"output buffer": 1e-6})
