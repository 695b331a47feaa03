"""The comparator cell on the kit: when its StrongARM fires, and which way it decides."""

import pytest

from vetstage import netlists, ngspice

SIZES = {"comparator": {"threshold_side_um": 2.5, "tap_switch_um": 1.0, "input_gate": {"nfet_width_um": 4.3, "pfet_model": "pfet_01v8_lvt", "pfet_length_um": 0.35}, "reset_switch_um": 0.5, "threshold_units": 2,
                        "pair": [10.0, 0.5], "pair_fingers": 4, "latch_nfet": [2.0, 0.5], "latch_pfet": [4.0, 0.5],
                        "tail": [1.5, 1.0], "reset_pfet": [1.0, 0.15]}}
LOGIC = {"nfet_width_um": 0.42, "pfet_width_um": 0.84, "length_um": 0.15}
# phase 2 to 200 ns, phase 1 from 220 ns with PHI1E falling at 475 ns, phase 2 again from 500 ns to 700 ns
TIMES_NS = {"phase 2": 100, "gap after phase 2": 210, "phase 1": 400, "decision": 478, "gap after phase 1": 490,
            "second phase 2": 600, "second gap after phase 2": 710}
FIRES = {"decision", "gap after phase 1"}


def _deck(difference):
    subckt = netlists.subcircuits("comparator", SIZES | {"stage": {"logic": LOGIC}})
    lines = [
        "* comparator cell: clock and decision",
        ngspice.model_line("tt"),
        ".param vdd=1.8",
        subckt,
        "Vdd VDD 0 1.8", "Vss VSS 0 0", "Vcm VCM 0 0.9",
        "Vrefp REFP 0 0.9", "Vrefn REFN 0 0.9",
        f"Vinp VINP 0 {0.9 + difference / 2}", f"Vinn VINN 0 {0.9 - difference / 2}",
        "Vphi2 PHI2 0 pwl(0 1.8 199.5n 1.8 200.5n 0 499.5n 0 500.5n 1.8 699.5n 1.8 700.5n 0)",
        "Vphi2b PHI2B 0 pwl(0 0 199.5n 0 200.5n 1.8 499.5n 1.8 500.5n 0 699.5n 0 700.5n 1.8)",
        "Vphi1 PHI1 0 pwl(0 0 219.5n 0 220.5n 1.8 479.5n 1.8 480.5n 0)",
        "Vphi1b PHI1B 0 pwl(0 1.8 219.5n 1.8 220.5n 0 479.5n 0 480.5n 1.8)",
        "Vphi1e PHI1E 0 pwl(0 0 219.5n 0 220.5n 1.8 474.5n 1.8 475.5n 0)",
        "Xdut VINP VINN REFP REFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D VDD VSS comparator",
        ".control",
        "tran 0.1n 720n 0 2n",
        *(f"meas tran clock_{index} find v(xdut.clk) at={time}n" for index, time in enumerate(TIMES_NS.values())),
        "meas tran decision find v(D) at=495n",
        "meas tran held find v(D) at=715n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    return {sign: ngspice.run(_deck(sign * 10e-3), folder / f"run_{'high' if sign > 0 else 'low'}") for sign in (1, -1)}


def test_fires_only_from_phi1e_to_phase_2(runs):
    for figures in runs.values():
        for index, (name, _) in enumerate(TIMES_NS.items()):
            level = figures[f"clock_{index}"]
            assert (level > 1.7) == (name in FIRES), f"{name}: clk at {level:.3f} V"
            assert level > 1.7 or level < 0.1


@pytest.mark.parametrize("sign, level", [(1, 1.8), (-1, 0.0)])
def test_decides_and_holds_through_phase_2(runs, sign, level):
    assert runs[sign]["decision"] == pytest.approx(level, abs=0.05)
    assert runs[sign]["held"] == pytest.approx(level, abs=0.05)


def test_only_the_input_gates_pfets_are_low_vt_in_the_netlist_and_schematic():
    from vetstage import emit
    devices = netlists.CELLS["comparator"]["devices"](SIZES | {"stage": {"logic": LOGIC}})
    lines = {device.name: netlists.spice_line(device) for device in devices if device.kind in ("nfet", "pfet")}
    low = {name for name, line in lines.items() if "_lvt " in line}
    assert low == {"SIPP", "SINP"}
    assert " sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8.6 nf=2 " in lines["SIPP"]
    assert " sky130_fd_pr__nfet_01v8 L=0.15 W=4.3 nf=1 " in lines["SIPN"]
    text = emit.schematic_text(devices, netlists.CELLS["comparator"]["ports"], "stage.json")
    placed = [line for line in text.splitlines() if "name=SIPP " in line or "name=SRPP " in line]
    assert any(line.startswith("C {sky130_fd_pr/pfet_01v8_lvt.sym}") and "model=pfet_01v8_lvt " in line for line in placed)
    assert any(line.startswith("C {sky130_fd_pr/pfet_01v8.sym}") and "model=pfet_01v8 " in line for line in placed)
