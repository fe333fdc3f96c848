"""VCO trim search"""

import argparse
import math
import numbers
import os
import sys
import time
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, tank
from .kit import SimulationError

COARSE_BITS = 3
FINE_BITS = 4
TARGET_HZ = 2.5e9
WINDOW = 0.01

COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1

# reserve the search's own figures
REPORTED = ("coarse", "fine", "f_hz", "ferr_pct", "evaluations", "trace", "disorder")


class TrimError(RuntimeError):
    pass


class OutOfReach(TrimError):
    """The target lies beyond the codes' range; coarse is the code at the nearer end"""

    def __init__(self, message, coarse):
        super().__init__(message)
        self.coarse = coarse


def label(coarse, fine):
    return f"C={coarse:0{COARSE_BITS}b} F={fine:0{FINE_BITS}b}"


def ghz(f_hz):
    return f"{f_hz / 1e9:.6f} GHz"


def error_pct(f_hz, target):
    return 100 * (f_hz / target - 1)


def frequency(value, where):
    # refuse bool, which Python counts as a number
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{where}: {value!r} is not a frequency")
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{where}: {value!r} is not a finite positive frequency")
    return float(value)


def approximate(bits, keep):
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if keep(trial):
            code = trial
    return code


def disorder(measured, coarse, fine, f_hz):
    # A code at or above another in coarse and at or below it in fine must not measure lower.
    for (other_coarse, other_fine), figures in measured.items():
        other = figures["f_hz"]
        higher = coarse >= other_coarse and fine <= other_fine and f_hz < other
        lower = coarse <= other_coarse and fine >= other_fine and f_hz > other
        if higher or lower:
            return (f"the frequency is not monotone in the codes ({label(coarse, fine)} measures {ghz(f_hz)}, "
                    f"{label(other_coarse, other_fine)} measures {ghz(other)}), so a successive approximation "
                    "cannot be trusted")
    return None


def search(measure, target=TARGET_HZ, progress=print, strict=True):
    """The successive approximation over the coarse and then the fine code. Strict, it stops at the first
    code out of order; otherwise it notes the disorder and lands where trim logic on the chip would."""
    target = frequency(target, "target")
    measured = {}
    disorder_seen = []

    def evaluate(coarse, fine):
        if (coarse, fine) in measured:
            return measured[(coarse, fine)]["f_hz"]
        where = label(coarse, fine)

        # measure once, refusing anything but a frequency
        try:
            figures = measure(coarse, fine)
        except Exception as error:
            raise TrimError(f"{where} could not be measured: {error}") from error
        if not isinstance(figures, Mapping) or "f_hz" not in figures:
            raise TrimError(f"{where}: the evaluation returned no f_hz ({figures!r})")
        clash = sorted(set(figures) & set(REPORTED) - {"f_hz"})
        if clash:
            raise TrimError(f"{where}: the evaluation returned {', '.join(clash)}, which the search reports itself")
        f_hz = frequency(figures["f_hz"], where)
        progress(f"trim {where} {ghz(f_hz)} {error_pct(f_hz, target):+.3f}%")

        # check the order against every earlier code
        problem = disorder(measured, coarse, fine, f_hz)
        if problem and strict:
            raise TrimError(problem)
        if problem:
            progress(f"warning: {problem}; the search goes on as trim logic would")
            disorder_seen.append(problem)
        measured[(coarse, fine)] = dict(figures, f_hz=f_hz)
        return f_hz

    # find the highest coarse code below the target
    below = approximate(COARSE_BITS, lambda coarse: evaluate(coarse, 0) < target)
    if below == COARSE_TOP:
        raise OutOfReach(f"the target {ghz(target)} is out of reach at the top end: "
                         f"{label(COARSE_TOP, 0)} measures {ghz(evaluate(COARSE_TOP, 0))}", COARSE_TOP)

    # step up to the lowest code at or above it
    coarse = below + 1
    if below == 0 and evaluate(0, 0) >= target:
        coarse = 0

    # keep fine bits at or above the target
    fine = approximate(FINE_BITS, lambda trial: evaluate(coarse, trial) >= target)
    if coarse == 0 and fine == FINE_TOP and evaluate(0, FINE_TOP) > target:
        raise OutOfReach(f"the target {ghz(target)} is out of reach at the bottom end: "
                         f"{label(0, FINE_TOP)} measures {ghz(evaluate(0, FINE_TOP))}", 0)

    # Compare with the nearest code beneath the target. With every fine bit kept that is the lower coarse
    # code at F=0000, which the coarse search measured, because only a coarse step wider than the fine
    # range gets here and the lower code can then be the nearer one.
    final = (coarse, fine)
    if fine < FINE_TOP:
        beneath = (coarse, fine + 1)
    elif coarse > 0:
        beneath = (coarse - 1, 0)
    else:
        beneath = final

    # keep the nearer, the final code on a tie
    kept = min((final, beneath), key=lambda code: abs(evaluate(*code) - target))

    # report the kept code
    figures = measured[kept]
    report = dict(coarse=kept[0], fine=kept[1], f_hz=figures["f_hz"], ferr_pct=error_pct(figures["f_hz"], target))
    report.update((name, value) for name, value in figures.items() if name != "f_hz")
    report["evaluations"] = len(measured)
    report["disorder"] = disorder_seen
    report["trace"] = [dict(coarse=code[0], fine=code[1], f_hz=entry["f_hz"]) for code, entry in measured.items()]
    return report


def window_codes(frequencies, target=TARGET_HZ, window=WINDOW):
    target = frequency(target, "target")
    if isinstance(window, bool) or not isinstance(window, numbers.Real) or not 0 < window < 1:
        raise TrimError(f"the window {window!r} is not a fraction between 0 and 1")
    if not isinstance(frequencies, Mapping):
        raise TrimError(f"the sweep {frequencies!r} is not a map of fine code to frequency")

    # refuse a missing or stray fine code
    codes = set(range(FINE_TOP + 1))
    missing = sorted(codes - set(frequencies))
    if missing:
        raise TrimError("the sweep lacks fine codes " + ", ".join(f"{fine:0{FINE_BITS}b}" for fine in missing))
    stray = set(frequencies) - codes
    if stray:
        raise TrimError(f"the sweep holds codes outside F[{FINE_BITS - 1}:0]: {sorted(stray, key=repr)}")

    # count the codes in the window
    count = 0
    for fine in sorted(codes):
        f_hz = frequency(frequencies[fine], f"F={fine:0{FINE_BITS}b}")
        if abs(f_hz / target - 1) <= window:
            count += 1
    return count


# the transient bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vco_tran.sp"
COMMAND = "python3 -m rigyro.trim"
COLUMNS = ("vd", "vc", "idd")

# Halving the 4 ps step moves the frequency by 0.024% at 2.49 GHz (tt, C = 011, F = 0001), under the 0.1%
# that the trim allows, and 4 ps still gives 100 points a period at 2.5 GHz.
STEP_S = 4e-12

# Start each evaluation with 40 fC, which puts the outputs about 0.25 V apart across the tank's 350 fF
# a port, near the amplitude of the oscillation.
PORT_FF = 350.0
KICK_C = 40e-15
KICK_AT_S = 10e-12
KICK_EDGE_S = 5e-12
KICK_WIDTH_S = 20e-12

# Measure whole periods after the settling time. The run holds five periods down to 1 GHz, because the
# tank oscillates far below the target today and 7 ns would hold them only from 2.5 GHz up.
SETTLE_S = 5e-9
MEASURED_PERIODS = 5
FLOOR_HZ = 1e9
T_STOP_S = SETTLE_S + (MEASURED_PERIODS + 0.5) / FLOOR_HZ
SWING_MIN_MV = 50.0
SETTLED_FREQUENCY = 2e-3
SETTLED_SWING = 0.02

# Start up at the middle code from a kick of 0.2 mV, after the enable has brought the bias up.
STARTUP_CODE = (4, 8)
EN_AT_S = 100e-12
EN_EDGE_S = 20e-12
STARTUP_KICK_V = 0.2e-3
STARTUP_KICK_AT_S = 3e-9
STARTUP_STOP_S = 30e-9
FINAL_WINDOW_S = 5e-9
SETTLED_AMPLITUDE = 0.02
FINAL_SHARE = 0.9


def code_sources(coarse, fine):
    for name, value, top in (("coarse", coarse, COARSE_TOP), ("fine", fine, FINE_TOP)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= top:
            raise TrimError(f"no {name} code {value!r}: it must lie between 0 and {top}")
    return tank.code_sources(coarse, fine)


def kick_source(charge, at):
    # the pulse carries its width and one edge of charge
    amps = charge / (KICK_WIDTH_S + KICK_EDGE_S)
    return f"pulse(0 {amps:.6g} {at:.6g} {KICK_EDGE_S:.6g} {KICK_EDGE_S:.6g} {KICK_WIDTH_S:.6g})"


def run_bench(header, netlist, folder, code, enable, kick, step, t_stop, deck=DECK):
    """One vco_tran run in its own folder: the table of time, vd, vc and idd, and the log's path"""
    for role, path in (("model header", header), ("netlist", netlist), ("deck", deck)):
        if not Path(path).is_file():
            raise TrimError(f"no {role} {path}")
    if not 0 < step < t_stop:
        raise TrimError(f"a step of {step!r} s does not fit a run of {t_stop!r} s")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "vco_tran.data"
    log = folder / "vco_tran.log"

    # clear the last run's files
    for path in (data, log):
        path.unlink(missing_ok=True)

    # fill the deck and run it
    try:
        text = kit.fill(deck, HEADER=Path(header).resolve(), NETLIST=Path(netlist).resolve(), CODE=code,
                        ENABLE=enable, KICK=kick, STEP=f"{step:.6g}", T_STOP=f"{t_stop:.6g}", DATA=data.name)
        _, values = kit.ngspice(text, folder, "vco_tran")
    except SimulationError as error:
        raise TrimError(f"{error}; see {log}") from None
    if values.get("vco_tran_done") != 1:
        raise TrimError(f"the vco_tran deck stopped early; see {log}")

    # read the data strictly
    rows_min = int(0.5 * t_stop / step)
    table = kit.read_columns(data, COLUMNS, rows_min, lambda message: TrimError(f"{message}; see {log}"))
    return table, log


def zero_crossings(t, vd):
    """Times where vd crosses zero either way, in order, and whether each one rises"""
    rising = tank.crossings(t, vd)
    falling = tank.crossings(t, -vd)
    times = np.concatenate([rising, falling])
    rises = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])
    order = np.argsort(times, kind="stable")
    return times[order], rises[order]


def oscillation(t, vd, idd, t_from=SETTLE_S, periods=MEASURED_PERIODS):
    """Frequency, differential swing and mean supply current over the whole periods after t_from, once
    the oscillation is found and has settled"""
    t, vd, idd = (np.asarray(x, dtype=float) for x in (t, vd, idd))

    # look for a swing after the settling time
    late = t >= t_from
    swing = float(np.ptp(vd[late])) if np.count_nonzero(late) > 1 else 0.0
    if swing * 1e3 < SWING_MIN_MV:
        raise TrimError(f"the swing after {t_from * 1e9:g} ns is {swing * 1e3:.1f} mVpp, under {SWING_MIN_MV:g} mV: "
                        "no oscillation")

    # count the zero crossings, which must alternate
    times, rises = zero_crossings(t, vd)
    keep = times >= t_from
    times, rises = times[keep], rises[keep]
    if np.any(rises[1:] == rises[:-1]):
        raise TrimError(f"the zero crossings after {t_from * 1e9:g} ns do not alternate between rising and falling")
    if len(times) < 2 * periods + 1:
        slowest = periods / (t[-1] - t_from)
        raise TrimError(f"{len(times)} zero crossings after {t_from * 1e9:g} ns, fewer than the {2 * periods + 1} of "
                        f"{periods} periods: no oscillation at or above {slowest * 1e-9:.3g} GHz")

    # take whole periods, so that an uneven duty cycle cancels
    whole = (len(times) - 1) // 2

    def part(first, last):
        inside = (t >= times[2 * first]) & (t <= times[2 * last])
        span = times[2 * last] - times[2 * first]
        current = np.trapezoid(idd[inside], t[inside]) / (t[inside][-1] - t[inside][0])
        return (last - first) / span, float(np.ptp(vd[inside])), float(current)

    f_hz, vpp, current = part(0, whole)
    f_early, vpp_early, _ = part(0, whole // 2)
    f_late, vpp_late, _ = part(whole // 2, whole)

    # check that the halves agree
    drift = f_late / f_early - 1
    growth = vpp_late / vpp_early - 1
    if abs(drift) > SETTLED_FREQUENCY or abs(growth) > SETTLED_SWING:
        raise TrimError(f"not settled after {t_from * 1e9:g} ns: the frequency moves {drift:+.3%} and the swing "
                        f"{growth:+.2%} between the halves of {whole} periods (limits {SETTLED_FREQUENCY:.1%} and "
                        f"{SETTLED_SWING:.0%})")
    return dict(f_hz=float(f_hz), vpp_mv=vpp * 1e3, idd_ma=current * 1e3)


def measure(coarse, fine, header, netlist, folder, step=STEP_S, t_stop=T_STOP_S, deck=DECK):
    """Frequency, swing and supply current of one code from one transient, kicked near its amplitude"""
    table, log = run_bench(header, netlist, folder, code_sources(coarse, fine), "dc {vdd}",
                           kick_source(KICK_C, KICK_AT_S), step, t_stop, deck)
    try:
        return oscillation(table[:, 0], table[:, 1], table[:, 3])
    except TrimError as error:
        raise TrimError(f"{error}; see {log}") from None


def envelope(t, vd):
    """Time and size of the largest |vd| in every whole half cycle; the cut ones at both ends are left out"""
    negative = np.signbit(vd)
    edges = np.nonzero(negative[1:] != negative[:-1])[0] + 1
    size = np.abs(vd)
    at = np.array([a + int(np.argmax(size[a:b])) for a, b in zip(edges, edges[1:])], dtype=int)
    return t[at], size[at]


def level_time(times, peaks, level):
    """Time from which the envelope stays at or above level, interpolated on a log scale from the half
    cycle before. A latch that holds the outputs apart before the oscillation starts thus counts as
    not started."""
    below = np.nonzero(peaks < level)[0]
    if not len(below):
        return float(times[0])
    k = int(below[-1]) + 1
    if k == len(peaks):
        raise TrimError(f"the envelope ends below {level * 1e3:.3g} mV")
    if peaks[k - 1] <= 0:
        return float(times[k])
    share = math.log(level / peaks[k - 1]) / math.log(peaks[k] / peaks[k - 1])
    return float(times[k - 1] + share * (times[k] - times[k - 1]))


def start_time(t, vd, t_start=EN_AT_S, window=FINAL_WINDOW_S):
    """Time from t_start to 90% of the final amplitude, which is taken over the last window once it has
    settled"""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    times, peaks = envelope(t, vd)

    # take the final amplitude over the last window
    last = times >= t[-1] - window
    if np.count_nonzero(last) < 4:
        raise TrimError(f"{np.count_nonzero(last)} half cycles in the last {window * 1e9:g} ns: no oscillation")
    final = float(np.mean(peaks[last]))
    if 2 * final * 1e3 < SWING_MIN_MV:
        raise TrimError(f"the swing at the end is {2 * final * 1e3:.1f} mVpp, under {SWING_MIN_MV:g} mV: "
                        "it never oscillates")

    # check that its halves agree
    middle = t[-1] - window / 2
    early = float(np.mean(peaks[last & (times < middle)]))
    late = float(np.mean(peaks[last & (times >= middle)]))
    if abs(late / early - 1) > SETTLED_AMPLITUDE:
        raise TrimError(f"the amplitude never settles: it moves {late / early - 1:+.2%} between the halves of the "
                        f"last {window * 1e9:g} ns (limit {SETTLED_AMPLITUDE:.0%})")
    # find the longest stretch beyond half the amplitude on one side, which shows a latch
    side = np.where(vd > final / 2, 1, np.where(vd < -final / 2, -1, 0))
    edges = np.concatenate([[0], np.nonzero(side[1:] != side[:-1])[0] + 1, [len(vd) - 1]])
    held = [(t[b] - t[a], t[a], t[b]) for a, b in zip(edges, edges[1:]) if side[a]]
    held_s, held_from_s, held_until_s = max(held)

    # Count a latch, a stretch longer than a whole period on one side, as not started: its single long
    # half cycle would otherwise read as a full envelope.
    period = float(np.mean(np.diff(times[last]))) * 2
    after = times > held_until_s if held_s > period else np.ones(len(times), bool)
    if np.count_nonzero(after) < 2:
        raise TrimError("the outputs stay latched to the end of the run")
    t90 = level_time(times[after], peaks[after], FINAL_SHARE * final) - t_start
    if held_s > period:
        t90 = max(t90, held_until_s - t_start)
    return dict(t90_ns=t90 * 1e9, amplitude_mv=final * 1e3, held_ns=held_s * 1e9, held_from_ns=held_from_s * 1e9)


def startup(header, netlist, folder, step=STEP_S, code=STARTUP_CODE, deck=DECK, edge=EN_EDGE_S):
    """Start-up from the enable edge with a small kick: the time from the edge's start to 90% of the final
    amplitude. A slower edge delays the kick and the end of the run by as much as it is slower."""
    if not EN_EDGE_S <= edge <= STARTUP_STOP_S:
        raise TrimError(f"an enable edge of {edge!r} s lies outside {EN_EDGE_S:g} to {STARTUP_STOP_S:g} s")
    later = edge - EN_EDGE_S
    enable = f"pulse(0 {{vdd}} {EN_AT_S:.6g} {edge:.6g} {EN_EDGE_S:.6g} 1)"
    kick = kick_source(STARTUP_KICK_V * PORT_FF * 1e-15 / 2, STARTUP_KICK_AT_S + later)
    table, log = run_bench(header, netlist, folder, code_sources(*code), enable, kick, step, STARTUP_STOP_S + later,
                           deck)
    try:
        return start_time(table[:, 0], table[:, 1])
    except TrimError as error:
        raise TrimError(f"{label(*code)}: {error}; see {log}") from None


# the command

def code_folder(folder, coarse, fine):
    return Path(folder) / f"c{coarse:0{COARSE_BITS}b}_f{fine:0{FINE_BITS}b}"


def setting(value, variable, option):
    value = value or os.environ.get(variable, "")
    if not value:
        raise TrimError(f"${variable} is not set: run this under signoff, or give {option}")
    return Path(value)


def trim(header, netlist, folder):
    """The trim search on the transient, one folder a code, with a progress line a code on stderr"""
    spent = []

    def evaluate(coarse, fine):
        begun = time.monotonic()
        try:
            return measure(coarse, fine, header, netlist, code_folder(folder, coarse, fine))
        finally:
            spent.append(time.monotonic() - begun)

    def progress(line):
        print(f"{line} ({spent[-1]:.1f} s)", file=sys.stderr, flush=True)

    return search(evaluate, progress=progress, strict=False)


def sweep(header, netlist, folder, jobs=1):
    """Every fine code at the trimmed coarse code, reusing the codes that the search measured. Where the
    target is out of reach, the coarse code at the nearer end, whose window then counts the codes that
    still lie within it"""
    try:
        report = trim(header, netlist, folder)
    except OutOfReach as error:
        print(f"sweep: {error}; sweeping C={error.coarse:0{COARSE_BITS}b}, the nearer end, instead",
              file=sys.stderr, flush=True)
        report = dict(coarse=error.coarse, trace=[])
    coarse = report["coarse"]
    found = {entry["fine"]: entry["f_hz"] for entry in report["trace"] if entry["coarse"] == coarse}
    missing = [fine for fine in range(FINE_TOP + 1) if fine not in found]

    def evaluate(fine):
        begun = time.monotonic()
        try:
            figures = measure(coarse, fine, header, netlist, code_folder(folder, coarse, fine))
        except TrimError as error:
            raise TrimError(f"{label(coarse, fine)} could not be measured: {error}") from None
        f_hz = frequency(figures["f_hz"], label(coarse, fine))
        print(f"sweep {label(coarse, fine)} {ghz(f_hz)} {error_pct(f_hz, TARGET_HZ):+.3f}% "
              f"({time.monotonic() - begun:.1f} s)", file=sys.stderr, flush=True)
        return f_hz

    # measure the rest, one folder a worker
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found.update(zip(missing, pool.map(evaluate, missing)))
    return report, found


TABLE_DOC = ROOT / "doc" / "trim_table.md"
TABLE_WORK = ROOT / "build" / "runs" / "trim_table"
VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"


def corner_trim(corner, netlist, folder):
    """The trim search at one corner without mismatch, keeping every code it measured, also on a failure"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    measured = []

    def evaluate(coarse, fine):
        figures = measure(coarse, fine, header, netlist, code_folder(folder, coarse, fine))
        measured.append(dict(coarse=coarse, fine=fine, **figures))
        return figures

    def progress(line):
        print(f"{corner}: {line}", file=sys.stderr, flush=True)

    try:
        return dict(corner=corner, report=search(evaluate, progress=progress, strict=False), trace=measured)
    except TrimError as error:
        return dict(corner=corner, error=str(error), trace=measured)


def write_table(results, path, netlist):
    """The trim table of every corner, with the codes each search measured"""
    lines = [f"*Generated by `{COMMAND} table` (rigyro/trim.py). Run the command again rather than editing this "
             "file.*", "", "# Trim table", "",
             f"Each corner was trimmed to {TARGET_HZ / 1e9:g} GHz by the search of rigyro.trim on "
             f"{netlist}, without mismatch, in the run of `{COMMAND} table` that wrote this file. A corner whose "
             "search found the target out of reach lists the reason in place of a code.", "",
             "| corner | C[2:0] | F[3:0] | frequency (GHz) | error (%) | swing (mVpp) | supply (mA) |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        if "report" in result:
            r = result["report"]
            lines.append(f"| {result['corner']} | {r['coarse']:0{COARSE_BITS}b} | {r['fine']:0{FINE_BITS}b} | "
                         f"{r['f_hz'] / 1e9:.4f} | {r['ferr_pct']:+.3f} | {r['vpp_mv']:.0f} | {r['idd_ma']:.3f} |")
        else:
            lines.append(f"| {result['corner']} | - | - | - | - | - | - |")
    lines += ["", "## Codes measured", ""]
    for result in results:
        if "error" in result:
            lines.append(f"At {result['corner']} the search stopped: {result['error']}.")
        for problem in result.get("report", {}).get("disorder", []):
            lines.append(f"At {result['corner']} {problem.replace(', so a successive', '. A successive')}.")
        codes = ", ".join(f"{label(m['coarse'], m['fine'])} at {m['f_hz'] / 1e9:.4f} GHz and {m['vpp_mv']:.0f} mVpp"
                          for m in result["trace"])
        lines += [f"The search at {result['corner']} measured {codes or 'no code'}.", ""]
    Path(path).write_text("\n".join(lines))


def table(netlist=VCO_NETLIST, out=TABLE_DOC, work=TABLE_WORK, jobs=3):
    """Trim every corner in parallel and write the trim table"""
    netlist = Path(netlist)
    if not netlist.exists():
        raise TrimError(f"no netlist {netlist}: run make netlist first")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda corner: corner_trim(corner, netlist.resolve(), Path(work) / corner),
                                kit.CORNERS))
    shown = netlist.resolve().relative_to(ROOT) if netlist.resolve().is_relative_to(ROOT) else netlist
    write_table(results, out, shown)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="trim the VCO to 2.5 GHz, sweep its fine code or "
                                     "time its start-up, on the transient")
    parser.add_argument("mode", nargs="?", default="trim", choices=("trim", "sweep", "startup", "table"))
    parser.add_argument("--header", help="the model header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the netlist holding the vco cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs in the sweep (default: 1)")
    args = parser.parse_args(argv)

    # trim every corner into the trim table
    if args.mode == "table":
        try:
            results = table(args.netlist or VCO_NETLIST, jobs=max(1, args.jobs))
        except TrimError as error:
            print(f"trim: error: {error}", file=sys.stderr)
            return 1
        for result in results:
            print(f"{result['corner']}: " + (f"C={result['report']['coarse']:03b} F={result['report']['fine']:04b}, "
                                             f"{result['report']['ferr_pct']:+.3f}%" if "report" in result
                                             else result["error"]))
        print(f"trim: wrote {TABLE_DOC.relative_to(ROOT)}")
        return 0 if all("report" in result for result in results) else 1
    try:
        header = setting(args.header, "SIGNOFF_HEADER", "--header")
        netlist = setting(args.netlist, "SIGNOFF_NETLIST", "--netlist")
        folder = setting(args.dir, "SIGNOFF_DIR", "--dir")

        # run the chosen bench
        if args.mode == "startup":
            figures = startup(header, netlist, folder / "startup")
            print(f"startup {label(*STARTUP_CODE)}: final amplitude {figures['amplitude_mv']:.1f} mV; the outputs "
                  f"stay beyond half of it on one side for at most {figures['held_ns']:.2f} ns, from "
                  f"{figures['held_from_ns']:.2f} ns", file=sys.stderr)
            print(f"t90_ns = {figures['t90_ns']:.4f}")
            return 0
        if args.mode == "sweep":
            report, found = sweep(header, netlist, folder, args.jobs)
            count = window_codes(found)
        else:
            report = trim(header, netlist, folder)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    # print the figures
    if args.mode == "sweep":
        print(f"coarse = {report['coarse']}")
        print(f"window_codes = {count}")
        for fine in sorted(found):
            print(f"fine_{fine:0{FINE_BITS}b}_ghz = {found[fine] / 1e9:.6f}")
        return 0
    print(f"idd_ma = {report['idd_ma']:.4f}")
    print(f"ferr_pct = {abs(report['ferr_pct']):.4f}")
    print(f"vpp_mv = {report['vpp_mv']:.2f}")
    print(f"coarse = {report['coarse']}")
    print(f"fine = {report['fine']}")
    print(f"f_ghz = {report['f_hz'] / 1e9:.6f}")
    print(f"evaluations = {report['evaluations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
