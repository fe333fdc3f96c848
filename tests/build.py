"""Built views that the tests read"""

import json
from pathlib import Path

import pytest

from rigyro import kit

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


def corner_headers(folder):
    """A model header for each corner, written into folder"""
    headers = {}
    for corner in kit.CORNERS:
        headers[corner] = Path(folder) / f"header_{corner}.spice"
        headers[corner].write_text(kit.header(corner))
    return headers
