"""Device lists of the cells, shared by the schematic emitter and the layouts."""

from dataclasses import dataclass, field
import json
from pathlib import Path
import tomllib

SIZES = Path("build/sizing/stage.json")
SWITCH_LENGTH = 0.15

RESAMP_PORTS = [
    ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
    ("VCM", "in"), ("IBIAS", "in"), ("PHI1", "in"), ("PHI2", "in"),
    ("VDD", "inout"), ("VSS", "inout"),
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

    @property
    def total_width(self):
        return round(self.width * self.fingers, 4)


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


def _pfet(name, d, g, s, width, length, fingers=1, role=""):
    return Device(name, "pfet", {"D": d, "G": g, "S": s, "B": "VDD"}, width, length, fingers, role)


def _gate(name, a, b, clock, clock_bar, width):
    """Transmission gate as its two devices, the PMOS twice as wide."""
    return [
        _nfet(f"{name}N", a, clock, b, width, SWITCH_LENGTH, role="switch"),
        _pfet(f"{name}P", a, clock_bar, b, 2 * width, SWITCH_LENGTH, role="switch"),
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
        return (f"X{device.name} {pins} sky130_fd_pr__{device.kind}_01v8 "
                f"L={device.length:g} W={device.total_width:g} nf={device.fingers} m=1")
    if device.kind == "mim":
        return (f"X{device.name} {device.pins['c0']} {device.pins['c1']} sky130_fd_pr__cap_mim_m3_1 "
                f"W={device.width:g} L={device.length:g} m=1")
    return (f"X{device.name} {device.pins['P']} {device.pins['M']} {device.pins['B']} "
            f"sky130_fd_pr__res_high_po_0p35 L={device.length:g} mult=1 m=1")


# Every cell that the tool emits, in the order a netlist needs them: its ports and
# the function that gives its devices from the whole sizing result.
CELLS = {
    "resamp": {"ports": RESAMP_PORTS, "devices": lambda result: resamp(result["resamp"])},
}
