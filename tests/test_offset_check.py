"""Row 5's offset sigma against the prediction of sizing rule 3."""

import json

import pytest

from vetstage import cli
from vetstage.benches import offset

HEADER = "row,where,value,unit,netlist\n"


def _values(tmp_path, offsets, corner="tt", extra=""):
    lines = [f"comparator_offset,{corner} sample {index},{value},mV,schematic" for index, value in enumerate(offsets, 1)]
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "settling,tt,0.0003,%,schematic\n" + "\n".join(lines) + "\n" + extra)
    return path


def _sizes(tmp_path, predicted_mv):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"comparator": {"predicted_offset_v": predicted_mv / 1000}}))
    return path


def test_sigma_by_hand():
    # deviations of -2, 0, 2 about 10: sum of squares 8 over 2
    assert offset.sigma([8.0, 10.0, 12.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("ratio, agree", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False), (2.0, False), (0.5, False)])
def test_ratio_either_way(ratio, agree):
    assert offset.compare(6.0, 6.0 * ratio) == (pytest.approx(ratio), agree)


def test_check_reads_the_samples_of_its_corner(tmp_path):
    values = _values(tmp_path, [8.0, 10.0, 12.0], extra="comparator_offset,ss sample 1,99,mV,schematic\n")
    report = offset.check(_sizes(tmp_path, 2.0), values, tmp_path / "check.json", samples=3)
    assert report["measured_sigma_mv"] == pytest.approx(2.0)
    assert report["measured_mean_mv"] == pytest.approx(10.0)
    assert report["agree"]


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="2 samples"):
        offset.read_offsets(_values(tmp_path, [1.0, 2.0]), samples=3)


def test_a_garbled_value_fails(tmp_path):
    path = _values(tmp_path, [1.0, 2.0], extra="comparator_offset,tt sample 3,n/a,mV,schematic\n")
    with pytest.raises(offset.OffsetError, match="no number"):
        offset.read_offsets(path, samples=3)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="not found"):
        offset.read_offsets(tmp_path / "values.csv")


def test_a_table_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("something else\n1,2\n")
    with pytest.raises(offset.OffsetError, match="not a values table"):
        offset.read_offsets(path)


def test_command_fails_outside_the_tolerance(tmp_path):
    values = _values(tmp_path, [8.0, 10.0, 12.0])
    arguments = ["offset-check", "--sizes", str(_sizes(tmp_path, 1.0)), "--values", str(values),
                 "--out", str(tmp_path / "check.json"), "--samples", "3"]
    with pytest.raises(SystemExit, match="outside"):
        cli.main(arguments)
    arguments[2] = str(_sizes(tmp_path, 2.0))
    cli.main(arguments)
