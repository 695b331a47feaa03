"""Guard-ring part of vetstage check-layout."""

import klayout.db as db
import pytest

from vetstage import cli
from vetstage.layout import check, primitives


def _write(tmp_path, gap=0.0, outside=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("resamp")
    device = primitives.mos(cell, "n", 2.0, 0.5, fingers=2, x=0.0, y=0.0)
    primitives.ring(cell, device.box)
    if outside:
        primitives.mos(cell, "n", 1.0, 0.5, x=device.box.right + 5.0, y=0.0)
    if gap:
        # cut through the ring's bottom side, every layer
        box = db.DBox(device.box.center().x, device.box.bottom - 5.0,
                      device.box.center().x + gap, device.box.bottom - 0.01)
        for layer in (primitives.TAP, primitives.PSDM, primitives.LI1, primitives.MET1, primitives.LICON1, primitives.MCON):
            index = layout.layer(*layer)
            region = db.Region(cell.shapes(index)) - db.Region(box.to_itype(layout.dbu))
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)
    path = tmp_path / "resamp.gds"
    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path):
    assert check.check(_write(tmp_path), "resamp")["guard_ring"].holes() == 1


def test_smallest_gap_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="guard ring open"):
        check.check(_write(tmp_path, gap=0.005), "resamp")


def test_device_outside_ring_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="guard ring open"):
        check.check(_write(tmp_path, outside=True), "resamp")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="no such GDS"):
        check.check(tmp_path / "absent.gds", "resamp")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "resamp.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 40)
    with pytest.raises(check.LayoutError, match="unreadable"):
        check.check(path, "resamp")


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(check.LayoutError, match="no cell named"):
        check.check(_write(tmp_path), "comparator")


def test_command_exit_codes(tmp_path, capsys):
    assert cli.main(["check-layout", str(_write(tmp_path))]) == 0
    assert cli.main(["check-layout", str(_write(tmp_path, gap=0.005))]) == 1
    assert "guard ring open" in capsys.readouterr().err
