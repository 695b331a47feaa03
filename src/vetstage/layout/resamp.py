"""Layout of the residue amplifier resamp."""

from math import ceil

from vetstage import netlists
from vetstage.layout.builder import CHANNEL, Builder, substrate
from vetstage.layout.route import PITCH

# Rows from the bottom, devices from the left. A pair of names is one row of
# fingers interdigitated ABBA with a dummy at each end.
ROWS = [
    ("n", ["MTA", "MT", "MTB", "MNR"]),
    ("n", ["MNS", "MA1", "MB1", ("M1P", "M1N"), "MB2", "MA2", "MB0"]),
    ("n", ["RZP", "S1N", "S2N", "S3N", "S4N", "I1N", "M6P", "SO", "SHN", "M6N", "I2N",
           "S5N", "S6N", "S7N", "S8N", "RZN"]),
    ("p", ["S1P", "S2P", "S3P", "S4P", "I1P", "M7P", "M3P", "MPB", "MPC", "MPR", "SHP",
           "M3N", "M7N", "I2P", "S5P", "S6P", "S7P", "S8P"]),
]
CAPS = ["CSP", "CMP", "CCP", "CCN", "CMN", "CSN"]
PORTS = {
    "left": ["VSS", "IBIAS", "VCM", "INP", "INN", "PHI1", "PHI2", "VDD"],
    "right": ["OUTN", "OUTP"],
}


def draw(devices=None):
    """The resamp cell drawn and wired from the device list."""
    devices = devices if devices is not None else netlists.resamp()
    ports = sorted(name for names in PORTS.values() for name in names)
    if ports != sorted(name for name, _ in netlists.RESAMP_PORTS):
        raise ValueError(f"PORTS places {ports}, not the ports of resamp")
    builder = Builder(devices, "resamp")

    # transistor rows, centred on x = 0
    base = 0
    for kind, items in ROWS:
        columns, (left, right) = builder.columns(items)
        shift = round(-(left + right) / 2 / PITCH)
        builder.row(kind, items, [column + shift for column in columns], base)
        base = ceil((builder.cell.bbox().top + CHANNEL + 990) / PITCH)

    # capacitors
    exit_row = base
    columns, (left, right) = builder.cap_columns(CAPS)
    shift = round(-(left + right) / 2 / PITCH)
    for name, column in zip(CAPS, columns):
        builder.capacitor(builder.devices[name], column + shift, exit_row)
    if builder.missing():
        raise ValueError(f"devices without a place: {builder.missing()}")

    # guard ring, ports and wires
    ring_pin = builder.guard(substrate(devices))
    _, bottom, _, _ = builder.frame
    builder.ports(ring_pin, {"left": (PORTS["left"], bottom + 3, exit_row - 3),
                             "right": (PORTS["right"], exit_row - 12, exit_row - 3)})
    builder.check_pins()
    builder.wire()
    return builder.layout


def write(path, devices=None):
    layout = draw(devices)
    layout.write(str(path))
    return path
