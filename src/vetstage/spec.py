"""Reads the architecture choices and the locked limits."""

from dataclasses import dataclass
from pathlib import Path
import tomllib

SPEC = Path("spec/stage.toml")
LIMITS = Path("signoff/stage.limits.toml")
KITS = ("sky130",)

# rows of the specification that the tool reads, and the bound it takes
NEEDED = {"dc_gain": "min", "settling": "max", "supply_current": "max", "noise": "max", "comparator_offset": "max",
          "sndr": "min"}


class SpecError(Exception):
    pass


@dataclass
class Spec:
    arch: dict
    limits: dict
    corners: list

    def __getitem__(self, section):
        return self.arch[section]

    @property
    def kit(self):
        return self.arch["kit"]

    def corner(self, name):
        for corner in self.corners:
            if corner["name"] == name:
                return corner
        raise SpecError(f"no corner named {name}")


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{what} {path} is not valid TOML: {error}") from None


def load(spec_path=SPEC, limits_path=LIMITS):
    arch = _read(spec_path, "specification")
    table = _read(limits_path, "limits file")

    for section in ("converter", "supply", "stage", "timing", "sizing", "calibration", "budget", "cells"):
        if not isinstance(arch.get(section), dict):
            raise SpecError(f"{spec_path}: section [{section}] missing")
    kit = arch.get("kit")
    if kit not in KITS or table.get("kit") != kit:
        raise SpecError(f"unknown or mismatched process kit {kit!r} (limits file: {table.get('kit')!r}); known: {', '.join(KITS)}")

    rows = {row.get("name"): row for row in table.get("spec", [])}
    limits = {}
    for name, bound in NEEDED.items():
        row = rows.get(name)
        if row is None or not isinstance(row.get(bound), (int, float)):
            raise SpecError(f"{limits_path}: the tool needs row {name} with a {bound} bound")
        limits[name] = float(row[bound])
    corners = table.get("corner", [])
    if not corners:
        raise SpecError(f"{limits_path}: no [[corner]] entries")
    return Spec(arch, limits, corners)
