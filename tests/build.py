"""Built views that the tests read"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import re

from rigyro import blocks, fai_ac, kit, tables

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "fai.json"
NETLIST = ROOT / "build" / "spice" / "fai.spice"
GDS = ROOT / "build" / "gds" / "fai.gds"
TABLES = ROOT / "build" / "tables"
KIT_MODELS = {blocks.NMOS, blocks.PMOS, blocks.RPPD, blocks.CMIM}


SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED")


def trim_command(mode, header, netlist, folder, corner="tt"):
    """One mode of python3 -m rigyro.trim, run as signoff runs it at one corner without mismatch"""
    env = {key: value for key, value in os.environ.items() if key not in SIGNOFF_VARIABLES}
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, "-m", "rigyro.trim", mode], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def built(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first", pytrace=False)
    return path


def sizing():
    return json.loads(built(SIZING).read_text())


def bench(record):
    """The fai_ac settings of a record: bias, frequency, target L, coarse code and port sink"""
    return fai_ac.settings(record)


def corner_headers(folder):
    """A model header for each corner, written into folder"""
    headers = {}
    for corner in kit.CORNERS:
        headers[corner] = Path(folder) / f"header_{corner}.spice"
        headers[corner].write_text(kit.header(corner))
    return headers


def tables_at(corner="tt"):
    """The built device tables of one corner"""
    built(tables.table_path(TABLES, blocks.NMOS, corner))
    return tables.load(TABLES, corner)


def cell_files(block, folder, corner="tt"):
    """A cell's netlist and a corner's model header, written into folder"""
    folder = Path(folder)
    header, netlist = folder / "header.spice", folder / "fai.spice"
    header.write_text(kit.header(corner))
    netlist.write_text(block.spice())
    return folder, header, netlist


def assert_kit_cell(block, pins):
    """Every device a kit model, every netlist line a subcircuit call, no multiplier, the pins in order"""
    assert {d.model for d in block.devices} <= KIT_MODELS
    text = block.spice()
    assert f".subckt fai {pins}" in text
    assert not re.search(r"\bm\s*=", text)
    body = [line for line in text.split("\n") if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert body and all(line.startswith("X") for line in body)
