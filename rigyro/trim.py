"""VCO trim search"""

import math
import numbers
from collections.abc import Mapping

COARSE_BITS = 3
FINE_BITS = 4
TARGET_HZ = 2.5e9
WINDOW = 0.01

COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1

# reserve the search's own figures
REPORTED = ("coarse", "fine", "f_hz", "ferr_pct", "evaluations", "trace")


class TrimError(RuntimeError):
    pass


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


def search(measure, target=TARGET_HZ, progress=print):
    target = frequency(target, "target")
    measured = {}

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
        if problem:
            raise TrimError(problem)
        measured[(coarse, fine)] = dict(figures, f_hz=f_hz)
        return f_hz

    # find the highest coarse code below the target
    below = approximate(COARSE_BITS, lambda coarse: evaluate(coarse, 0) < target)
    if below == COARSE_TOP:
        raise TrimError(f"the target {ghz(target)} is out of reach at the top end: "
                        f"{label(COARSE_TOP, 0)} measures {ghz(evaluate(COARSE_TOP, 0))}")

    # step up to the lowest code at or above it
    coarse = below + 1
    if below == 0 and evaluate(0, 0) >= target:
        coarse = 0

    # keep fine bits at or above the target
    fine = approximate(FINE_BITS, lambda trial: evaluate(coarse, trial) >= target)
    if coarse == 0 and fine == FINE_TOP and evaluate(0, FINE_TOP) > target:
        raise TrimError(f"the target {ghz(target)} is out of reach at the bottom end: "
                        f"{label(0, FINE_TOP)} measures {ghz(evaluate(0, FINE_TOP))}")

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
