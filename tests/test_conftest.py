"""Reading listed misses from the pending list."""

import conftest


def test_rows_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        "# comment\n"
        "vetstage:test:tests/test_a.py::test_one   gain sweep misses at +1 %\n"
        "vetstage:test:*                          a wildcard names no test\n"
        "stage:spec:sndr*                         not built yet\n")
    assert conftest.listed_misses(pending) == {"tests/test_a.py::test_one": "gain sweep misses at +1 %"}


def test_missing_pending_fails(tmp_path):
    try:
        conftest.listed_misses(tmp_path / "absent")
    except FileNotFoundError:
        return
    raise AssertionError("a missing pending list was read as empty")
