"""Row 5's offset sigma against the prediction of sizing rule 3."""

import json

import pytest

from vetstage import cli
from vetstage.benches import offset


def _runs(tmp_path, offsets, corner="tt", line="offset_mv = {value}"):
    runs = tmp_path / "offset"
    for index, value in enumerate(offsets, 1):
        folder = runs / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"decision_0 = 1.8\n{line.format(value=value)}\ndecision_ns = 5.1\n")
    (runs / corner).mkdir(parents=True, exist_ok=True)
    return runs


def _sizes(tmp_path, predicted_mv, corner="tt"):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"comparator": {"corners": {corner: {"offset_v": predicted_mv / 1000}}}}))
    return path


def test_sigma_by_hand():
    # deviations of -2, 0, 2 about 10: sum of squares 8 over 2
    assert offset.sigma([8.0, 10.0, 12.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("ratio, agree", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False), (2.0, False), (0.5, False)])
def test_ratio_either_way(ratio, agree):
    assert offset.compare(6.0, 6.0 * ratio) == (pytest.approx(ratio), agree)


def test_check_reads_the_samples_of_its_corner(tmp_path):
    runs = _runs(tmp_path, [8.0, 10.0, 12.0])
    _runs(tmp_path / "other", [99.0, -99.0, 0.0], corner="ss")
    report = offset.check(_sizes(tmp_path, 2.0), runs, tmp_path / "check.json", samples=3)
    assert report["measured_sigma_mv"] == pytest.approx(2.0)
    assert report["measured_mean_mv"] == pytest.approx(10.0)
    assert report["agree"]


def test_the_prediction_of_another_corner_is_not_taken(tmp_path):
    with pytest.raises(offset.OffsetError, match="at tt"):
        offset.check(_sizes(tmp_path, 2.0, corner="ss"), _runs(tmp_path, [8.0, 10.0, 12.0]), tmp_path / "check.json", samples=3)


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="2 of 3 samples"):
        offset.read_offsets(_runs(tmp_path, [1.0, 2.0]), samples=3)


def test_an_extra_sample_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="more than 2"):
        offset.read_offsets(_runs(tmp_path, [1.0, 2.0, 3.0]), samples=2)


@pytest.mark.parametrize("line", ["offset_mv = n/a", "offset_mv = nan", "offset_mv = {value} mV", "no figure here"])
def test_a_garbled_log_fails(tmp_path, line):
    with pytest.raises(offset.OffsetError):
        offset.read_offsets(_runs(tmp_path, [1.0, 2.0], line=line), samples=2)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(offset.OffsetError, match="not found"):
        offset.read_offsets(tmp_path / "offset")


def test_command_fails_outside_the_tolerance(tmp_path):
    runs = _runs(tmp_path, [8.0, 10.0, 12.0])
    arguments = ["offset-check", "--sizes", str(_sizes(tmp_path, 1.0)), "--runs", str(runs),
                 "--out", str(tmp_path / "check.json"), "--samples", "3"]
    with pytest.raises(SystemExit, match="outside"):
        cli.main(arguments)
    arguments[2] = str(_sizes(tmp_path, 2.0))
    cli.main(arguments)
