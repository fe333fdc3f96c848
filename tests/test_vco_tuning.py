"""VCO tuning on the transient: coarse steps against the fine range (DR6), the swing against the tank,
the sweep against the search's own codes, and start-up with slow enable edges (DR3)"""

import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from rigyro import kit, tank, trim
from tests.build import ROOT, built, trim_command

VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"
PLAN = ROOT / "doc" / "tank_plan.json"
WORKERS = 2
FINE_ENDS = (0, trim.FINE_TOP)
EDGES_NS = (0.1, 5.0, 20.0)

# second calculations
SWING_CODE = (3, 0)
SWING_BAR = 0.35
FIT_BAR = 0.005
EDGE_GUARD = 0.002
EDGE_AMPLITUDE_BAR = 0.05

# frequency after EN against the settled frequency
SETTLING_STOP_S = 150e-9
SETTLING_AT_S = 20e-9
SETTLING_WINDOW_S = 5e-9
SETTLING_BAR = 1e-3


def timed(name, work, *args, **options):
    begun = time.monotonic()
    try:
        return work(*args, **options)
    finally:
        print(f"  {name} done in {time.monotonic() - begun:.1f} s", flush=True)


def sweep_command(header, folder):
    return trim_command("sweep", header, VCO_NETLIST, folder)


def settling_run(header, folder):
    """The start-up bench's enable step and kick at tt, run on to 150 ns"""
    enable = f"pulse(0 {{vdd}} {trim.EN_AT_S:.6g} {trim.EN_EDGE_S:.6g} {trim.EN_EDGE_S:.6g} 1)"
    kick = trim.kick_source(trim.STARTUP_KICK_V * trim.PORT_FF * 1e-15 / 2, trim.STARTUP_KICK_AT_S)
    table, _ = trim.run_bench(header, VCO_NETLIST, folder, trim.code_sources(*trim.STARTUP_CODE), enable, kick,
                              trim.STEP_S, SETTLING_STOP_S)
    return table


def window_frequency(t, vd, t_from, t_to):
    """Frequency from the rising zero crossings inside a window"""
    rising = tank.crossings(t, vd)
    rising = rising[(rising >= t_from) & (rising <= t_to)]
    if len(rising) < 3:
        raise AssertionError(f"{len(rising)} rising crossings from {t_from * 1e9:g} to {t_to * 1e9:g} ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def test_window_frequency_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    assert window_frequency(t, np.sin(2 * np.pi * 2.5e9 * t), 2e-9, 8e-9) == pytest.approx(2.5e9, rel=1e-5)
    with pytest.raises(AssertionError):
        window_frequency(t, np.sin(2 * np.pi * 0.1e9 * t), 2e-9, 8e-9)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    built(VCO_NETLIST)
    work = tmp_path_factory.mktemp("vco_tuning")
    headers = {}
    for corner in kit.CORNERS:
        headers[corner] = work / f"header_{corner}.spice"
        headers[corner].write_text(kit.header(corner))

    # every coarse code at both fine ends and three corners, the sweep at tt, and the slow enable edges
    jobs = {("settling",): (settling_run, headers["tt"], work / "settling"),
            ("sweep",): (sweep_command, headers["tt"], work / "sweep")}
    for corner in kit.CORNERS:
        for edge in EDGES_NS:
            jobs[("edge", corner, edge)] = (trim.startup, headers[corner], VCO_NETLIST,
                                            work / f"edge_{corner}_{edge:g}", trim.STEP_S, trim.STARTUP_CODE,
                                            trim.DECK, edge * 1e-9)
    for corner in kit.CORNERS:
        for coarse in range(trim.COARSE_TOP + 1):
            for fine in FINE_ENDS:
                jobs[("code", corner, coarse, fine)] = (trim.measure, coarse, fine, headers[corner], VCO_NETLIST,
                                                        work / corner / f"c{coarse:0{trim.COARSE_BITS}b}_f{fine:04b}")
    print(f"vco tuning: {len(jobs)} runs on {WORKERS} workers", flush=True)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = {key: pool.submit(timed, " ".join(map(str, key)), work_function, *args)
               for key, (work_function, *args) in jobs.items()}
    yield futures
    pool.shutdown(wait=True)


def frequencies(futures, corner):
    """{corner: {(coarse, fine): Hz}} of the measured ends at one corner"""
    return {corner: {(coarse, fine): futures[("code", corner, coarse, fine)].result()["f_hz"]
                     for coarse in range(trim.COARSE_TOP + 1) for fine in FINE_ENDS}}


# DR6: each coarse step against the measured fine range

@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_each_coarse_step_within_the_fine_range(runs, corner):
    table = frequencies(runs, corner)
    for (coarse, fine), f_hz in sorted(table[corner].items()):
        print(f"{corner} {trim.label(coarse, fine)}: {f_hz / 1e9:.4f} GHz")
    found = tank.steps(table, corner)
    for step in found:
        print(f"C={step['lower']:0{trim.COARSE_BITS}b} to C={step['upper']:0{trim.COARSE_BITS}b}: step {100 * step['step']:.2f}%, fine range "
              f"{100 * step['fine']:.2f}%, margin {100 * step['margin']:+.2f}% (overlap {100 * tank.OVERLAP:g}%)")
    short = [step for step in found if not step["met"]]
    assert not short, ", ".join(f"C={s['lower']:0{trim.COARSE_BITS}b} to C={s['upper']:0{trim.COARSE_BITS}b} short by {-100 * s['margin']:.2f}%"
                                for s in short)


# the swing against the tank's resistance and the pair's current

def current_limited_vpp(r_tank_ohm, tail_a):
    """Differential peak-to-peak swing of a pair that switches its whole tail current: a square wave of half
    the tail current into the differential tank resistance, whose fundamental is 4 / pi of it"""
    return 2 * (4 / math.pi) * (tail_a / 2) * r_tank_ohm


def test_current_limited_swing_by_hand():
    # 0.1 mA switched into 10 kOhm: a fundamental of 0.637 V peak, 1.273 Vpp
    assert current_limited_vpp(10e3, 0.1e-3) == pytest.approx(1.2732, abs=1e-4)


def test_swing_against_the_tank_and_the_pair_current(runs):
    plan = json.loads(PLAN.read_text())
    point = next(p for p in plan["points"] if p["corner"] == "tt" and (p["coarse"], p["fine"]) == SWING_CODE)
    measured = runs[("code", "tt") + SWING_CODE].result()
    hand = current_limited_vpp(point["r_tank_ohm"], point["tail_ma"] * 1e-3) * 1e3
    ratio = measured["vpp_mv"] / hand
    print(f"tt {trim.label(*SWING_CODE)}: {measured['vpp_mv']:.1f} mVpp on the transient; a pair switching "
          f"{point['tail_ma']:.4f} mA into the plan's {point['r_tank_ohm']:.0f} Ohm swings {hand:.1f} mVpp; "
          f"ratio {ratio:.3f} (bar {SWING_BAR:.0%})")
    assert abs(ratio - 1) < SWING_BAR


# the sweep against the search's own codes

SEARCH_LINE = re.compile(r"^trim C=([01]+) F=([01]{4}) ([0-9.]+) GHz ", re.M)


def codes_of(text):
    found = {}
    for match in SEARCH_LINE.finditer(text):
        found[(int(match.group(1), 2), int(match.group(2), 2))] = float(match.group(3)) * 1e9
    return found


def test_codes_of_reads_the_progress_lines():
    text = "trim C=0011 F=0000 2.518752 GHz +0.750% (4.1 s)\ntrim C=1011 F=1000 2.493305 GHz -0.268% (4.0 s)\n"
    assert codes_of(text) == {(3, 0): 2.518752e9, (11, 8): 2.493305e9}
    assert codes_of("sweep C=0011 F=0001 2.5 GHz\n") == {}


def fit_fine_law(found):
    """1 / f^2 against the fine code, which the bank makes a straight line, fitted through the given codes"""
    fine = np.array(sorted(found), dtype=float)
    inverse = np.array([found[k] ** -2 for k in sorted(found)])
    slope, offset = np.polyfit(fine, inverse, 1)
    return lambda code: (offset + slope * code) ** -0.5


def test_fine_law_through_two_codes():
    law = fit_fine_law({0: 2.6e9, 15: 2.3e9})
    assert law(0) == pytest.approx(2.6e9) and law(15) == pytest.approx(2.3e9)
    assert 2.3e9 < law(8) < 2.6e9


def test_sweep_against_the_search_codes(runs):
    done = runs[("sweep",)].result()
    print(done.stderr.strip())
    print(done.stdout.strip())
    assert done.returncode == 0
    values = kit.values(done.stdout)
    coarse = int(values["coarse"])
    swept = {fine: values[f"fine_{fine:04b}_ghz"] * 1e9 for fine in range(trim.FINE_TOP + 1)}
    searched = {fine: f_hz for (c, fine), f_hz in codes_of(done.stderr).items() if c == coarse}
    print(f"the search measured F = {', '.join(f'{fine:04b}' for fine in sorted(searched))} at C={coarse:0{trim.COARSE_BITS}b}")
    assert len(searched) >= 3

    # the sweep reuses the search's codes
    for fine, f_hz in searched.items():
        assert swept[fine] == pytest.approx(f_hz, abs=2e3)

    # each code lies on the bank's law through the search's codes
    law = fit_fine_law(searched)
    off = {fine: swept[fine] / law(fine) - 1 for fine in swept}
    for fine in sorted(off):
        print(f"F={fine:04b}: swept {swept[fine] / 1e9:.4f} GHz, law {law(fine) / 1e9:.4f} GHz, "
              f"{100 * off[fine]:+.3f}%")
    assert max(abs(x) for x in off.values()) < FIT_BAR

    # count the window on the law, leaving codes near its edges undecided
    errors = [abs(law(fine) / trim.TARGET_HZ - 1) for fine in swept]
    sure = sum(e < trim.WINDOW - EDGE_GUARD for e in errors)
    possible = sum(e <= trim.WINDOW + EDGE_GUARD for e in errors)
    print(f"window_codes {values['window_codes']:g}; the law puts {sure} to {possible} codes in the window")
    assert sure <= values["window_codes"] <= possible
    assert values["window_codes"] >= 1


# DR3: start-up with enable edges of 0.1, 5 and 20 ns

@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_startup_with_slow_enable_edges(runs, corner):
    found = {}
    for edge in EDGES_NS:
        try:
            found[edge] = runs[("edge", corner, edge)].result()
        except trim.TrimError as error:
            found[edge] = error
        print(f"{corner}, EN edge {edge:g} ns: {found[edge]}")
    failed = {edge: result for edge, result in found.items() if isinstance(result, Exception)}
    assert not failed, "; ".join(f"{edge:g} ns: {error}" for edge, error in failed.items())

    # each edge ends at the same amplitude, and none holds the outputs on one side for long
    first = found[EDGES_NS[0]]["amplitude_mv"]
    for edge, result in found.items():
        assert abs(result["amplitude_mv"] / first - 1) < EDGE_AMPLITUDE_BAR, f"{edge:g} ns"
        assert result["t90_ns"] <= edge + 20.0, f"{edge:g} ns"


# frequency settling after EN

def test_frequency_settles_soon_after_enable(runs):
    table = runs[("settling",)].result()
    t, vd = table[:, 0], table[:, 1]
    settled = window_frequency(t, vd, SETTLING_STOP_S - SETTLING_WINDOW_S, SETTLING_STOP_S)
    for start in np.arange(10e-9, SETTLING_STOP_S - SETTLING_WINDOW_S - trim.EN_AT_S, 10e-9):
        f_hz = window_frequency(t, vd, trim.EN_AT_S + start, trim.EN_AT_S + start + SETTLING_WINDOW_S)
        print(f"{start * 1e9:5.0f} to {(start + SETTLING_WINDOW_S) * 1e9:.0f} ns after EN: {f_hz / 1e9:.5f} GHz, "
              f"{100 * (f_hz / settled - 1):+.3f}% from the last window")
    early = window_frequency(t, vd, trim.EN_AT_S + SETTLING_AT_S, trim.EN_AT_S + SETTLING_AT_S + SETTLING_WINDOW_S)
    drift = early / settled - 1
    print(f"{SETTLING_AT_S * 1e9:g} ns after EN the VCO runs {100 * drift:+.3f}% from its frequency at "
          f"{SETTLING_STOP_S * 1e9:g} ns (limit {100 * SETTLING_BAR:g}%)")
    assert abs(drift) < SETTLING_BAR
