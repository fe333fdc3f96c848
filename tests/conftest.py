"""Listed misses from signoff/pending"""

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_misses(path=PENDING):
    """Each 'tests:' row of the pending list: test id and reason"""
    misses = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        text = line.split("#", 1)[0].strip() if line.lstrip().startswith("#") else line.strip()
        if not text or not text.startswith("tests:"):
            continue
        parts = text.split(None, 1)
        key = parts[0][len("tests:"):]
        if key == "*":
            continue
        if len(parts) < 2:
            raise pytest.UsageError(f"{path}:{number}: the row for {key} gives no reason")
        misses[key] = parts[1]
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    found = set()
    for item in items:
        name = item.nodeid.removeprefix("tests/")
        for key in (item.nodeid, name):
            if key in misses:
                item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[key]}"))
                found.add(key)

    # refuse a listed miss whose file is gone, or whose test is gone from a collected file
    collected = {item.nodeid.split("::")[0].removeprefix("tests/") for item in items}
    for key in sorted(set(misses) - found):
        file = key.split("::")[0].removeprefix("tests/")
        if not (PENDING.parent.parent / "tests" / file).exists():
            raise pytest.UsageError(f"signoff/pending lists {key}, but tests/{file} does not exist")
        if file in collected:
            raise pytest.UsageError(f"signoff/pending lists {key}, but no such test was collected")
