"""VCO swing and fine codes by a second deck"""

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from rigyro import kit, trim
from tests.build import ROOT, built, trim_command

VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"
CORNER = "tt"
WORKERS = 2
DATA = "second.data"

# the swing run at the middle coarse code
SWING_CODE = (8, 0)
SWING_STOP_S = 24e-9
SWING_WINDOW_S = 8e-9
SWING_SETTLED = 0.01

# A single-ended or a peak figure in place of the differential peak-to-peak reads half of it, a ratio of
# 0.5 or 2. The two routes otherwise differ by the swing's settling, which the trim bench accepts up to
# trim.SETTLED_SWING between halves, and by where the samples fall on the peaks, so 10% leaves room for both.
SWING_BAR = 0.10

# The trim bench's frequency must lie as near the settled frequency as its step does, within the 0.1% that
# halving the step may move it.
SETTLED_FREQUENCY_BAR = 1e-3

# the stepped run: code 0000 from the kick, then each code for one hold
START_S = 6e-9
HOLD_S = 5e-9
SKIP_S = 2e-9
EDGE_S = 20e-12
STEPS_STOP_S = START_S + (trim.FINE_TOP + 1) * HOLD_S
HOLD_SETTLED = 1e-3

# A swap of any two fine bits moves some code by at least one LSB (about 0.8%). The trim bench measures soon
# after its kick, while the frequency still falls by about 0.1%, and accepts trim.SETTLED_FREQUENCY between
# halves, so 0.3% lies between the two.
FREQUENCY_BAR = 0.003

# A code nearer the window's edge than the two routes may differ can fall on either side of it.
EDGE_GUARD = FREQUENCY_BAR

# Kick both runs with 10 fC, a quarter of the trim bench's charge, so that the swing has to grow to its own
# limit rather than start near it.
KICK_CHARGE = 10e-15
KICK_WIDTH_S = 20e-12
KICK_EDGE_S = 5e-12

# the helpers' own limits
MIN_PERIODS = 4


class MeasureError(ValueError):
    pass


def timed(name, work, *args, **options):
    begun = time.monotonic()
    try:
        return work(*args, **options)
    finally:
        print(f"  {name} done in {time.monotonic() - begun:.1f} s", flush=True)


# own measurement

def checked(t, v, start, stop):
    """Time and signal as arrays, refused unless they are finite, of one length and in rising time, and the
    window inside them"""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"unreadable samples: {error}") from None
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time of shape {t.shape} and signal of shape {v.shape} do not pair up")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time does not rise on every sample")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is empty or outside the run "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return t, v


def rising_edges(t, v):
    """Times where v rises through zero, interpolated between samples"""
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def hold_frequency(t, vd, start, stop):
    """Frequency over the whole periods inside a window, and its change from the first to the second half"""
    t, vd = checked(t, vd, start, stop)
    edges = rising_edges(t, vd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < MIN_PERIODS + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole periods from {start * 1e9:g} to {stop * 1e9:g} ns, "
                           f"fewer than {MIN_PERIODS}")

    # split the periods in two halves
    periods = len(edges) - 1
    half = periods // 2
    early = half / (edges[half] - edges[0])
    late = (periods - half) / (edges[-1] - edges[half])
    return periods / (edges[-1] - edges[0]), late / early - 1


def differential_swing(t, vd, start, stop):
    """Mean positive peak less mean negative peak over the whole half cycles inside a window, and the
    change of that swing from the first to the second half"""
    t, vd = checked(t, vd, start, stop)
    inside = (t >= start) & (t <= stop)
    v = vd[inside]

    # cut the window at each sign change, leaving out the cut half cycles at both ends
    positive = v >= 0
    cuts = np.nonzero(positive[1:] != positive[:-1])[0] + 1
    if len(cuts) < 2 * MIN_PERIODS + 1:
        raise MeasureError(f"{max(len(cuts) - 1, 0)} whole half cycles from {start * 1e9:g} to {stop * 1e9:g} ns, "
                           f"fewer than {2 * MIN_PERIODS}")
    peaks = np.array([v[a:b].max() if positive[a] else v[a:b].min() for a, b in zip(cuts, cuts[1:])])

    def swing(part):
        return float(np.mean(part[part > 0]) - np.mean(part[part < 0]))

    # compare the halves
    middle = len(peaks) // 2
    return swing(peaks), swing(peaks[middle:]) / swing(peaks[:middle]) - 1


# own deck

def fine_steps(start=START_S, hold=HOLD_S, edge=EDGE_S):
    """PWL points (time, level) of each fine bit, F0 first, for code 0000 up to start + hold and then each
    code k for one hold from start + k * hold; F3 is the most significant bit"""
    points = []
    for bit in range(trim.FINE_BITS):
        bit_points = [(0.0, 0)]
        for code in range(1, trim.FINE_TOP + 1):
            at = start + code * hold
            bit_points += [(at, (code - 1) >> bit & 1), (at + edge, code >> bit & 1)]
        points.append(bit_points)
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{at:.6g} {{vdd*{level}}}" for at, level in points) + ")"


def deck(header, coarse, fine_sources, kick_charge, stop):
    """The VCO with the trim bench's bias and load, a coarse code, a source for each fine bit and a
    differential kick"""
    amps = kick_charge / (KICK_WIDTH_S + KICK_EDGE_S)
    coarse_lines = "\n".join(f"Vc{k} C{k} 0 {{vdd*{coarse >> k & 1}}}" for k in range(trim.COARSE_BITS))
    fine_lines = "\n".join(f"Vf{k} F{k} 0 {source}" for k, source in enumerate(fine_sources))
    return f"""trim_second: the VCO on a second deck
.include "{header}"
.include "{VCO_NETLIST}"
X1 OUTP OUTN VDD 0 IREF EN C0 C1 C2 C3 F0 F1 F2 F3 vco
Vdd VDD 0 {{vdd}}
Iref VDD IREF 50u
Ven EN 0 {{vdd}}

* code bits
{coarse_lines}
{fine_lines}

* bench load on each output
Cloadp OUTP 0 20f
Cloadn OUTN 0 20f

* kick the outputs apart
Ikick OUTN OUTP dc 0 pulse(0 {amps:.6g} 10p {KICK_EDGE_S:.6g} {KICK_EDGE_S:.6g} {KICK_WIDTH_S:.6g})

.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN)
tran {trim.STEP_S:.6g} {stop:.6g} 0 {trim.STEP_S:.6g}
wrdata {DATA} v(OUTP) v(OUTN)
echo "second_done = 1"
.endc
.end
"""


def second_run(header, folder, coarse, fine_sources, kick_charge, stop):
    """Time and OUTP - OUTN of one run of the second deck"""
    # Leave out KLU, so that the second run also differs from the trim bench in its solver.
    text = deck(Path(header).resolve(), coarse, fine_sources, kick_charge, stop)
    _, values = kit.ngspice(text, folder, "second")
    if values.get("second_done") != 1:
        raise MeasureError(f"the second deck stopped early; see {Path(folder) / 'second.log'}")
    table = kit.read_columns(Path(folder) / DATA, ("v(OUTP)", "v(OUTN)"), int(0.5 * stop / trim.STEP_S),
                             MeasureError)
    return table[:, 0], table[:, 1] - table[:, 2]


def swing_run(header, folder):
    coarse, fine = SWING_CODE
    sources = [f"dc {{vdd*{fine >> k & 1}}}" for k in range(trim.FINE_BITS)]
    return second_run(header, folder, coarse, sources, KICK_CHARGE, SWING_STOP_S)


def sweep_command(header, folder):
    return trim_command("sweep", header, VCO_NETLIST, folder, CORNER)


def sweep_figures(done):
    """Coarse code, window count and the frequency of each fine code that the sweep printed"""
    if done.returncode != 0:
        raise AssertionError(f"the sweep exited with {done.returncode}: {done.stderr.strip()[-2000:]}")
    values = kit.values(done.stdout)
    names = ["coarse", "window_codes"] + [f"fine_{fine:04b}_ghz" for fine in range(trim.FINE_TOP + 1)]
    missing = [name for name in names if name not in values]
    if missing:
        raise AssertionError(f"the sweep printed no {', '.join(missing)}: {done.stdout.strip()}")
    swept = {fine: values[f"fine_{fine:04b}_ghz"] * 1e9 for fine in range(trim.FINE_TOP + 1)}
    return int(values["coarse"]), int(values["window_codes"]), swept


def steps_run(sweep_future, header, folder):
    """Every fine code in turn at the coarse code that the sweep chose"""
    coarse, _, _ = sweep_figures(sweep_future.result())
    print(f"  stepping F[3:0] at C={coarse:04b}", flush=True)
    sources = [pwl(points) for points in fine_steps()]
    return coarse, second_run(header, folder, coarse, sources, KICK_CHARGE, STEPS_STOP_S)


def hold_window(code):
    return START_S + code * HOLD_S + SKIP_S, START_S + (code + 1) * HOLD_S


# helpers on synthetic data

def sine(f_hz=2.5e9, amplitude=0.2, stop=10e-9, step=6e-12, phase=0.3):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * f_hz * t + phase)


def test_helpers_on_a_sine():
    t, v = sine()
    f_hz, drift = hold_frequency(t, v, 2e-9, 8e-9)
    assert f_hz == pytest.approx(2.5e9, rel=1e-5) and abs(drift) < 1e-5
    swing, growth = differential_swing(t, v, 2e-9, 8e-9)
    assert swing == pytest.approx(0.4, rel=2e-3) and abs(growth) < 2e-3
    print(f"sine of 2.5 GHz and 0.4 Vpp: {f_hz / 1e9:.6f} GHz, {swing * 1e3:.2f} mVpp")


def test_helpers_see_a_growing_sine():
    t, v = sine()
    growing = v * (1 + 0.05 * t / 1e-9)
    _, growth = differential_swing(t, growing, 2e-9, 8e-9)
    assert growth > 0.05


def test_helpers_refuse_a_short_or_empty_window():
    t, v = sine()
    for start, stop in ((2e-9, 2.5e-9), (4e-9, 4e-9), (5e-9, 3e-9), (8e-9, 12e-9), (-1e-9, 2e-9)):
        with pytest.raises(MeasureError):
            hold_frequency(t, v, start, stop)
        with pytest.raises(MeasureError):
            differential_swing(t, v, start, stop)
    with pytest.raises(MeasureError):
        hold_frequency(t, np.zeros_like(t), 2e-9, 8e-9)
    with pytest.raises(MeasureError):
        differential_swing(t, np.full_like(t, 0.1), 2e-9, 8e-9)


def test_helpers_refuse_garbled_samples():
    t, v = sine()
    shuffled = t.copy()
    shuffled[100], shuffled[101] = shuffled[101], shuffled[100]
    gap = v.copy()
    gap[500] = np.nan
    for times, signal in ((shuffled, v), (t, gap), (t, v[:-1]), (t, np.stack([v, v])), (t, ["x"] * len(t))):
        with pytest.raises(MeasureError):
            hold_frequency(times, signal, 2e-9, 8e-9)
        with pytest.raises(MeasureError):
            differential_swing(times, signal, 2e-9, 8e-9)


def test_fine_steps_hold_each_code_with_f3_on_top():
    points = fine_steps()

    def code_at(at):
        levels = [np.interp(at, *zip(*bit_points)) for bit_points in points]
        return sum(round(level) << bit for bit, level in enumerate(levels))

    assert [code_at(at) for at in (0.0, START_S / 2, START_S + HOLD_S / 2)] == [0, 0, 0]
    assert [code_at(sum(hold_window(code)) / 2) for code in range(trim.FINE_TOP + 1)] == list(range(16))
    assert code_at(START_S + 8.5 * HOLD_S) == 0b1000 and np.interp(START_S + 8.5 * HOLD_S, *zip(*points[3])) == 1
    assert pwl(points[0]).startswith("pwl(0 {vdd*0} ")


# runs on the schematic netlist

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    built(VCO_NETLIST)
    work = tmp_path_factory.mktemp("trim_second")
    header = work / f"header_{CORNER}.spice"
    header.write_text(kit.header(CORNER))

    # start the sweep first, since the stepped run waits for its coarse code
    print(f"trim second: sweep, swing and stepped runs on {WORKERS} workers", flush=True)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = {"sweep": pool.submit(timed, "sweep command", sweep_command, header, work / "sweep")}
    futures["measure"] = pool.submit(timed, f"trim.measure {trim.label(*SWING_CODE)}", trim.measure, *SWING_CODE,
                                     header, VCO_NETLIST, work / "measure")
    futures["swing"] = pool.submit(timed, f"swing run {trim.label(*SWING_CODE)}", swing_run, header,
                                   work / "swing")
    futures["steps"] = pool.submit(timed, "stepped run", steps_run, futures["sweep"], header, work / "steps")
    yield futures
    pool.shutdown(wait=True)


def test_swing_against_trim_measure(runs):
    measured = runs["measure"].result()
    t, vd = runs["swing"].result()
    swing, growth = differential_swing(t, vd, SWING_STOP_S - SWING_WINDOW_S, SWING_STOP_S)
    ratio = measured["vpp_mv"] / (swing * 1e3)
    print(f"tt {trim.label(*SWING_CODE)}: trim.measure {measured['vpp_mv']:.1f} mVpp, second deck "
          f"{swing * 1e3:.1f} mVpp over the last {SWING_WINDOW_S * 1e9:g} ns (halves {100 * growth:+.2f}%), "
          f"ratio {ratio:.4f} (bar {SWING_BAR:.0%})")
    assert abs(growth) < SWING_SETTLED, "the second run's swing has not settled"
    assert abs(ratio - 1) < SWING_BAR


def test_frequency_against_the_settled_frequency(runs):
    measured = runs["measure"].result()
    t, vd = runs["swing"].result()
    settled, drift = hold_frequency(t, vd, SWING_STOP_S - SWING_WINDOW_S, SWING_STOP_S)
    error = measured["f_hz"] / settled - 1
    print(f"tt {trim.label(*SWING_CODE)}: trim.measure {measured['f_hz'] / 1e9:.6f} GHz, second deck "
          f"{settled / 1e9:.6f} GHz over the last {SWING_WINDOW_S * 1e9:g} ns (halves {100 * drift:+.3f}%), "
          f"{100 * error:+.3f}% (bar {100 * SETTLED_FREQUENCY_BAR:g}%)")
    assert abs(drift) < HOLD_SETTLED, "the second run's frequency has not settled"
    assert abs(error) < SETTLED_FREQUENCY_BAR


def stepped(runs):
    """The sweep's figures and the stepped run's frequency and drift of each fine code"""
    done = runs["sweep"].result()
    coarse, count, swept = sweep_figures(done)
    _, (t, vd) = runs["steps"].result()
    second = {code: hold_frequency(t, vd, *hold_window(code)) for code in range(trim.FINE_TOP + 1)}
    return done, coarse, count, swept, second


def test_each_fine_code_against_the_sweep(runs):
    done, coarse, count, swept, second = stepped(runs)
    print(done.stderr.strip())
    print(done.stdout.strip())

    # print both per code
    print(f"C={coarse:04b}  sweep (GHz)  second (GHz)  difference  halves")
    off = {}
    for code in sorted(second):
        f_hz, drift = second[code]
        off[code] = swept[code] / f_hz - 1
        print(f"F={code:04b}  {swept[code] / 1e9:10.5f}  {f_hz / 1e9:11.5f}  {100 * off[code]:+9.3f}%  "
              f"{100 * drift:+6.3f}%")
    worst = max(off, key=lambda code: abs(off[code]))
    print(f"largest difference {100 * off[worst]:+.3f}% at F={worst:04b} (bar {100 * FREQUENCY_BAR:g}%)")

    unsettled = [f"F={code:04b}" for code, (_, drift) in second.items() if abs(drift) >= HOLD_SETTLED]
    assert not unsettled, f"the stepped run has not settled within the hold at {', '.join(unsettled)}"
    assert abs(off[worst]) < FREQUENCY_BAR, f"F={worst:04b} differs by {100 * off[worst]:+.3f}%"


def test_window_count_against_the_sweep(runs):
    _, coarse, count, _, second = stepped(runs)
    errors = {code: abs(f_hz / trim.TARGET_HZ - 1) for code, (f_hz, _) in second.items()}
    sure = [code for code, error in errors.items() if error < trim.WINDOW - EDGE_GUARD]
    possible = [code for code, error in errors.items() if error <= trim.WINDOW + EDGE_GUARD]
    undecided = sorted(set(possible) - set(sure))
    print(f"C={coarse:04b}: the sweep counts {count} codes within {trim.WINDOW:.0%} of "
          f"{trim.TARGET_HZ / 1e9:g} GHz; the second run puts {len(sure)} to {len(possible)} there "
          f"(in: {', '.join(f'F={code:04b}' for code in sorted(sure)) or 'none'}; undecided within "
          f"{100 * EDGE_GUARD:g}% of an edge: {', '.join(f'F={code:04b}' for code in undecided) or 'none'})")
    assert len(sure) <= count <= len(possible)
