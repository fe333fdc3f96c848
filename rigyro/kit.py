"""Kit and ngspice access"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "osdi"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]@:-]*)\s*=\s*({NUMBER})\s*$", re.M)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open input file|no such command|could not find a valid modelname|"
                        r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable result"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typ"
    cap: str = "typ"
    vdd: float = 1.2


CORNERS = {
    "tt": Corner("tt", "tt", 27),
    "slow_hot": Corner("slow_hot", "ss", 85, "wcs", "wcs"),
    "fast_cold": Corner("fast_cold", "ff", 0, "bcs", "bcs"),
}


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner '{name}': choose one of {', '.join(CORNERS)}")
    return CORNERS[name]


def header(which, seed=None):
    """Model, temperature and supply lines of one corner, for the project's own runs"""
    c = corner(which) if isinstance(which, str) else which
    mismatch = "_mismatch" if seed is not None else ""
    lines = [
        f".lib cornerMOSlv.lib mos_{c.process}{mismatch}",
        f".lib cornerRES.lib res_{c.res}{mismatch}",
        f".lib cornerCAP.lib cap_{c.cap}{mismatch}",
        f".option seed={seed or 1}",
        f".temp {c.temp}",
        f".param vdd={c.vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath {MODELS} )"]
    lines += [f"osdi '{path}'" for path in sorted(OSDI.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def ngspice(deck_text, folder, name="run", timeout=600):
    """Run one deck in its own folder with one thread; return the log text and the name = value figures"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # write the start-up file beside the deck
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    # run ngspice
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    # refuse a run with errors
    bad = [m.group(0).strip() for m in ERROR_LINE.finditer(log)]
    if done.returncode or bad:
        detail = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return log, values(log)


def fill(template, **fields):
    """A deck template with its @NAME@ fields filled; a field left over is an error"""
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{Path(template).name} kept unfilled fields {' '.join(left)}")
    return text


def read_columns(path, names, rows_min, error=SimulationError, falling=False):
    """A wrdata file with its vector names on the first line, read strictly into an array whose first
    column (time, frequency or a swept source) rises on every row, or falls where falling is set; each fault
    raises error"""
    path = Path(path)
    if not path.exists():
        raise error(f"ngspice wrote no data file {path}")
    lines = path.read_text().split("\n")
    if lines[0].split()[1:] != list(names):
        raise error(f"{path}: unexpected columns {lines[0]!r}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names) + 1:
            raise error(f"{path}:{number}: {len(row)} values on a row of {len(names) + 1}")
    try:
        table = np.array([[float(x) for x in row] for row in rows])
    except ValueError as problem:
        raise error(f"{path}: an unreadable line ({problem})") from None
    if len(table) < rows_min:
        raise error(f"{path}: {len(table)} rows, too few to judge")
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: a value is not finite")
    steps = np.diff(table[:, 0]) * (-1 if falling else 1)
    if np.any(steps <= 0):
        raise error(f"{path}: the first column does not {'fall' if falling else 'rise'} on every row")
    return table


def values(log):
    """The figures a log prints as name = number"""
    found = {}
    for match in VALUE_LINE.finditer(log):
        found[match.group(1).lower()] = float(match.group(2))
    return found
