"""FAI large-signal bench"""

import math
import sys
from pathlib import Path

import numpy as np

from . import blocks, fai_ac, fai_studies, fit, kit
from .kit import SimulationError, fill, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fai_large.sp"
COLUMNS = ("vdm", "idrive", "vcm", "xdm", "xcm")

# step, settling and measured window of the transient
STEP_S = 2e-12
SETTLE_S = 2e-9
PERIODS = 8

# The source resistance damps the port's own resonance, so that a run settles within a few periods
# instead of beating for tens of ns. Z1 is taken from the port current, so the resistance drops out of it.
RSOURCE_OHM = 500.0

# fewest samples a measured period may hold
SAMPLES_PER_PERIOD = 40

# drive corrections, the swing they aim at and how close it must land
TRIES = 4
SWING_AIM = 0.02
SWING_TOLERANCE = 0.05

# L from the fundamental against the small-signal fit, and the common-mode shift
L_ERROR_LIMIT_PCT = 10.0
CM_SHIFT_LIMIT_MV = 50.0


class BenchError(RuntimeError):
    """A large-signal run whose figures cannot be trusted"""


def read_wave(path):
    """Time and the waveforms that the deck wrote, read strictly"""
    table = kit.read_columns(path, COLUMNS, 2 * SAMPLES_PER_PERIOD, BenchError)
    wave = {"t": table[:, 0]}
    for i, name in enumerate(COLUMNS):
        wave[name] = table[:, i + 1]
    return wave


def window(t, f0, periods):
    """Start and end of the last whole periods of a record, after checking that the record holds them"""
    if f0 <= 0 or periods < 1:
        raise BenchError(f"no window of {periods} periods at {f0:.4g} Hz")
    t = np.asarray(t)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)):
        raise BenchError("the time axis is empty or not finite")
    end = t[-1]
    start = end - periods / f0
    if start < t[0]:
        raise BenchError(f"the record spans {(end - t[0]) * 1e9:.3f} ns, shorter than {periods} periods")
    inside = np.count_nonzero(t >= start)
    if inside < SAMPLES_PER_PERIOD * periods:
        raise BenchError(f"only {inside} samples in {periods} periods, fewer than {SAMPLES_PER_PERIOD} a period")
    return start, end


def fundamental(t, x, f0, periods=PERIODS):
    """Complex amplitude of the f0 component of x over the last whole periods, as x = Re(X exp(j w t))"""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape or not np.all(np.isfinite(x)):
        raise BenchError("the waveform does not match its time axis or is not finite")
    start, _ = window(t, f0, periods)

    # resample uniformly so that the sum is exact for every harmonic of f0
    count = 64 * periods
    grid = start + np.arange(count) * (periods / f0) / count
    samples = np.interp(grid, t, x)
    return complex(2 / count * np.sum(samples * np.exp(-2j * math.pi * f0 * grid)))


def mean(t, x, f0, periods=PERIODS):
    """Mean of x over the last whole periods"""
    start, end = window(t, f0, periods)
    count = 64 * periods
    grid = start + np.arange(count) * (end - start) / count
    return float(np.mean(np.interp(grid, t, x)))


def peak_to_peak(t, x, f0, periods=PERIODS):
    """Peak-to-peak of x over the last whole periods"""
    start, _ = window(t, f0, periods)
    inside = np.asarray(x)[np.asarray(t) >= start]
    return float(np.max(inside) - np.min(inside))


def inductance(z1, f0, cp, rp):
    """Series L left when the small-signal Cp and Rp are taken off the port impedance"""
    w = 2 * math.pi * f0
    y_l = 1 / z1 - 1j * w * cp - 1 / rp
    if y_l == 0:
        raise BenchError("nothing is left of the port admittance once Cp and Rp are removed")
    z_l = 1 / y_l
    return z_l.imag / w, z_l.real


def l_error_pct(l_fund, l_fit):
    if not (math.isfinite(l_fund) and math.isfinite(l_fit)) or l_fit <= 0:
        raise BenchError(f"L from the fundamental {l_fund:.4g} H or the fit {l_fit:.4g} H is out of sense")
    return 100 * abs(l_fund - l_fit) / l_fit


def passes(figures):
    """L within its limit of the fit and both common modes held; a missing or non-finite figure fails"""
    try:
        checks = [figures["l_fund_err_pct"] <= L_ERROR_LIMIT_PCT,
                  abs(figures["cm_port_shift_mv"]) <= CM_SHIFT_LIMIT_MV,
                  abs(figures["cm_internal_shift_mv"]) <= CM_SHIFT_LIMIT_MV]
    except (KeyError, TypeError):
        return False
    return all(checks)


def worst(runs, key="l_fund_err_pct"):
    """The run with the largest figure; a run without it, or a NaN, is the worst of all"""
    if not runs:
        raise BenchError("no runs to judge")

    def badness(run):
        value = run.get(key, float("nan"))
        return math.inf if not math.isfinite(value) else value
    return max(runs, key=badness)


def shunt_resistance(small_signal):
    """Rp of the small-signal fit in Ohm; a fit that could not determine Rp fitted its L, Rs and Cp with
    Rp open, so that is what comes off"""
    return small_signal.get("rp_kohm", math.inf) * 1e3


def port_impedance(small_signal, f0):
    """Port impedance of the small-signal fit at f0"""
    return complex(fit.network(f0, small_signal["l_nh"] * 1e-9, small_signal["rs_ohm"], small_signal["cp_ff"] * 1e-15,
                               shunt_resistance(small_signal)))


def margin_probes(block, t_from, t_to):
    """Save lines and measures of Vds minus Vdsat of every MOS device of a block over a window"""
    if block is None:
        return "", ""
    devices = fai_studies.mos_devices(block, switches=False)
    saves = "save all " + " ".join(f"{path}[vds] {path}[vdss]" for _, path in devices)
    lines = []
    for name, path in devices:
        low = name.lower()
        lines += [f"let margin_{low} = abs({path}[vds]) - abs({path}[vdss])",
                  f"meas tran peak_margin_{low} min margin_{low} from={t_from:.6g} to={t_to:.6g}",
                  f"print peak_margin_{low}"]
    return saves, "\n".join(lines)


def simulate(header, netlist, ibias_a, folder, f0, amplitude_v, step=STEP_S, settle=SETTLE_S, periods=PERIODS,
             rsource=RSOURCE_OHM, code=None, sink_a=0.0, block=None):
    """One transient at one drive amplitude; returns the raw figures of its measured window, with the least
    Vds minus Vdsat of each MOS device of block over that window"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "fai_large.data"
    if data.exists():
        data.unlink()
    t_stop = settle + periods / f0
    saves, margins = margin_probes(block, settle, t_stop)
    text = fill(DECK, HEADER=Path(header).resolve(), NETLIST=Path(netlist).resolve(), IBIAS=f"{ibias_a:.6g}",
                AMPLITUDE=f"{amplitude_v:.6g}", RSOURCE=f"{rsource:.6g}", FREQ=f"{f0:.6g}", STEP=f"{step:.6g}",
                T_STOP=f"{t_stop:.6g}", DATA=data.name, PINS=fai_ac.code_pins(code), CODE=fai_ac.code_sources(code),
                SINKS=fai_ac.port_sinks(("P", "N"), sink_a), SAVES=saves, MARGINS=margins)
    _, values = ngspice(text, folder, "fai_large")
    if values.get("fai_large_done") != 1:
        raise BenchError(f"the fai_large deck stopped early; see {folder / 'fai_large.log'}")
    try:
        op_port, op_internal = values["vcm_port_op"], values["vcm_internal_op"]
    except KeyError as missing:
        raise BenchError(f"the operating point lacks {missing}; see {folder / 'fai_large.log'}") from None
    wave = read_wave(data)
    t = wave["t"]

    # take the fundamentals and the means
    v1 = fundamental(t, wave["vdm"], f0, periods)
    i1 = fundamental(t, wave["idrive"], f0, periods)
    if abs(i1) == 0 or abs(v1) == 0:
        raise BenchError(f"no fundamental to compare: V1 {abs(v1):.3g} V, I1 {abs(i1):.3g} A")
    peaks = {}
    for name, _ in fai_studies.mos_devices(block, switches=False) if block is not None else []:
        key = f"peak_margin_{name.lower()}"
        if key not in values:
            raise BenchError(f"the run printed no margin for {name}; see {folder / 'fai_large.log'}")
        peaks[name] = values[key]
    return dict(z1=v1 / i1, v1=v1, i1=i1, peak_margins=peaks,
                vpp_mv=peak_to_peak(t, wave["vdm"], f0, periods) * 1e3,
                internal_vpp_mv=peak_to_peak(t, wave["xdm"], f0, periods) * 1e3,
                cm_port_shift_mv=(mean(t, wave["vcm"], f0, periods) - op_port) * 1e3,
                cm_internal_shift_mv=(mean(t, wave["xcm"], f0, periods) - op_internal) * 1e3,
                vcm_port_op_v=op_port, vcm_internal_op_v=op_internal)


def run(header, netlist, ibias_a, folder, f0, swing_mvpp, small_signal, step=STEP_S, settle=SETTLE_S,
        periods=PERIODS, tries=TRIES, rsource=RSOURCE_OHM, code=None, sink_a=0.0, block=None):
    """Drive the port to the swing, then compare L from the fundamental with the small-signal fit"""
    folder = Path(folder)
    if swing_mvpp <= 0:
        raise BenchError(f"a swing of {swing_mvpp} mVpp cannot be driven")

    # size the first drive from the small-signal impedance
    z0 = port_impedance(small_signal, f0)
    amplitude = swing_mvpp * 1e-3 / 2 * abs((rsource + z0) / z0)

    # correct the drive from the measured swing
    reached = []
    for attempt in range(tries):
        drive = amplitude
        raw = simulate(header, netlist, ibias_a, folder / f"drive{attempt}", f0, drive, step, settle, periods,
                       rsource, code, sink_a, block)
        reached.append(raw["vpp_mv"])
        if abs(raw["vpp_mv"] / swing_mvpp - 1) <= SWING_AIM:
            break
        amplitude *= swing_mvpp / raw["vpp_mv"]
    if abs(raw["vpp_mv"] / swing_mvpp - 1) > SWING_TOLERANCE:
        shown = ", ".join(f"{v:.1f}" for v in reached)
        raise BenchError(f"the port swing did not land within {SWING_TOLERANCE:.0%} of {swing_mvpp:.0f} mVpp "
                         f"in {tries} runs (reached {shown} mVpp)")

    # de-embed the small-signal Cp and Rp
    l_fund, rs_fund = inductance(raw["z1"], f0, small_signal["cp_ff"] * 1e-15, shunt_resistance(small_signal))
    l_fit = small_signal["l_nh"] * 1e-9
    figures = dict(l_fund_err_pct=l_error_pct(l_fund, l_fit), l_fund_nh=l_fund * 1e9, l_fit_nh=l_fit * 1e9,
                   rs_fund_ohm=rs_fund, z1_mag_ohm=abs(raw["z1"]), z1_phase_deg=math.degrees(np.angle(raw["z1"])),
                   z_small_mag_ohm=abs(z0), drive_mv=drive * 1e3, i1_ua=abs(raw["i1"]) * 1e6, vpp_mv=raw["vpp_mv"],
                   v1_mvpp=2 * abs(raw["v1"]) * 1e3, internal_vpp_mv=raw["internal_vpp_mv"],
                   cm_port_shift_mv=raw["cm_port_shift_mv"], cm_internal_shift_mv=raw["cm_internal_shift_mv"],
                   vcm_port_op_v=raw["vcm_port_op_v"], vcm_internal_op_v=raw["vcm_internal_op_v"],
                   drive_runs=len(reached))
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"figures not finite: {' '.join(bad)}")
    if raw["peak_margins"]:
        worst = min(raw["peak_margins"], key=raw["peak_margins"].get)
        figures["peak_margin_mv"] = raw["peak_margins"][worst] * 1e3
        figures["peak_margin_device"] = worst
    return figures


def main(argv=None):
    """One corner and coarse code at the design swing, for use while designing"""
    argv = sys.argv[1:] if argv is None else argv
    corner = argv[0] if argv else "tt"
    sizing = ROOT / "build" / "sizing" / "fai.json"
    netlist = ROOT / "build" / "spice" / "fai.spice"
    try:
        record, s = fai_ac.load_sizing(sizing)
        ibias, f0, code, sink = s.ibias, s.f0, s.code, s.sink
        if len(argv) > 1:
            code = fai_ac.Code(int(argv[1], 2), len(argv[1]))
        folder = Path(argv[2] if len(argv) > 2 else f"build/fai_large/{corner}_c{code}")
        swing = float(record["target"]["swing_mvpp"])
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / f"header_{corner}.spice"
        header.write_text(kit.header(corner))
        at = "" if code is None else f", C = {code}"
        print(f"fai_large: corner {corner}{at}, {swing:.0f} mVpp at {f0 * 1e-9:.3f} GHz", flush=True)
        small = fai_ac.run(header, netlist, ibias, folder / "ac", f0, code=code, sink_a=sink)
        result = run(header, netlist, ibias, folder / "tran", f0, swing, small, code=code, sink_a=sink,
                     block=blocks.block(record))
    except (BenchError, fai_ac.BenchError, SimulationError, fit.FitError, ValueError, KeyError) as error:
        print(f"fai_large: FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    return 0 if passes(result) else 1


if __name__ == "__main__":
    sys.exit(main())
