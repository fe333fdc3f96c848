"""Kit and ngspice access"""

import os
import re
import selectors
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "osdi"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]@:-]*)\s*=\s*({NUMBER})\s*$", re.M)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open input file|no such command|could not find a valid modelname|"
                        r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


def shown(path):
    """A path as the project names it, from its root where it lies inside"""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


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
    return fill_text(Path(template).read_text(), Path(template).name, **fields)


def fill_text(text, name, **fields):
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{name} kept unfilled fields {' '.join(left)}")
    return text


class Session:
    """One ngspice in pipe mode in its own folder, with one thread, for a series of runs on one circuit that
    it reads once. Every command's output goes to the log; an error line, a lost ngspice or a command past
    the time-out raises SimulationError."""

    MARK = "rigyro_session_mark"

    def __init__(self, folder, circuit_text, name="session", timeout=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout = timeout
        self.log_path = self.folder / f"{name}.log"
        self.process = None
        self.stuck = False

        # write the start-up file and the circuit
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(circuit_text)
        env = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1",
                   OPENBLAS_NUM_THREADS="1")

        # start ngspice and read the circuit
        self.log = open(self.log_path, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0)
        except FileNotFoundError:
            self.log.close()
            raise SimulationError("ngspice is not on PATH") from None
        self.pending = b""
        try:
            self.command(f"source {self.deck.name}")
        except SimulationError:
            self.close()
            raise

    def command(self, text):
        """Send lines and wait until ngspice has done them; return what it printed"""
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n".encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice has stopped; see {self.log_path}") from None

        # read up to the mark, within the time-out
        lines = []
        deadline = time.monotonic() + self.timeout
        with selectors.DefaultSelector() as selector:
            selector.register(self.process.stdout, selectors.EVENT_READ)
            while True:
                while b"\n" not in self.pending:
                    left = deadline - time.monotonic()
                    if left <= 0 or not selector.select(left):
                        self.log.write("".join(lines))
                        self.stuck = True
                        raise SimulationError(f"ngspice ran past {self.timeout} s on {text.splitlines()[0]!r}; "
                                              f"see {self.log_path}")
                    chunk = os.read(self.process.stdout.fileno(), 65536)
                    if not chunk:
                        self.log.write("".join(lines))
                        raise SimulationError(f"ngspice stopped during {text.splitlines()[0]!r}; see {self.log_path}")
                    self.pending += chunk
                line, self.pending = self.pending.split(b"\n", 1)
                line = line.decode(errors="replace")
                if line.strip() == self.MARK:
                    break
                lines.append(line + "\n")
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()

        # refuse a command with errors
        bad = [m.group(0).strip() for m in ERROR_LINE.finditer(output)]
        if bad:
            raise SimulationError(f"ngspice failed on {self.deck}: {'; '.join(bad[:3])}; see {self.log_path}")
        return output

    def close(self):
        # stop a busy ngspice at once, and let an idle one quit
        if self.process and self.stuck:
            self.process.kill()
        if self.process and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if self.process:
            self.process.stdout.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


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

    # Drop a last row that repeats the time before it. ngspice writes the final point twice when its last
    # step is shorter than the printed digits can show.
    if len(table) > rows_min and table[-1, 0] == table[-2, 0]:
        table = table[:-1]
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
