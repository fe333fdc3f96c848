"""VCO trim search"""

import argparse
import math
import numbers
import os
import re
import sys
import time
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, tank
from .kit import SimulationError

COARSE_BITS = tank.COARSE_BITS
FINE_BITS = 4
TARGET_HZ = 2.5e9
WINDOW = 0.01

COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1

# reserve the search's own figures
REPORTED = ("coarse", "fine", "f_hz", "ferr_pct", "evaluations", "trace", "disorder", "start", "bracketed")


class TrimError(RuntimeError):
    pass


class TooSlow(TrimError):
    """An oscillation with too few zero crossings in the run to measure"""


class NoSwing(TrimError):
    """A swing too small to count as an oscillation"""


class Unsettled(TrimError):
    """An oscillation whose frequency or swing still moves over the measured periods"""


class OutOfReach(TrimError):
    """The target lies beyond the codes' range. The report is that of the code at the nearer end, where trim
    logic on the chip would stop."""

    def __init__(self, message, report):
        super().__init__(message)
        self.report = report
        self.coarse = report["coarse"]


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


def coarse_code(value, where="the start"):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= COARSE_TOP:
        raise TrimError(f"{where}: no coarse code {value!r}, it must lie between 0 and {COARSE_TOP}")
    return int(value)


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


class Search:
    """The codes measured so far, each once, and the steps of the successive approximation over them"""

    def __init__(self, measure, target, progress, strict):
        self.measure = measure
        self.target = frequency(target, "target")
        self.progress = progress
        self.strict = strict
        self.measured = {}
        self.disorder = []

    def __call__(self, coarse, fine):
        if (coarse, fine) in self.measured:
            return self.measured[(coarse, fine)]["f_hz"]
        where = label(coarse, fine)

        # measure once, refusing anything but a frequency
        try:
            figures = self.measure(coarse, fine)
        except Exception as error:
            raise TrimError(f"{where} could not be measured: {error}") from error
        if not isinstance(figures, Mapping) or "f_hz" not in figures:
            raise TrimError(f"{where}: the evaluation returned no f_hz ({figures!r})")
        clash = sorted(set(figures) & set(REPORTED) - {"f_hz"})
        if clash:
            raise TrimError(f"{where}: the evaluation returned {', '.join(clash)}, which the search reports itself")
        f_hz = frequency(figures["f_hz"], where)
        self.progress(f"trim {where} {ghz(f_hz)} {error_pct(f_hz, self.target):+.3f}%")

        # check the order against every earlier code
        problem = disorder(self.measured, coarse, fine, f_hz)
        if problem and self.strict:
            raise TrimError(problem)
        if problem:
            self.progress(f"warning: {problem}; the search goes on as trim logic would")
            self.disorder.append(problem)
        self.measured[(coarse, fine)] = dict(figures, f_hz=f_hz)
        return f_hz

    def coarse(self):
        """The lowest coarse code at or above the target at F=0000"""
        below = approximate(COARSE_BITS, lambda coarse: self(coarse, 0) < self.target)
        if below == COARSE_TOP:
            raise OutOfReach(f"the target {ghz(self.target)} is out of reach at the top end: "
                             f"{label(COARSE_TOP, 0)} measures {ghz(self(COARSE_TOP, 0))}",
                             self.report((COARSE_TOP, 0)))
        if below == 0 and self(0, 0) >= self.target:
            return 0
        return below + 1

    def fine(self, coarse):
        """The fine bits kept at or above the target"""
        return approximate(FINE_BITS, lambda trial: self(coarse, trial) >= self.target)

    def bracketed(self, coarse, fine):
        """Whether the target lies between the ends of the fine range at this coarse code, after the fine
        search ended at fine"""
        if fine == 0 and self(coarse, 0) < self.target:
            return False
        return not (fine == FINE_TOP and self(coarse, FINE_TOP) > self.target)

    def finish(self, coarse, fine):
        """The nearer of the final code and the nearest code beneath the target"""
        if coarse == 0 and fine == FINE_TOP and self(0, FINE_TOP) > self.target:
            raise OutOfReach(f"the target {ghz(self.target)} is out of reach at the bottom end: "
                             f"{label(0, FINE_TOP)} measures {ghz(self(0, FINE_TOP))}", self.report((0, FINE_TOP)))

        # With every fine bit kept the nearest code beneath is the lower coarse code at F=0000, which the
        # coarse search measured, because only a coarse step wider than the fine range gets here and the
        # lower code can then be the nearer one.
        final = (coarse, fine)
        if fine < FINE_TOP:
            beneath = (coarse, fine + 1)
        elif coarse > 0:
            beneath = (coarse - 1, 0)
        else:
            beneath = final

        # keep the nearer, the final code on a tie
        return self.report(min((final, beneath), key=lambda code: abs(self(*code) - self.target)))

    def report(self, kept):
        figures = self.measured[kept]
        report = dict(coarse=kept[0], fine=kept[1], f_hz=figures["f_hz"],
                      ferr_pct=error_pct(figures["f_hz"], self.target))
        report.update((name, value) for name, value in figures.items() if name != "f_hz")
        report["evaluations"] = len(self.measured)
        report["disorder"] = list(self.disorder)
        report["trace"] = [dict(coarse=code[0], fine=code[1], f_hz=entry["f_hz"])
                           for code, entry in self.measured.items()]
        return report


def search(measure, target=TARGET_HZ, progress=print, strict=True, start=None):
    """The successive approximation over the coarse and then the fine code. Strict, it stops at the first
    code out of order; otherwise it notes the disorder and lands where trim logic on the chip would.
    Given a start, it runs the fine search at that coarse code, then at its neighbour on the target's side
    where the target is not bracketed there, and the whole search where it is not bracketed at either; codes
    measured on the way are not measured again."""
    steps = Search(measure, target, progress, strict)

    # try the fine search at the start
    if start is not None:
        start = coarse_code(start)
        fine = steps.fine(start)
        if steps.bracketed(start, fine):
            return dict(steps.finish(start, fine), start=start, bracketed=True)

        # Try the neighbour on the target's side next. Its fine range overlaps this one's, so a sample that
        # mismatch moved by less than a coarse step lands there, in about half the evaluations of the whole
        # search.
        side = "above" if fine == 0 else "below"
        neighbour = start + 1 if fine == 0 else start - 1
        if 0 <= neighbour <= COARSE_TOP:
            progress(f"the target is not bracketed at C={start:0{COARSE_BITS}b}: it lies {side} the fine range, so "
                     f"the fine search runs at C={neighbour:0{COARSE_BITS}b}")
            fine = steps.fine(neighbour)
            if steps.bracketed(neighbour, fine):
                return dict(steps.finish(neighbour, fine), start=start, bracketed=False)
            progress(f"the target is not bracketed at C={neighbour:0{COARSE_BITS}b} either, so the whole search runs")
        else:
            progress(f"the target is not bracketed at C={start:0{COARSE_BITS}b}: it lies {side} the fine range, so "
                     "the whole search runs")

    # search the coarse code, then the fine code
    coarse = steps.coarse()
    report = steps.finish(coarse, steps.fine(coarse))
    if start is not None:
        report.update(start=start, bracketed=False)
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

# On the extracted netlist (tt, C = 100, F = 0000) halving the 6 ps step moves the frequency by 0.042%, under
# the 0.1% that the trim allows, where 8 ps misses it at fast_cold. 6 ps still gives 67 points a period at
# 2.5 GHz.
STEP_S = 6e-12

# Start each evaluation with 40 fC, which puts the outputs about 0.25 V apart across the tank's 350 fF
# a port, near the amplitude of the oscillation.
PORT_FF = 350.0
KICK_C = 40e-15
KICK_AT_S = 10e-12
KICK_EDGE_S = 5e-12
KICK_WIDTH_S = 20e-12

# enable the trim bench from the start
TRIM_ENABLE = "dc {vdd}"

# Measure whole periods after the settling time. The short run holds five periods down to 1.7 GHz. A code
# that oscillates slower, or has not settled by then (the lowest coarse codes), is run again, settling for
# 6 ns and holding five periods down to 1 GHz.
SETTLE_S = 3e-9
MEASURED_PERIODS = 5
FLOOR_HZ = 1.7e9
T_STOP_S = SETTLE_S + (MEASURED_PERIODS + 0.5) / FLOOR_HZ
LONG_SETTLE_S = 6e-9
LONG_FLOOR_HZ = 1e9
LONG_T_STOP_S = LONG_SETTLE_S + (MEASURED_PERIODS + 0.5) / LONG_FLOOR_HZ
SWING_MIN_MV = 50.0
SETTLED_FREQUENCY = 2e-3
SETTLED_SWING = 0.02

# Start up at the middle code from a kick of 0.2 mV, after the enable has brought the bias up.
STARTUP_CODE = (2 ** (COARSE_BITS - 1), 2 ** (FINE_BITS - 1))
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


def trim_kick():
    return kick_source(KICK_C, KICK_AT_S)


def check_inputs(header, netlist, deck):
    for role, path in (("model header", header), ("netlist", netlist), ("deck", deck)):
        if not Path(path).is_file():
            raise TrimError(f"no {role} {path}")


def run_bench(header, netlist, folder, code, enable, kick, step, t_stop, deck=DECK):
    """One vco_tran run in its own folder: the table of time, vd, vc and idd, and the log's path"""
    check_inputs(header, netlist, deck)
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


class Bench:
    """The trim bench read once into one ngspice session and run at one code after another, each code set by
    altering the code sources and run by the deck's own control block. The session starts at the first run."""

    def __init__(self, header, netlist, folder, deck=DECK):
        self.header, self.netlist, self.deck = Path(header), Path(netlist), Path(deck)
        self.folder = Path(folder)
        self.session = None

    def open(self):
        check_inputs(self.header, self.netlist, self.deck)

        # split the deck into its circuit and its control block
        template = self.deck.read_text()
        parts = re.split(r"(?im)^\.control\s*$", template)
        ends = re.split(r"(?im)^\.endc\s*$", parts[-1]) if len(parts) == 2 else []
        if len(ends) != 2:
            raise TrimError(f"{self.deck} holds no single .control block")
        control, rest = ends
        self.control = "\n".join(line for line in control.splitlines()
                                 if line.strip() and not line.lstrip().startswith("*"))

        # read the circuit at code 0 with the trim's enable and kick
        try:
            circuit = kit.fill_text(parts[0] + rest, self.deck.name, HEADER=self.header.resolve(),
                                    NETLIST=self.netlist.resolve(), CODE=code_sources(0, 0), ENABLE=TRIM_ENABLE,
                                    KICK=trim_kick())
            self.session = kit.Session(self.folder, circuit, "vco_tran")
        except SimulationError as error:
            raise TrimError(str(error)) from None

    def run(self, coarse, fine, step, t_stop):
        """The table of time, vd, vc and idd at one code, and the session's log"""
        # refuse a code outside the bits before anything runs
        code_sources(coarse, fine)
        if self.session is None:
            self.open()
        if not 0 < step < t_stop:
            raise TrimError(f"a step of {step!r} s does not fit a run of {t_stop!r} s")
        data = self.folder / f"c{coarse:0{COARSE_BITS}b}_f{fine:0{FINE_BITS}b}.data"
        data.unlink(missing_ok=True)
        log = self.session.log_path

        # set the code and run the control block
        alters = [f"alter {source} dc = {'@vdd[dc]' if level else 0}"
                  for source, _, level in tank.code_bits(coarse, fine)]
        try:
            control = kit.fill_text(self.control, self.deck.name, STEP=f"{step:.6g}", T_STOP=f"{t_stop:.6g}",
                                    DATA=data.name)
            output = self.session.command("\n".join(alters + [control, "destroy all"]))
        except SimulationError as error:
            raise TrimError(f"{label(coarse, fine)}: {error}") from None
        if kit.values(output).get("vco_tran_done") != 1:
            raise TrimError(f"the vco_tran control block stopped early at {label(coarse, fine)}; see {log}")

        # read the data strictly
        return kit.read_columns(data, COLUMNS, int(0.5 * t_stop / step),
                                lambda message: TrimError(f"{message}; see {log}")), log

    def close(self):
        if self.session is not None:
            self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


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
        raise NoSwing(f"the swing after {t_from * 1e9:g} ns is {swing * 1e3:.1f} mVpp, under {SWING_MIN_MV:g} mV: "
                      "no oscillation")

    # count the zero crossings, which must alternate
    times, rises = zero_crossings(t, vd)
    keep = times >= t_from
    times, rises = times[keep], rises[keep]
    if np.any(rises[1:] == rises[:-1]):
        raise TrimError(f"the zero crossings after {t_from * 1e9:g} ns do not alternate between rising and falling")
    if len(times) < 2 * periods + 1:
        slowest = periods / (t[-1] - t_from)
        raise TooSlow(f"{len(times)} zero crossings after {t_from * 1e9:g} ns, fewer than the {2 * periods + 1} of "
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
        raise Unsettled(f"not settled after {t_from * 1e9:g} ns: the frequency moves {drift:+.3%} and the swing "
                        f"{growth:+.2%} between the halves of {whole} periods (limits {SETTLED_FREQUENCY:.1%} and "
                        f"{SETTLED_SWING:.0%})")
    return dict(f_hz=float(f_hz), vpp_mv=vpp * 1e3, idd_ma=current * 1e3)


def measure(coarse, fine, header, netlist, folder, step=STEP_S, t_stop=T_STOP_S, deck=DECK, settle=SETTLE_S,
            long_stop=LONG_T_STOP_S, long_settle=LONG_SETTLE_S, bench=None):
    """Frequency, swing and supply current of one code from one transient, kicked near its amplitude, in a
    bench held open or else in a run of its own. A code that oscillates too slowly for the run, or has not
    settled in it, is run again to long_stop and measured after long_settle."""
    tries = ((t_stop, settle), (long_stop, long_settle))
    for attempt, (stop, t_from) in enumerate(tries, 1):
        if bench is None:
            table, log = run_bench(header, netlist, folder, code_sources(coarse, fine), TRIM_ENABLE, trim_kick(),
                                   step, stop, deck)
        else:
            table, log = bench.run(coarse, fine, step, stop)
        try:
            return oscillation(table[:, 0], table[:, 1], table[:, 3], t_from=t_from)
        except (TooSlow, Unsettled) as error:
            if attempt == len(tries):
                raise type(error)(f"{error}; see {log}") from None
            print(f"{label(coarse, fine)}: {error}; running again to {long_stop * 1e9:g} ns and measuring after "
                  f"{long_settle * 1e9:g} ns", file=sys.stderr, flush=True)
        except TrimError as error:
            raise type(error)(f"{error}; see {log}") from None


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

def setting(value, variable, option):
    value = value or os.environ.get(variable, "")
    if not value:
        raise TrimError(f"${variable} is not set: run this under signoff, or give {option}")
    return Path(value)


def trim(header, netlist, folder, start=None, bench=None):
    """The trim search on the transient in one bench held open, with a progress line a code on stderr"""
    if bench is None:
        with Bench(header, netlist, Path(folder) / "bench") as bench:
            return trim(header, netlist, folder, start, bench)
    spent = []

    def evaluate(coarse, fine):
        begun = time.monotonic()
        try:
            return measure(coarse, fine, header, netlist, folder, bench=bench)
        finally:
            spent.append(time.monotonic() - begun)

    def progress(line):
        timing = f" ({spent[-1]:.1f} s)" if line.startswith("trim ") else ""
        print(line + timing, file=sys.stderr, flush=True)

    return search(evaluate, progress=progress, strict=False, start=start)


def sweep(header, netlist, folder):
    """Every fine code at the trimmed coarse code, reusing the codes that the search measured. Where the
    target is out of reach, the coarse code at the nearer end, whose window then counts the codes that
    still lie within it"""
    with Bench(header, netlist, Path(folder) / "bench") as bench:
        try:
            report = trim(header, netlist, folder, bench=bench)
        except OutOfReach as error:
            print(f"sweep: {error}; sweeping C={error.coarse:0{COARSE_BITS}b}, the nearer end, instead",
                  file=sys.stderr, flush=True)
            report = error.report
        coarse = report["coarse"]
        found = {entry["fine"]: entry["f_hz"] for entry in report["trace"] if entry["coarse"] == coarse}

        # measure the rest in turn
        for fine in range(FINE_TOP + 1):
            if fine in found:
                continue
            begun = time.monotonic()
            try:
                figures = measure(coarse, fine, header, netlist, folder, bench=bench)
            except TrimError as error:
                raise TrimError(f"{label(coarse, fine)} could not be measured: {error}") from None
            found[fine] = frequency(figures["f_hz"], label(coarse, fine))
            print(f"sweep {label(coarse, fine)} {ghz(found[fine])} {error_pct(found[fine], TARGET_HZ):+.3f}% "
                  f"({time.monotonic() - begun:.1f} s)", file=sys.stderr, flush=True)
    return report, found


TABLE_DOC = ROOT / "doc" / "trim_table.md"
TABLE_WORK = ROOT / "build" / "runs" / "trim_table"
VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"
EXTRACTED_NETLIST = ROOT / "build" / "extracted" / "vco.spice"
TABLE_HEADING = ("corner", f"C[{COARSE_BITS - 1}:0]", f"F[{FINE_BITS - 1}:0]", "frequency (GHz)", "error (%)",
                 "swing (mVpp)", "supply (mA)", "target")


def corner_trim(corner, netlist, folder):
    """The trim search at one corner without mismatch, keeping every code it measured, also on a failure"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    measured = []

    def evaluate(coarse, fine):
        figures = measure(coarse, fine, header, netlist, folder, bench=bench)
        measured.append(dict(coarse=coarse, fine=fine, **figures))
        return figures

    def progress(line):
        print(f"{corner}: {line}", file=sys.stderr, flush=True)

    try:
        with Bench(header, netlist, folder / "bench") as bench:
            return dict(corner=corner, report=search(evaluate, progress=progress, strict=False), trace=measured)
    except OutOfReach as error:
        return dict(corner=corner, report=error.report, out_of_reach=str(error), trace=measured)
    except TrimError as error:
        return dict(corner=corner, error=str(error), trace=measured)


def write_table(results, path, netlist):
    """The trim table of every corner, with the codes each search measured"""
    lines = [f"*Generated by `{COMMAND} table` (rigyro/trim.py). Run the command again rather than editing this "
             "file.*", "", "# Trim table", "",
             f"Each corner was trimmed to {TARGET_HZ / 1e9:g} GHz by the search of rigyro.trim on "
             f"{netlist}, without mismatch, in the run of `{COMMAND} table` that wrote this file. Where the "
             "target is out of reach, the row gives the code at the nearer end, where trim logic stops, and its "
             "frequency. A mismatch sample of the trim bench starts its fine search at its corner's coarse code "
             "in this table.", "",
             "| " + " | ".join(TABLE_HEADING) + " |", "|---" * len(TABLE_HEADING) + "|"]
    for result in results:
        if "report" in result:
            r = result["report"]
            reach = "out of reach" if "out_of_reach" in result else "in reach"
            lines.append(f"| {result['corner']} | {r['coarse']:0{COARSE_BITS}b} | {r['fine']:0{FINE_BITS}b} | "
                         f"{r['f_hz'] / 1e9:.4f} | {r['ferr_pct']:+.3f} | {r['vpp_mv']:.0f} | {r['idd_ma']:.3f} | "
                         f"{reach} |")
        else:
            lines.append(f"| {result['corner']} |" + " - |" * (len(TABLE_HEADING) - 2) + " failed |")
    lines += ["", "## Codes measured", ""]
    for result in results:
        for key, words in (("error", "the search stopped"), ("out_of_reach", "the search ended")):
            if key in result:
                lines.append(f"At {result['corner']} {words}: {result[key]}.")
        for problem in result.get("report", {}).get("disorder", []):
            lines.append(f"At {result['corner']} {problem.replace(', so a successive', '. A successive')}.")
        codes = ", ".join(f"{label(m['coarse'], m['fine'])} at {m['f_hz'] / 1e9:.4f} GHz and {m['vpp_mv']:.0f} mVpp"
                          for m in result["trace"])
        lines += [f"The search at {result['corner']} measured {codes or 'no code'}.", ""]
    Path(path).write_text("\n".join(lines))


def table_codes(path=TABLE_DOC):
    """The coarse code of each corner in the trim table, read strictly"""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no trim table {path}: run {COMMAND} table")
    lines = path.read_text().split("\n")
    heading = "| " + " | ".join(TABLE_HEADING) + " |"
    if heading not in lines:
        raise TrimError(f"{path} holds no trim table with the heading {heading}")

    # read the rows under the heading up to the first blank line
    codes = {}
    for number, line in enumerate(lines[lines.index(heading) + 2:], lines.index(heading) + 3):
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADING) or cells[0] in codes:
            raise TrimError(f"{path}:{number}: a garbled or repeated row {line!r}")
        if cells[-1] == "failed":
            continue
        if not re.fullmatch(f"[01]{{{COARSE_BITS}}}", cells[1]):
            raise TrimError(f"{path}:{number}: {cells[1]!r} is not a coarse code of {COARSE_BITS} bits")
        codes[cells[0]] = int(cells[1], 2)
    if not codes:
        raise TrimError(f"{path}: the trim table has no corner with a code")
    return codes


def sample_start(corner, path=TABLE_DOC):
    """The coarse code from which a mismatch sample at this corner starts its fine search"""
    if not corner:
        raise TrimError("$SIGNOFF_CORNER is not set, so a mismatch sample cannot find its corner's code")
    codes = table_codes(path)
    if corner not in codes:
        raise TrimError(f"the trim table {path} gives no code at {corner}, only at {', '.join(sorted(codes))}")
    return codes[corner]


def table(netlist=EXTRACTED_NETLIST, out=TABLE_DOC, work=TABLE_WORK, jobs=3):
    """Trim every corner in parallel and write the trim table"""
    netlist = Path(netlist)
    if not netlist.exists():
        raise TrimError(f"no netlist {netlist}: run make extracted first")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda corner: corner_trim(corner, netlist.resolve(), Path(work) / corner),
                                kit.CORNERS))
    write_table(results, out, kit.shown(netlist))
    return results


def print_trim(report):
    print(f"idd_ma = {report['idd_ma']:.4f}")
    print(f"ferr_pct = {abs(report['ferr_pct']):.4f}")
    print(f"vpp_mv = {report['vpp_mv']:.2f}")
    print(f"coarse = {report['coarse']}")
    print(f"fine = {report['fine']}")
    print(f"f_ghz = {report['f_hz'] / 1e9:.6f}")
    print(f"evaluations = {report['evaluations']}")
    if "start" in report:
        print(f"start = {report['start']}")
        print(f"bracketed = {int(report['bracketed'])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="trim the VCO to 2.5 GHz, sweep its fine code or "
                                     "time its start-up, on the transient")
    parser.add_argument("mode", nargs="?", default="trim", choices=("trim", "sweep", "startup", "table"))
    parser.add_argument("--header", help="the model header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the netlist holding the vco cell (default: $SIGNOFF_NETLIST, and for "
                        "the table the extracted netlist)")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=3, help="corners trimmed at once for the table (default: 3)")
    parser.add_argument("--start", type=int, help="run the fine search at this coarse code first (default: for a "
                        "mismatch sample, its corner's code in the trim table)")
    parser.add_argument("--table", default=str(TABLE_DOC), help="the trim table that mismatch samples start from")
    args = parser.parse_args(argv)

    # trim every corner into the trim table
    if args.mode == "table":
        try:
            results = table(args.netlist or EXTRACTED_NETLIST, jobs=max(1, args.jobs))
        except TrimError as error:
            print(f"trim: error: {error}", file=sys.stderr)
            return 1
        for result in results:
            r = result.get("report")
            print(f"{result['corner']}: " + (f"{label(r['coarse'], r['fine'])}, {r['ferr_pct']:+.3f}%" if r
                                             else result["error"]) + " (out of reach)" * ("out_of_reach" in result))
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
            report, found = sweep(header, netlist, folder)
            count = window_codes(found)
        else:
            # start a mismatch sample from its corner's code
            start = args.start
            seed = os.environ.get("SIGNOFF_SEED", "")
            if start is None and seed:
                corner = os.environ.get("SIGNOFF_CORNER", "")
                start = sample_start(corner, args.table)
                print(f"trim: mismatch sample {seed} at {corner} starts at C={start:0{COARSE_BITS}b}, its corner's "
                      "code in the trim table", file=sys.stderr, flush=True)
            try:
                report = trim(header, netlist, folder, start)
            except OutOfReach as error:
                print(f"trim: {error}; the figures are those of {label(error.report['coarse'], error.report['fine'])}"
                      ", where trim logic stops", file=sys.stderr, flush=True)
                report = error.report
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
    print_trim(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
