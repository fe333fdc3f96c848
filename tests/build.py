"""Built views that the tests read"""

import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "fai.json"
NETLIST = ROOT / "build" / "spice" / "fai.spice"
GDS = ROOT / "build" / "gds" / "fai.gds"


def built(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first", pytrace=False)
    return path


def sizing():
    return json.loads(built(SIZING).read_text())
