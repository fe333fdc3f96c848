"""FAI small-signal bench and figures"""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import equations, fit
from .kit import SimulationError, fill, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fai_ac.sp"
COLUMNS = ("gm1r", "gm1i", "gm2r", "gm2i", "y1r", "y1i", "y2r", "y2i", "zr", "zi",
           "gc1r", "gc1i", "gc2r", "gc2i", "yc1r", "yc1i", "yc2r", "yc2i")


class BenchError(RuntimeError):
    """A bench run whose figures cannot be trusted"""


@dataclass(frozen=True)
class Code:
    """A coarse code of a cell, C0 the least significant of its bits"""
    value: int
    bits: int

    def __post_init__(self):
        for name in ("value", "bits"):
            if not isinstance(getattr(self, name), int) or isinstance(getattr(self, name), bool):
                raise BenchError(f"coarse code {name} {getattr(self, name)!r} is not a whole number")
        if not 1 <= self.bits <= 8 or not 0 <= self.value < 2 ** self.bits:
            raise BenchError(f"coarse code {self.value!r} is not a code of {self.bits!r} bits")

    def __str__(self):
        return f"{self.value:0{self.bits}b}"


def coarse_bits(record):
    """The number of coarse bits of a sized cell, from its levels, or None for a cell without a code"""
    code = record.get("code")
    if not code:
        return None
    try:
        count = len(code["levels"])
    except (KeyError, TypeError) as error:
        raise BenchError(f"the record's coarse code gives no levels ({error})") from None
    bits = count.bit_length() - 1
    if count < 2 or 2 ** bits != count:
        raise BenchError(f"the record's coarse code has {count} levels, not a power of two")
    return bits


def middle_code(record):
    """The code a cell is sized and signed off at: the middle one, its top bit alone set"""
    bits = coarse_bits(record)
    return None if bits is None else Code(2 ** (bits - 1), bits)


def extreme_codes(record):
    """The lowest and the highest coarse code of a cell, or (None,) for a cell without a code"""
    bits = coarse_bits(record)
    return (None,) if bits is None else (Code(0, bits), Code(2 ** bits - 1, bits))


def code_pins(code):
    """Extra pins of a cell with a coarse code, or none"""
    return "" if code is None else "".join(f" CB{k}" for k in range(code.bits))


def code_sources(code):
    """Sources that set the coarse bits to a code"""
    if code is None:
        return ""
    if not isinstance(code, Code):
        raise BenchError(f"coarse code {code!r} is not a Code of the cell")
    return "\n".join(f"Vcb{k} CB{k} 0 {{vdd * {(code.value >> k) & 1}}}" for k in range(code.bits))


def port_sinks(ports, sink_a):
    """DC current sinks out of each port node, the share of the VCO pair's current"""
    if sink_a < 0:
        raise BenchError(f"a port sink of {sink_a} A is negative")
    if not sink_a:
        return ""
    return "\n".join(f"Isink{node} {node} 0 dc {sink_a:.6g}" for node in ports)


def deck(header, netlist, ibias_a, data, f_start, f_stop, points=60, code=None, sink_a=0.0):
    ports = [f"{side}{k}" for k in range(1, 6) for side in ("P", "N")]
    return fill(DECK, HEADER=header, NETLIST=netlist, IBIAS=f"{ibias_a:.6g}", DATA=data,
                FSTART=f"{f_start:.6g}", FSTOP=f"{f_stop:.6g}", POINTS=str(points), PINS=code_pins(code),
                CODE=code_sources(code), SINKS=port_sinks(ports, sink_a))


def read_data(path):
    """The frequency column and the complex vectors that the deck wrote"""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"ngspice wrote no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[1:] != list(COLUMNS):
        raise BenchError(f"{path}: unexpected columns {' '.join(names)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: an unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) + 1 or len(table) < 10:
        raise BenchError(f"{path}: {len(table)} rows, too few to judge")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    f = table[:, 0]
    data = {"f": f}
    for i in range(0, len(COLUMNS), 2):
        data[COLUMNS[i][:-1]] = table[:, i + 1] + 1j * table[:, i + 2]
    return data


def at(f, vector, f0):
    """Complex value at f0, interpolated on a logarithmic frequency axis"""
    x = np.log(f)
    return complex(np.interp(math.log(f0), x, vector.real), np.interp(math.log(f0), x, vector.imag))


def figures(data, op, f0, l_target=None):
    """Stage figures at f0, the fitted network and its agreement with the equations"""
    f = data["f"]
    w0 = 2 * math.pi * f0
    gm1 = at(f, data["gm1"], f0).real
    gm2 = at(f, data["gm2"], f0).real
    y1 = at(f, data["y1"], f0)
    y2 = at(f, data["y2"], f0)
    c1, go1 = y1.imag / w0, y1.real
    c2, go2 = y2.imag / w0, y2.real
    if gm1 <= 0 or gm2 <= 0 or c1 <= 0 or c2 <= 0:
        raise BenchError(f"stage figures out of sense: gm1 {gm1:.3g} S, gm2 {gm2:.3g} S, C1 {c1:.3g} F, C2 {c2:.3g} F")

    # equation values from the stage figures
    model = dict(l=equations.inductance(c1, gm1, gm2),
                 rs=equations.series_resistance(go1, gm1, gm2) if go1 > 0 else float("nan"),
                 cp=equations.parallel_capacitance(c2),
                 rp=equations.parallel_resistance(go2) if go2 > 0 else float("nan"))

    # find the resonance, check the inductive band
    z = data["z"]
    f_res = fit.resonance(f, z)
    f_low = f0 / 4
    fit.check_inductive(f, z, f_low, f_res)

    # fit through the resonance
    guess = dict(l=model["l"], rs=model["rs"] if model["rs"] > 0 else 10.0, cp=model["cp"],
                 rp=model["rp"] if model["rp"] > 0 else 1e4)
    try:
        rp, rp_reason = fit.through_resonance(f, z, f_low, guess)["rp"], None
    except fit.FitError as reason:
        rp, rp_reason = math.inf, str(reason)

    # fit the inductive band
    # Hold Rp at the value that the resonance fixed, or open when it fixed none, because below the
    # resonance Rp and Rs trade places and a free Rp there runs off to any value.
    fitted = fit.fit(f, z, f_low, min(1.5 * f0, 0.9 * f_res), dict(guess, rp=rp), hold=("rp",))
    z0 = at(f, z, f0)
    f_check = f_res / 6
    z_check = at(f, z, f_check)

    # check the fitted L against Im(Z)/omega at one frequency
    out = {
        "l_nh": fitted["l"] * 1e9,
        "rs_ohm": fitted["rs"],
        "cp_ff": fitted["cp"] * 1e15,
        "fit_rms_pct": fitted["rms_pct"],
        "l_model_nh": model["l"] * 1e9,
        "l_model_err_pct": 100 * abs(fitted["l"] - model["l"]) / model["l"],
        "rs_model_err_pct": 100 * abs(fitted["rs"] - model["rs"]) / model["rs"] if model["rs"] > 0 else float("nan"),
        "cp_model_err_pct": 100 * abs(fitted["cp"] - model["cp"]) / model["cp"],
        "q": z0.imag / z0.real,
        "l_im_nh": z_check.imag / (2 * math.pi * f_check) * 1e9,
        "l_im_ghz": f_check * 1e-9,
        "gm1_ms": gm1 * 1e3,
        "gm2_ms": gm2 * 1e3,
        "c1_ff": c1 * 1e15,
        "c2_ff": c2 * 1e15,
        "go1_ms": go1 * 1e3,
        "go2_ms": go2 * 1e3,
        "go1_c1_per_ns": go1 / c1 * 1e-9,
        "fsr_ghz": f_res * 1e-9,
        "dc_conductance_ms": 2 * gm1 * gm2 / go1 * 1e3 if go1 > 0 else float("nan"),
    }

    # add Rp where determined
    # Leave both Rp figures out otherwise, so that signoff finds them missing instead of judging a number
    # that the data never held; rp_not_determined gives the reason.
    if rp_reason is None:
        out["rp_kohm"] = rp * 1e-3
        out["rp_model_err_pct"] = 100 * abs(rp - model["rp"]) / model["rp"] if model["rp"] > 0 else float("nan")
    else:
        out["rp_not_determined"] = rp_reason

    # compare with the target
    if l_target:
        out["l_target_nh"] = l_target * 1e9
        out["l_target_err_pct"] = 100 * abs(fitted["l"] - l_target) / l_target

    # common-mode loop gain at the lowest frequency
    gc1, gc2, yc1, yc2 = (data[k][0] for k in ("gc1", "gc2", "yc1", "yc2"))
    out["cm_loop_gain"] = (gc1 * gc2 / (yc1 * yc2)).real
    out.update(op)
    return out


def run(header, netlist, ibias_a, folder, f0, l_target=None, code=None, sink_a=0.0):
    """Run the bench once and return its figures; code sets the coarse bits of a cell that has them, and sink_a
    draws that DC current out of each port"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data_file = folder / "fai_ac.data"
    if data_file.exists():
        data_file.unlink()
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ibias_a, data_file.name, f0 / 100, f0 * 8,
                code=code, sink_a=sink_a)
    log, values = ngspice(text, folder, "fai_ac")
    if values.get("fai_ac_done") != 1:
        raise BenchError(f"the fai_ac deck stopped early; see {folder / 'fai_ac.log'}")
    try:
        op = dict(idd_ma=values["idd_fai"] * 1e3, vcm_port_v=values["vcm_port"],
                  vcm_internal_v=values["vcm_internal"], voff_port_mv=values["voff_port"] * 1e3)
    except KeyError as missing:
        raise BenchError(f"the operating point lacks {missing}; see {folder / 'fai_ac.log'}") from None
    return figures(read_data(data_file), op, f0, l_target)


@dataclass
class Settings:
    """What the bench takes from a sizing record"""
    ibias: float
    f0: float
    l_target: float
    code: Code | None
    sink: float


def settings(record):
    """The bias, frequency, target L, coarse code and port sink of a sizing record"""
    try:
        target = record["target"]
        return Settings(float(record["bias"]["ibias_ua"]) * 1e-6, float(target["f_ghz"]) * 1e9,
                        float(target["l_nh"]) * 1e-9, middle_code(record),
                        float(target.get("port_sink_ma", 0.0)) * 1e-3)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"not a readable sizing record ({error})") from None


def load_sizing(path):
    """A sizing record and its bench settings"""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no sizing record at {path}: run make first")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise BenchError(f"{path}: not a readable sizing record ({error})") from None
    try:
        return record, settings(record)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def main(argv=None):
    """The bench as signoff runs it: header, netlist and folder from the environment"""
    argv = sys.argv[1:] if argv is None else argv
    sizing = argv[0] if argv else "build/sizing/fai.json"
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"fai_ac: {missing} is not set; signoff sets it for a command bench", file=sys.stderr)
        return 2
    try:
        _, s = load_sizing(sizing)
        at = "" if s.code is None else f", C = {s.code}, {s.sink * 1e3:g} mA out of each port"
        print(f"fai_ac: corner {os.environ.get('SIGNOFF_CORNER', '?')}, bias {s.ibias * 1e6:.1f} uA, "
              f"f0 {s.f0 * 1e-9:.3f} GHz{at}", flush=True)
        result = run(header, netlist, s.ibias, folder, s.f0, s.l_target, code=s.code, sink_a=s.sink)
    except (BenchError, SimulationError, fit.FitError) as error:
        print(f"fai_ac: FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, str):
            print(f"fai_ac: {name.replace('_', ' ')}: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
