"""Sizing rule 2 at every corner: the small-signal loop, the drawn devices at each corner, the split search."""

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from vetstage import cli, ngspice, spec
from vetstage import sizing
from vetstage.sizing import amplifier, loop, mirror, rules, switches
from vetstage.sweeps import mismatch

ROOT = Path(__file__).parent.parent
TABLES = Path(__file__).parent / "cases" / "tables"


@pytest.fixture(scope="module")
def stage():
    return spec.load(ROOT / "spec" / "stage.toml", ROOT / "signoff" / "stage.limits.toml")


@pytest.fixture(scope="module")
def tables(stage):
    return sizing.load_tables(TABLES, stage)


@pytest.fixture(scope="module")
def switch_table():
    return switches.Conductance(TABLES / "switch.csv")


# small-signal loop

def _one_pole(gm1=100e-6, cc=0.4e-12):
    # a second stage so fast and a first node so small that only gm1/Cc is left
    return loop.HalfCircuit(gm1=gm1, g1=1e-6, c1=1e-18, gm2=1.0, g2=1e-4, cc=cc, rz=1e-3)


def test_crossover_of_a_single_pole_is_gm_over_cc():
    circuit = _one_pole()
    frequency, margin = loop.crossover(circuit, 0.5e-12)
    assert frequency == pytest.approx(100e-6 / (2 * math.pi * 0.4e-12), rel=0.01)
    assert margin == pytest.approx(90, abs=1)


def test_second_pole_lowers_the_crossover_and_the_margin():
    # p2 = gm2 / CL with C1 << Cc: 2 pi 40 MHz at gm2 = 125.7 uS into 0.5 pF, and Rz = 1/gm2
    # puts the zero at infinity, so at the 39.8 MHz gm1/Cc the crossover falls to
    # x sqrt(1 + x^2) = 1, x = 0.786
    circuit = loop.HalfCircuit(gm1=100e-6, g1=1e-6, c1=1e-18, gm2=2 * math.pi * 40e6 * 0.5e-12, g2=1e-8, cc=0.4e-12,
                               rz=1 / (2 * math.pi * 40e6 * 0.5e-12))
    frequency, margin = loop.crossover(circuit, 0.5e-12)
    ideal = 100e-6 / (2 * math.pi * 0.4e-12)
    assert frequency == pytest.approx(0.786 * ideal, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786 * ideal / 40e6)), abs=1.5)


def test_step_of_a_single_pole_loop_is_exponential():
    circuit = _one_pole()
    beta = 0.2
    tau = 0.4e-12 / (beta * 100e-6)
    for time in (tau, 5 * tau):
        assert loop.step_error(circuit, 0.5e-12, beta, time) == pytest.approx(math.exp(-time / tau), rel=0.02)


def test_crossover_outside_the_band_fails():
    with pytest.raises(ValueError, match="does not cross"):
        loop.crossover(_one_pole(gm1=1e-15), 0.5e-12)


# drawn devices at a corner

def test_density_lookup_inverts_the_gm_id_lookup(tables):
    nfet = tables["tt"][0]
    point = nfet.at(1.0, 20)
    back = nfet.at_density(1.0, point.id_per_um)
    assert back.gm_id == pytest.approx(20, rel=2e-3)
    assert back.vgs == pytest.approx(point.vgs, abs=1e-3)
    with pytest.raises(ValueError, match="outside"):
        nfet.at_density(1.0, 1.0)
    with pytest.raises(ValueError, match="positive"):
        nfet.at_density(1.0, 0.0)


def test_a_hot_slow_device_at_the_same_density_has_less_gm_id(tables):
    density = tables["tt"][0].at(1.0, 20).id_per_um
    assert tables["ss"][0].at_density(1.0, density).gm_id < 20 < tables["cold"][0].at_density(1.0, density).gm_id


def test_mirror_factor_reads_the_corner_sweep(stage, tables):
    # at a swept density and drain voltage the factor is the table's own row
    rows = [line.split(",") for line in (TABLES / "mirror_tt.csv").read_text().splitlines()[2:]]
    row = next(row for row in rows if row[0] == "2e-07" and row[1] == "0.2")
    assert tables["tt"][2].ratio(2e-7, 0.2) == pytest.approx(float(row[2]), rel=1e-9)
    assert amplifier.mirror_factor(stage, tables, "tt", 0.1) < amplifier.mirror_factor(stage, tables, "tt", 0.3)
    with pytest.raises(ValueError, match="outside"):
        tables["tt"][2].ratio(1.0, 0.2)


@pytest.mark.parametrize("text, message", [
    ("", "not a mirror table"),
    ("density,vds,ratio\n1e-07,0.1,abc\n", "garbled row"),
    ("density,vds,ratio\n1e-07,0.1,0.9\n1e-07,0.2,0.95\n", "fewer than two"),
    ("density,vds,ratio\n1e-07,0.1,0.9\n2e-07,0.1,-0.1\n", "garbled or empty"),
])
def test_garbled_mirror_table_fails(tmp_path, text, message):
    path = tmp_path / "mirror_tt.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        mirror.Mirror(path)
    with pytest.raises(ValueError, match="not found"):
        mirror.Mirror(tmp_path / "absent.csv")


def test_mim_corners_from_the_kit():
    nominal, high, low = (amplifier.mim_corner(cap) for cap in (None, "high", "low"))
    assert nominal == pytest.approx((2.0e-15, 0.15), rel=1e-6)
    assert high == pytest.approx((2.23e-15, 0.245), rel=1e-6)
    assert low[0] < nominal[0] < high[0]
    # 2.23 (10 + 0.245)^2 against 2.0 (10 + 0.15)^2
    assert amplifier.mim_ratio(10.0, nominal, high) == pytest.approx(2.23 * 10.245 ** 2 / (2.0 * 10.15 ** 2), rel=1e-6)
    with pytest.raises(ValueError, match="unknown"):
        amplifier.mim_corner("medium")


def test_garbled_kit_parameter_fails():
    with pytest.raises(ValueError, match="sw_cap_mim_ca"):
        amplifier._kit_parameter(".param sw_cap_mim_ca = 2e-15\n", "sw_cap_mim_ca")


def test_common_mode_takes_the_lower_of_balance_and_switch(stage, tables, switch_table):
    caps = rules.capacitors(stage, 80e-15, 0.3)
    chosen = amplifier.common_mode(stage, tables, caps, switch_table)
    assert stage["converter"]["amplifier_common_mode_range_v"][0] <= chosen.amplifier_common_mode_v <= 0.9

    # a generous switch leaves the balance point (clipped to the range), a tight one pulls VCMI down
    loose = copy.deepcopy(stage)
    loose.arch["sizing"]["summing_switch_max_um"] = 1e6
    tight = copy.deepcopy(stage)
    tight.arch["sizing"]["summing_switch_max_um"] = 2.0
    high = amplifier.common_mode(loose, tables, caps, switch_table).amplifier_common_mode_v
    low = amplifier.common_mode(tight, tables, caps, switch_table).amplifier_common_mode_v
    assert low < chosen.amplifier_common_mode_v <= high
    none = copy.deepcopy(stage)
    none.arch["sizing"]["summing_switch_max_um"] = 1e-6
    with pytest.raises(rules.InfeasibleError, match="VCMI"):
        amplifier.common_mode(none, tables, caps, switch_table)


def test_settling_target_is_the_smaller_of_aim_and_tolerance(stage, tables, switch_table):
    caps = rules.capacitors(stage, 80e-15, 0.3)
    levels = amplifier.common_mode(stage, tables, caps, switch_table)
    passives = sizing.passives(stage)
    design = amplifier.Design(2, 4, 14.0, 3.45, amplifier.widths(stage, 2, 4, tables))
    for aim in (0.03, 1e-4):
        changed = copy.deepcopy(stage)
        changed.arch["sizing"]["settling_aim_pct"] = aim
        figure = amplifier.evaluate(changed, caps, design, tables, stage.corner("ss"), levels, passives)
        spent = (200e-9 - max(0.0, figure.slew_s - figure.tau_s)) / figure.tau_s
        assert figure.target_pct == pytest.approx(min(aim, 0.05 * math.exp(-0.1 * spent)), rel=1e-6)


# the search

def test_search_keeps_the_least_current(stage, tables, switch_table):
    result = sizing.size(stage, tables, switch_table, mismatch.load(TABLES))
    chosen = result["amplifier"]
    caps = rules.Capacitors(**result["capacitors"])
    levels = amplifier.Levels(**result["levels"])
    passives = sizing.passives(stage)

    # every design of fewer units per side fails a corner, and at least one was evaluated
    total = chosen["first_units"] + chosen["second_units"]
    evaluated = 0
    for first in range(1, total - 1):
        second = total - 1 - first
        bounds = amplifier.cc_bounds(stage, caps, tables["tt"], second)
        if bounds is None:
            continue
        design = amplifier.Design(first, second, bounds[0], amplifier.nulling_length(stage, second),
                                  amplifier.widths(stage, first, second, tables))
        try:
            figures = [amplifier.evaluate(stage, caps, design, tables, corner, levels, passives) for corner in stage.corners]
        except ValueError:
            continue
        evaluated += 1
        assert not all(figure.meets and figure.loop_phase_margin_deg >= stage["sizing"]["min_phase_margin_deg"]
                       for figure in figures)
    assert evaluated > 0

    # and the split chosen draws the least of the splits that met rows 2 to 4
    currents = [float(entry.split(": ")[1].split()[0]) for entry in result["noise"]["splits"] if "uA" in entry]
    fraction = result["capacitors"]["track_share_fraction"]
    chosen_current = [float(entry.split(": ")[1].split()[0]) for entry in result["noise"]["splits"]
                      if entry.startswith(f"{fraction:g}:")][0]
    assert chosen_current == min(currents)


def test_infeasible_split_fails(stage, tables, switch_table):
    # no amplifier of the allowed units slews half a volt in a nanosecond; two splits show that
    # each is tried and named, at a sixth of the time of the spec's twelve
    changed = copy.deepcopy(stage)
    changed.arch["sizing"]["slew_ns"] = 1
    changed.arch["sizing"]["track_share_fractions"] = [0.3, 0.5]
    with pytest.raises(rules.InfeasibleError, match=r"no split of the noise meets rows 2 to 4 \(0.3: no amplifier "
                                                    r"settles at every corner; 0.5: no amplifier settles at every corner\)"):
        sizing.size(changed, tables, switch_table, mismatch.load(TABLES))


def test_corner_without_capacitor_corner_fails(stage, tables, switch_table):
    changed = copy.deepcopy(stage)
    changed.corners = [dict(corner) for corner in stage.corners]
    del changed.corners[1]["cap"]
    with pytest.raises(rules.InfeasibleError, match="capacitor corner"):
        sizing.size(changed, tables, switch_table, mismatch.load(TABLES))


def test_missing_corner_table_fails(tmp_path, stage, capsys):
    for path in TABLES.glob("*.csv"):
        if path.name != "nfet_ss.csv":
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(sizing.TableError, match="nfet_ss.csv"):
        sizing.load_tables(tmp_path, stage)
    out = tmp_path / "sizing"
    code = cli.main(["size", "--spec", str(ROOT / "spec" / "stage.toml"), "--limits", str(ROOT / "signoff" / "stage.limits.toml"),
                     "--tables", str(tmp_path), "--out", str(out)])
    assert code == 1 and not out.exists()
    assert "nfet_ss.csv" in capsys.readouterr().err


def test_clock_current_hand_calculation(stage, tables):
    n_per_um, p_per_um = sizing.gate_capacitance(tables["tt"])
    # a 0.15 um gate carries about 1.5 to 3 fF per um when on
    assert 1e-15 < n_per_um < 4e-15 and 1e-15 < p_per_um < 4e-15
    widths = {"input": {"nfet_width_um": 10.0, "pfet_width_um": 20.0}, "summing node to VCMI": {"width_um": 5.0, "pfet_width_um": 10.0},
              "bottom plate to VREFP": {"width_um": 1.0}, "bottom plate to VREFN": {"width_um": 1.0},
              "amplifier output short": {"width_um": 3.0, "pfet_width_um": 6.0}}
    changed = copy.deepcopy(stage)
    changed.arch["sizing"]["select_logic_gate_um"] = 0.0
    changed.arch["sizing"]["clock_buffer_overhead"] = 0.0
    for cell in ("reset", "output_cmfb", "clock"):
        changed.arch["cells"][cell] = {key: 0.0 for key in changed.arch["cells"][cell]}
    nfet = 2 * 10 + 2 * 5 + 16 * 1.0 + 3
    pfet = 2 * 20 + 2 * 10 + 16 * 1.0 + 6
    hand = (nfet * n_per_um + pfet * p_per_um) * 1.98 * 2e6
    assert sizing.clock_current(changed, widths, tables["tt"]) == pytest.approx(hand, rel=1e-9)


def test_scaled_input_gate_rounds_up():
    row = {"nfet_width_um": 100.0, "pfet_width_um": 200.0, "capacitance_f": 1e-12, "widths_um": {"sinad": 100.0}}
    scaled = switches.scaled_input(row, 1.0003e-12)
    assert scaled["nfet_width_um"] == 100.05 and scaled["pfet_width_um"] == 200.1
    assert switches.scaled_input(row, 0.5e-12)["nfet_width_um"] == 50.0


def test_nulling_resistor_against_hand_calculation_and_the_kit(stage, tmp_path):
    sizing_ = stage["sizing"]
    assert rules.poly_resistance(3.45, sizing_) == pytest.approx(716 + 325 * 3.697 / 0.327, rel=1e-9)
    assert rules.poly_length(rules.poly_resistance(3.45, sizing_), sizing_) == pytest.approx(3.45)

    # the kit's resistor of the same length, 1 V across it at tt
    deck = f"""* nulling resistor
{ngspice.model_line("tt")}
V1 a 0 1
X1 a 0 0 sky130_fd_pr__res_high_po_0p35 L=3.45 mult=1 m=1
.control
op
let resistance = -1 / i(V1)
echo "resistance = $&resistance"
.endc
.end
"""
    measured = ngspice.run(deck, tmp_path / "run", figures=["resistance"])["resistance"]
    assert rules.poly_resistance(3.45, sizing_) == pytest.approx(measured, rel=0.02)


def test_pair_gate_drain_capacitance_against_the_kit(stage, tables, tmp_path):
    # one input device of resamp as drawn, at the table's VGS for its current
    sizing_ = stage["sizing"]
    nfet = tables["tt"][0]
    width, length = 13.8, sizing_["pair_length_um"]
    point = nfet.at_density(length, sizing_["unit_current_a"] / width)
    deck = f"""* gate-drain capacitance of an input device
{ngspice.model_line("tt")}
Vd d 0 0.9
Vg g 0 {point.vgs:.6f}
X1 d g 0 0 sky130_fd_pr__nfet_01v8 L={length} W={width} nf=4
.control
op
let overlap = @m.x1.msky130_fd_pr__nfet_01v8[cgdo]
echo "overlap = $&overlap"
.endc
.end
"""
    measured = ngspice.run(deck, tmp_path / "run", figures=["overlap"])["overlap"]
    assert point.cgd_per_um * width == pytest.approx(measured, rel=0.05)


def test_miller_capacitance_counts_the_first_stage_gain(stage, tables, switch_table):
    result = sizing.size(stage, tables, switch_table, mismatch.load(TABLES))
    amplifier_ = result["amplifier"]
    typical = amplifier_["corners"]["tt"]
    caps = result["capacitors"]
    # the gain error that the settled residue shows, Cp and the Miller term on the summing node
    loaded = caps["parasitic_f"] + typical["miller_f"]
    hand = -(caps["ceq_f"] + caps["feedback_f"] + loaded) / (caps["feedback_f"] * typical["a0"]) * 100
    assert amplifier_["gain_error_pct"] == pytest.approx(hand, rel=0.01)
