"""Listed misses: a test named in a vetstage:test: row of signoff/pending still runs, as an expected failure."""

from pathlib import Path

import pytest

# before any test module loads numpy, so that its BLAS keeps to one thread (vetstage/__init__.py)
import vetstage  # noqa: F401

PENDING = Path(__file__).parent.parent / "signoff" / "pending"


def listed_misses(path=PENDING):
    misses = {}
    for line in path.read_text().splitlines():
        if not line.startswith("vetstage:test:"):
            continue
        key, _, reason = line.partition(" ")
        test = key.removeprefix("vetstage:test:")
        if "*" not in test:
            misses[test] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        reason = misses.get(item.nodeid)
        if reason is not None:
            # strict, so a listed case that starts to pass fails until its row is removed
            item.add_marker(pytest.mark.xfail(reason=reason, strict=True))
