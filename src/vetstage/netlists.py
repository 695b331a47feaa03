"""Device lists of the cells, shared by the schematic emitter and the layouts."""

from dataclasses import dataclass, field
import json
import math
from pathlib import Path
import tomllib

SIZES = Path("build/sizing/stage.json")
SWITCH_LENGTH = 0.15

RESAMP_PORTS = [
    ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
    ("VCM", "in"), ("IBIAS", "in"), ("PHI1", "in"), ("PHI2", "in"),
    ("VDD", "inout"), ("VSS", "inout"),
]

UNITS = 16
FEEDBACK_UNITS = 4

# No device of capdac touches VSS, but the layout puts its dummy ring there, and the extracted
# coupling of the plates to that ring must reach the stage's ground, so the pin is kept for LVS.
CAPDAC_PORTS = [
    ("SUMP", "inout"), ("SUMN", "inout"),
    *[(f"BP{i}", "inout") for i in range(UNITS)], *[(f"BN{i}", "inout") for i in range(UNITS)],
    ("FP", "inout"), ("FN", "inout"), ("VSS", "inout"),
]
COMPARATORS = 15
DECISIONS = [f"D{k}" for k in range(COMPARATORS)]

# The buffered clocks leave mdac for the sub-ADC, so the row's clock charge is drawn through the
# stage's own buffers, and its comparators see the MDAC's edges.
MDAC_CLOCKS = ["PHI1D", "PHI1B", "PHI1ED", "PHI2D", "PHI2B"]
MDAC_PORTS = [
    ("VINP", "in"), ("VINN", "in"), ("VOUTP", "out"), ("VOUTN", "out"),
    ("VREFP", "in"), ("VREFN", "in"), ("VCM", "in"), ("VCMI", "in"), ("IBIAS", "in"),
    ("PHI1", "in"), ("PHI1E", "in"), ("PHI2", "in"), *[(f"X{i}", "in") for i in range(UNITS)],
    *[(port, "out") for port in MDAC_CLOCKS],
    ("VDD", "inout"), ("VSS", "inout"),
]
SUBADC_PORTS = [
    ("VINP", "in"), ("VINN", "in"), ("VREFP", "in"), ("VREFN", "in"), ("VCM", "in"),
    ("PHI1", "in"), ("PHI1B", "in"), ("PHI1E", "in"), ("PHI2", "in"), ("PHI2B", "in"),
    *[(name, "out") for name in DECISIONS], ("VDD", "inout"), ("VSS", "inout"),
]
STAGE_PORTS = [
    ("VINP", "in"), ("VINN", "in"), ("VOUTP", "out"), ("VOUTN", "out"),
    ("VREFP", "in"), ("VREFN", "in"), ("VCM", "in"), ("VCMI", "in"), ("IBIAS", "in"),
    ("PHI1", "in"), ("PHI1E", "in"), ("PHI2", "in"), *[(f"X{i}", "in") for i in range(UNITS)],
    *[(name, "out") for name in DECISIONS], ("VDD", "inout"), ("VSS", "inout"),
]
COMPARATOR_PORTS = [
    ("VINP", "in"), ("VINN", "in"), ("REFP", "in"), ("REFN", "in"), ("VCM", "in"),
    ("PHI1", "in"), ("PHI1B", "in"), ("PHI1E", "in"), ("PHI2", "in"), ("PHI2B", "in"),
    ("D", "out"), ("VDD", "inout"), ("VSS", "inout"),
]
GRID_UM = 0.005
FINGER_UM = 5.0

# Buffered clocks: the chain's name in [cells.clock_buffer], its output net and the net it starts
# from. SPICE nets ignore case, so the true outputs cannot be called phi1 beside the port PHI1.
# All but phi1eb leave mdac as ports of the same name.
CLOCK_CHAINS = [
    ("phi1", "PHI1D", "PHI1"), ("phi1b", "PHI1B", "PHI1"), ("phi1eb", "phi1eb", "PHI1E"),
    ("phi1e", "PHI1ED", "phi1eb"), ("phi2", "PHI2D", "PHI2"), ("phi2b", "PHI2B", "PHI2"),
]


@dataclass
class Device:
    name: str
    kind: str  # nfet, pfet, mim, res, or cell for an instance of one of our own cells
    pins: dict
    width: float = 0.0  # per finger for MOS, side for a MIM
    length: float = 0.0
    fingers: int = 1
    role: str = ""
    extra: dict = field(default_factory=dict)  # a cell instance names its cell here, as extra["cell"]
    model: str = ""  # the kit's model of a MOS, nfet_01v8 or pfet_01v8 unless named here

    @property
    def total_width(self):
        return round(self.width * self.fingers, 4)

    @property
    def kit_model(self):
        """The kit's model name of a MOS without its sky130_fd_pr__ prefix, which must be of its kind."""
        if self.model and not self.model.startswith(f"{self.kind}_"):
            raise SizesError(f"{self.name} is a {self.kind} and cannot take the model {self.model}")
        return self.model or f"{self.kind}_01v8"


class SizesError(Exception):
    pass


def load_result(path=SIZES):
    """The whole sizing result (stage.json) or a TOML file of the same schema."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path} not found; run vetstage size first")
    try:
        if path.suffix == ".json":
            result = json.loads(path.read_text())
        else:
            with open(path, "rb") as handle:
                result = tomllib.load(handle)
    except (ValueError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: not a readable sizing result ({error})") from None
    if not isinstance(result, dict) or not isinstance(result.get("resamp"), dict):
        raise SizesError(f"{path}: no resamp sizes")
    return result


def load_sizes(path=SIZES):
    """The resamp sizes of a sizing result."""
    return load_result(path)["resamp"]


def _nfet(name, d, g, s, width, length, fingers=1, role=""):
    return Device(name, "nfet", {"D": d, "G": g, "S": s, "B": "VSS"}, width, length, fingers, role)


def _pfet(name, d, g, s, width, length, fingers=1, role="", model=""):
    return Device(name, "pfet", {"D": d, "G": g, "S": s, "B": "VDD"}, width, length, fingers, role, model=model)


def _gate(name, a, b, clock, clock_bar, width):
    """Transmission gate as its two devices, the PMOS twice as wide."""
    return [
        _nfet(f"{name}N", a, clock, b, width, SWITCH_LENGTH, role="switch"),
        _pfet(f"{name}P", a, clock_bar, b, 2 * width, SWITCH_LENGTH, role="switch"),
    ]


def _fingered_gate(name, a, b, clock, clock_bar, width, pfet_model="", pfet_length=SWITCH_LENGTH):
    """Transmission gate as _gate, each device drawn in fingers of at most FINGER_UM, the pfet of its own model and length."""
    n_count, n_finger = _fingers(width)
    p_count, p_finger = _fingers(2 * width)
    return [
        _nfet(f"{name}N", a, clock, b, n_finger, SWITCH_LENGTH, n_count, role="switch"),
        _pfet(f"{name}P", a, clock_bar, b, p_finger, pfet_length, p_count, role="switch", model=pfet_model),
    ]


def resamp(sizes=None):
    size = sizes or load_sizes()
    bias, pair, load1 = size["bias"], size["input_pair"], size["first_load"]
    cmfb1, stage2, load2 = size["first_cmfb"], size["second_stage"], size["second_load"]
    comp, cmfb2, reset, clock = size["compensation"], size["output_cmfb"], size["reset"], size["clock"]

    unit = (bias["unit_width"], bias["length"], bias["unit_fingers"])
    devices = [
        # bias
        _nfet("MB0", "IBIAS", "IBIAS", "VSS", *unit, role="bias"),
        _nfet("MT", "tail", "IBIAS", "VSS", unit[0], unit[1], unit[2] * bias["tail_units"], role="bias"),
        _nfet("MNS", "vbref", "IBIAS", "VSS", *unit, role="bias"),
        _nfet("MTA", "tca", "IBIAS", "VSS", *unit, role="bias"),
        _nfet("MTB", "tcb", "IBIAS", "VSS", *unit, role="bias"),
        _pfet("MPB", "vbref", "vbref", "VDD", load2["width"], load2["length"], load2.get("unit_fingers", 1), role="bias"),
        _pfet("MPR", "vref1", "vbref", "VDD", load2["width"], load2["length"], load2.get("unit_fingers", 1), role="bias"),
        _nfet("MNR", "vref1", "vref1", "VSS", stage2["width"], stage2["length"], stage2.get("unit_fingers", 1), role="bias"),

        # first stage
        _nfet("M1P", "o1n", "INP", "tail", pair["width"], pair["length"], pair["fingers"], role="pair"),
        _nfet("M1N", "o1p", "INN", "tail", pair["width"], pair["length"], pair["fingers"], role="pair"),
        _pfet("M3P", "o1n", "cmc1", "VDD", load1["width"], load1["length"], load1["fingers"]),
        _pfet("M3N", "o1p", "cmc1", "VDD", load1["width"], load1["length"], load1["fingers"]),
        _pfet("MPC", "cmc1", "cmc1", "VDD", load1["width"], load1["length"], load1.get("unit_fingers", 1)),

        # first-stage common mode
        _nfet("MA1", "VDD", "o1p", "tca", cmfb1["width"], cmfb1["length"], cmfb1["fingers"]),
        _nfet("MB1", "cmc1", "vref1", "tca", cmfb1["width"], cmfb1["length"], cmfb1["fingers"]),
        _nfet("MA2", "VDD", "o1n", "tcb", cmfb1["width"], cmfb1["length"], cmfb1["fingers"]),
        _nfet("MB2", "cmc1", "vref1", "tcb", cmfb1["width"], cmfb1["length"], cmfb1["fingers"]),

        # second stage
        _nfet("M6P", "OUTP", "o1n", "VSS", stage2["width"], stage2["length"], stage2["fingers"]),
        _nfet("M6N", "OUTN", "o1p", "VSS", stage2["width"], stage2["length"], stage2["fingers"]),
        _pfet("M7P", "OUTP", "ctrl", "VDD", load2["width"], load2["length"], load2["fingers"]),
        _pfet("M7N", "OUTN", "ctrl", "VDD", load2["width"], load2["length"], load2["fingers"]),

        # compensation, top plate first
        Device("RZP", "res", {"P": "o1n", "M": "zp", "B": "VSS"}, 0.35, comp["resistor_length"]),
        Device("RZN", "res", {"P": "o1p", "M": "zn", "B": "VSS"}, 0.35, comp["resistor_length"]),
        Device("CCP", "mim", {"c0": "zp", "c1": "OUTP"}, comp["capacitor_side"], comp["capacitor_side"]),
        Device("CCN", "mim", {"c0": "zn", "c1": "OUTN"}, comp["capacitor_side"], comp["capacitor_side"]),

        # output common mode
        Device("CMP", "mim", {"c0": "ctrl", "c1": "OUTP"}, cmfb2["hold_side"], cmfb2["hold_side"]),
        Device("CMN", "mim", {"c0": "ctrl", "c1": "OUTN"}, cmfb2["hold_side"], cmfb2["hold_side"]),
        Device("CSP", "mim", {"c0": "sp2", "c1": "sp1"}, cmfb2["sample_side"], cmfb2["sample_side"]),
        Device("CSN", "mim", {"c0": "sn2", "c1": "sn1"}, cmfb2["sample_side"], cmfb2["sample_side"]),
    ]

    width = cmfb2["switch_width"]
    for name, a, b, phase in [
        ("S1", "OUTP", "sp1", 1), ("S2", "sp2", "ctrl", 1), ("S3", "VCM", "sp1", 2), ("S4", "sp2", "vbref", 2),
        ("S5", "OUTN", "sn1", 1), ("S6", "sn2", "ctrl", 1), ("S7", "VCM", "sn1", 2), ("S8", "sn2", "vbref", 2),
    ]:
        devices += _gate(name, a, b, f"PHI{phase}", f"phi{phase}b", width)

    # phase-1 reset
    devices += [
        _nfet("SHN", "OUTP", "PHI1", "OUTN", reset["output_short_width"], SWITCH_LENGTH,
              reset["output_short_fingers"], role="switch"),
        _pfet("SHP", "OUTP", "phi1b", "OUTN", reset["output_short_width"], SWITCH_LENGTH,
              2 * reset["output_short_fingers"], role="switch"),
        _nfet("SO", "o1p", "PHI1", "o1n", reset["first_short_width"], SWITCH_LENGTH,
              reset["first_short_fingers"], role="switch"),
    ]

    # clock inverters
    for phase in (1, 2):
        devices += [
            _nfet(f"I{phase}N", f"phi{phase}b", f"PHI{phase}", "VSS", clock["width"], SWITCH_LENGTH, role="logic"),
            _pfet(f"I{phase}P", f"phi{phase}b", f"PHI{phase}", "VDD", 2 * clock["width"], SWITCH_LENGTH, role="logic"),
        ]
    return devices


def _fingers(width):
    """Finger count and finger width on the grid for a total width, fingers at most FINGER_UM wide."""
    count = max(1, math.ceil(width / FINGER_UM - 1e-9))
    finger = max(0.42, math.ceil(width / count / GRID_UM - 1e-6) * GRID_UM)
    return count, round(finger, 3)


def stage_cells(cells):
    """The logic and clock buffer sizes of the [cells] tables, checked."""
    if not isinstance(cells, dict) or not all(isinstance(cells.get(name), dict) for name in ("logic", "clock_buffer")):
        raise SizesError("[cells.logic] or [cells.clock_buffer] missing; size the stage again from spec/stage.toml")
    return {"logic": dict(cells["logic"]), "clock_buffer": dict(cells["clock_buffer"])}


def capdac(result):
    """Both sides of the array: 16 DAC units and 4 CF units each, top plates on the summing nodes."""
    side = result["capacitors"]["unit_side_um"]
    devices = []
    for letter in ("P", "N"):
        devices += [Device(f"C{letter}{i}", "mim", {"c0": f"SUM{letter}", "c1": f"B{letter}{i}"}, side, side)
                    for i in range(UNITS)]
        devices += [Device(f"CF{letter}{i}", "mim", {"c0": f"SUM{letter}", "c1": f"F{letter}"}, side, side)
                    for i in range(FEEDBACK_UNITS)]
    return devices


def comparator(result, logic):
    """StrongARM behind two threshold capacitors a side, with a NOR latch on its buffered outputs."""
    size = result["comparator"]
    side, tap, reset = size["threshold_side_um"], size["tap_switch_um"], size["reset_switch_um"]
    gate = size["input_gate"]
    pfet = {"pfet_model": gate["pfet_model"], "pfet_length": gate["pfet_length_um"]}
    devices = [
        # Bottom plates: the input in phase 1, the threshold tap until phase 1 starts again. The
        # input gates carry the latch's kick while it fires, so they are as strong for their
        # capacitors as the MDAC's input gate is for Ceq, with low-VT pfets that still conduct
        # at the middle threshold at the slow and cold crossing (sizing, comparator.input_gate).
        *_fingered_gate("SIP", "bp", "VINP", "PHI1", "PHI1B", gate["nfet_width_um"], **pfet),
        *_fingered_gate("SIN", "bn", "VINN", "PHI1", "PHI1B", gate["nfet_width_um"], **pfet),
        *_gate("SRP", "bp", "REFP", "PHI1B", "PHI1", tap),
        *_gate("SRN", "bn", "REFN", "PHI1B", "PHI1", tap),

        # top plates on the latch inputs, reset to VCM in phase 2
        *_gate("SCP", "gp", "VCM", "PHI2", "PHI2B", reset),
        *_gate("SCN", "gn", "VCM", "PHI2", "PHI2B", reset),
    ]
    for letter, top, bottom in (("P", "gp", "bp"), ("N", "gn", "bn")):
        devices += [Device(f"C{letter}{i}", "mim", {"c0": top, "c1": bottom}, side, side)
                    for i in range(size["threshold_units"])]

    # It decides when PHI1E falls and resets when PHI2 rises, so the latch inputs are released at
    # the end of phase 2 with both sides in reset, whatever the last decision was. PHI1E and PHI2
    # are both low in either gap, so a latch armed in phase 1 and cleared in phase 2 tells them
    # apart: fired in the gap after phase 2, the latch pulled the threshold taps by 4 mV.
    devices += _nor("AR", "PHI2", "armedb", "armed", logic)
    devices += _nor("AB", "PHI1", "armed", "armedb", logic)
    devices += _nor("CK", "PHI1E", "armedb", "clk", logic)

    pair, latch_n, latch_p, tail, pull = (size[key] for key in ("pair", "latch_nfet", "latch_pfet", "tail", "reset_pfet"))
    count = size["pair_fingers"]
    finger = round(math.ceil(pair[0] / count / GRID_UM - 1e-6) * GRID_UM, 3)
    devices += [
        _nfet("MT", "tail", "clk", "VSS", *tail, role="tail"),
        _nfet("M1P", "p", "gp", "tail", finger, pair[1], count, role="pair"),
        _nfet("M1N", "q", "gn", "tail", finger, pair[1], count, role="pair"),
        _nfet("M2P", "x", "y", "p", *latch_n, role="latch"),
        _nfet("M2N", "y", "x", "q", *latch_n, role="latch"),
        _pfet("M3P", "x", "y", "VDD", *latch_p, role="latch"),
        _pfet("M3N", "y", "x", "VDD", *latch_p, role="latch"),
        _pfet("MRX", "x", "clk", "VDD", *pull, role="reset"),
        _pfet("MRY", "y", "clk", "VDD", *pull, role="reset"),
        _pfet("MRP", "p", "clk", "VDD", *pull, role="reset"),
        _pfet("MRQ", "q", "clk", "VDD", *pull, role="reset"),
    ]

    # Inverters first, because a latch gate on x and y would load them by the held decision
    # (a NAND latch there gave 9.8 mV of offset without mismatch). x falls when VINP wins.
    width, length = logic["nfet_width_um"], logic["length_um"]
    devices += _inverter("IX", "x", "xb", width, logic["pfet_width_um"], length)
    devices += _inverter("IY", "y", "yb", width, logic["pfet_width_um"], length)
    devices += _nor("LB", "xb", "D", "db", logic)
    devices += _nor("LD", "yb", "db", "D", logic)
    return devices


def _inverter(name, a, y, nfet_width, pfet_width, length):
    n_count, n_finger = _fingers(nfet_width)
    p_count, p_finger = _fingers(pfet_width)
    return [
        _nfet(f"{name}N", y, a, "VSS", n_finger, length, n_count, role="logic"),
        _pfet(f"{name}P", y, a, "VDD", p_finger, length, p_count, role="logic"),
    ]


def _nand(name, a, b, y, logic):
    n, p, length = logic["nfet_width_um"], logic["pfet_width_um"], logic["length_um"]
    return [
        _pfet(f"{name}PA", y, a, "VDD", p, length, role="logic"),
        _pfet(f"{name}PB", y, b, "VDD", p, length, role="logic"),
        _nfet(f"{name}NA", y, a, f"{name.lower()}m", n, length, role="logic"),
        _nfet(f"{name}NB", f"{name.lower()}m", b, "VSS", n, length, role="logic"),
    ]


def _nor(name, a, b, y, logic):
    n, p, length = logic["nfet_width_um"], logic["pfet_width_um"], logic["length_um"]
    return [
        _pfet(f"{name}PA", f"{name.lower()}m", a, "VDD", p, length, role="logic"),
        _pfet(f"{name}PB", y, b, f"{name.lower()}m", p, length, role="logic"),
        _nfet(f"{name}NA", y, a, "VSS", n, length, role="logic"),
        _nfet(f"{name}NB", y, b, "VSS", n, length, role="logic"),
    ]


def clock_buffers(buffer):
    """Inverter chains from the clock ports to the switch gates."""
    devices = []
    for name, output, source in CLOCK_CHAINS:
        widths = buffer.get(name)
        if not isinstance(widths, list) or not widths:
            raise SizesError(f"clock buffer {name}: no stage widths")

        # a complement needs an odd chain from a true clock, and so on
        flips = output.lower().endswith("b") != source.lower().endswith("b")
        if (len(widths) % 2 == 1) != flips:
            raise SizesError(f"clock buffer {name}: {len(widths)} stages from {source} give the wrong polarity")

        nodes = [source, *[f"{output}_{stage}" for stage in range(1, len(widths))], output]
        for stage, width in enumerate(widths):
            devices += _inverter(f"B{name.upper()}_{stage}", nodes[stage], nodes[stage + 1], width,
                                 width * buffer["pfet_ratio"], buffer["length_um"])
    return devices


def mdac(result, cells=None):
    """The MDAC: capdac, resamp, switches, select logic and the clock buffers."""
    cells = stage_cells(cells if cells is not None else result.get("stage"))
    logic, switch = cells["logic"], result["switches"]
    # the input gate of each side is shared out over its units
    gate_n = _fingers(switch["input"]["nfet_width_um"] / UNITS)
    gate_p = _fingers(switch["input"]["pfet_width_um"] / UNITS)
    high = switch["bottom plate to VREFP"]["width_um"]
    low = switch["bottom plate to VREFN"]["width_um"]
    summing = _fingers(switch["summing node to VCMI"]["width_um"])
    summing_p = _fingers(switch["summing node to VCMI"]["pfet_width_um"])

    # resamp's OUTP follows its INP, so CF of the P summing node closes from OUTN, which is
    # the stage's VOUTP: VOUTP - VOUTN = gA (Vin - sum Delta_i x_i)
    nets = {"SUMP": "sump", "SUMN": "sumn", "FP": "VOUTP", "FN": "VOUTN", "VSS": "VSS"}
    nets.update({f"B{letter}{i}": f"b{letter.lower()}{i}" for letter in "PN" for i in range(UNITS)})
    devices = [
        cell("capdac", "capdac", nets),
        cell("resamp", "resamp", {"INP": "sump", "INN": "sumn", "OUTP": "VOUTN", "OUTN": "VOUTP", "VCM": "VCM",
                                  "IBIAS": "IBIAS", "PHI1": "PHI1D", "PHI2": "PHI2D", "VDD": "VDD", "VSS": "VSS"}),
    ]

    # summing nodes to VCMI, opened early for bottom-plate sampling
    for letter in "PN":
        devices += [
            _nfet(f"SS{letter}", f"sum{letter.lower()}", "PHI1ED", "VCMI", summing[1], SWITCH_LENGTH, summing[0],
                  role="switch"),
            _pfet(f"SS{letter}P", f"sum{letter.lower()}", "phi1eb", "VCMI", summing_p[1], SWITCH_LENGTH, summing_p[0],
                  role="switch"),
        ]

    # Unit i of the N side takes the complement of X_i, so the two sides always go to
    # opposite references; with the same select on both the DAC would cancel.
    for i in range(UNITS):
        devices += _inverter(f"IX{i}", f"X{i}", f"xb{i}", logic["nfet_width_um"], logic["pfet_width_um"],
                             logic["length_um"])
        for letter, select, source in (("P", f"X{i}", "VINP"), ("N", f"xb{i}", "VINN")):
            plate, up, down = f"b{letter.lower()}{i}", f"h{letter.lower()}{i}", f"l{letter.lower()}{i}"
            devices += [
                _nfet(f"SI{letter}{i}N", source, "PHI1D", plate, gate_n[1], SWITCH_LENGTH, gate_n[0], role="switch"),
                _pfet(f"SI{letter}{i}P", source, "PHI1B", plate, gate_p[1], SWITCH_LENGTH, gate_p[0], role="switch"),
                _pfet(f"SH{letter}{i}", plate, up, "VREFP", high, SWITCH_LENGTH, role="switch"),
                _nfet(f"SL{letter}{i}", plate, down, "VREFN", low, SWITCH_LENGTH, role="switch"),
            ]
            devices += _nand(f"NA{letter}{i}", "PHI2D", select, up, logic)
            devices += _nor(f"NO{letter}{i}", "PHI2B", select, down, logic)

    return devices + clock_buffers(cells["clock_buffer"])


def ladder_tap(index, segments):
    """Net of a ladder tap counted in segments up from VREFN."""
    if index == 0:
        return "VREFN"
    return "VREFP" if index == segments else f"tap{index}"


def subadc(result):
    """The threshold ladder and the row of comparators, comparator k deciding D(k-1)."""
    ladder = result.get("ladder")
    if not isinstance(ladder, dict) or not all(key in ladder for key in ("segments", "segment_length_um", "taps")):
        raise SizesError("no sized ladder (segments, segment_length_um, taps); size the stage again")
    segments, taps = ladder["segments"], ladder["taps"]
    if len(taps) != COMPARATORS or sorted(k for k, _, _ in taps) != list(range(1, COMPARATORS + 1)):
        raise SizesError(f"the ladder has {len(taps)} thresholds, but the sub-ADC has {COMPARATORS} comparators")
    devices = [Device(f"R{j}", "res", {"P": ladder_tap(j, segments), "M": ladder_tap(j + 1, segments), "B": "VSS"},
                      0.35, ladder["segment_length_um"]) for j in range(segments)]
    for k, p_tap, n_tap in taps:
        if not (0 <= p_tap <= segments and 0 <= n_tap <= segments):
            raise SizesError(f"threshold {k}: taps {p_tap} and {n_tap} lie outside a ladder of {segments} segments")
        devices.append(cell("comparator", f"c{k}", {
            "VINP": "VINP", "VINN": "VINN", "REFP": ladder_tap(p_tap, segments), "REFN": ladder_tap(n_tap, segments),
            "VCM": "VCM", "PHI1": "PHI1", "PHI1B": "PHI1B", "PHI1E": "PHI1E", "PHI2": "PHI2", "PHI2B": "PHI2B",
            "D": f"D{k - 1}", "VDD": "VDD", "VSS": "VSS"}))
    return devices


def stage(result):
    """mdac and subadc side by side, the sub-ADC clocked from the MDAC's buffers."""
    shared = ["VINP", "VINN", "VREFP", "VREFN", "VCM", "VDD", "VSS"]
    mdac_nets = {port: port for port, _ in MDAC_PORTS}
    subadc_nets = {name: name for name in shared + DECISIONS} | {
        "PHI1": "PHI1D", "PHI1B": "PHI1B", "PHI1E": "PHI1ED", "PHI2": "PHI2D", "PHI2B": "PHI2B"}
    return [cell("mdac", "mdac", mdac_nets), cell("subadc", "subadc", subadc_nets)]


def cell(name, instance, nets):
    """An instance of one of our own cells; nets maps each of its ports to a net."""
    ports = [port for port, _ in CELLS[name]["ports"]]
    if sorted(nets) != sorted(ports):
        raise SizesError(f"{instance}: the nets {sorted(nets)} do not match the ports of {name}")
    return Device(instance, "cell", {port: nets[port] for port in ports}, extra={"cell": name})


def spice_line(device):
    """One device line as xschem writes it for LVS."""
    if device.kind == "cell":
        return f"X{device.name} {' '.join(device.pins.values())} {device.extra['cell']}"
    if device.kind in ("nfet", "pfet"):
        pins = " ".join(device.pins[p] for p in ("D", "G", "S", "B"))
        return (f"X{device.name} {pins} sky130_fd_pr__{device.kit_model} "
                f"L={device.length:g} W={device.total_width:g} nf={device.fingers} m=1")
    if device.kind == "mim":
        return (f"X{device.name} {device.pins['c0']} {device.pins['c1']} sky130_fd_pr__cap_mim_m3_1 "
                f"W={device.width:g} L={device.length:g} m=1")
    return (f"X{device.name} {device.pins['P']} {device.pins['M']} {device.pins['B']} "
            f"sky130_fd_pr__res_high_po_0p35 L={device.length:g} mult=1 m=1")


def subcircuits(name, result, written=None):
    """SPICE text of a cell and of every cell it instantiates, each once, lowest first."""
    written = set() if written is None else written
    if name not in CELLS:
        raise SizesError(f"no cell named {name}")
    ports = [port for port, _ in CELLS[name]["ports"]]
    devices = CELLS[name]["devices"](result)
    blocks = []
    for device in devices:
        if device.kind != "cell":
            continue
        below = device.extra["cell"]
        expected = [port for port, _ in CELLS[below]["ports"]] if below in CELLS else None
        if list(device.pins) != expected:
            raise SizesError(f"{name}: instance {device.name} does not match the ports of {below}")
        if below not in written:
            blocks.append(subcircuits(below, result, written))
    written.add(name)
    lines = [f".subckt {name} {' '.join(ports)}", *(spice_line(device) for device in devices), ".ends"]
    return "\n".join([*blocks, "\n".join(lines)])


# Every cell that the tool emits, in the order a netlist needs them: its ports and
# the function that gives its devices from the whole sizing result.
CELLS = {
    "resamp": {"ports": RESAMP_PORTS, "devices": lambda result: resamp(result["resamp"])},
    "capdac": {"ports": CAPDAC_PORTS, "devices": capdac},
    "comparator": {"ports": COMPARATOR_PORTS, "devices": lambda result: comparator(result, result["stage"]["logic"])},
    "mdac": {"ports": MDAC_PORTS, "devices": lambda result: mdac(result)},
    "subadc": {"ports": SUBADC_PORTS, "devices": subadc},
    "stage": {"ports": STAGE_PORTS, "devices": stage},
}
