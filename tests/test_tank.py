"""VCO tank short form"""

import json
import math
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np
import pytest

from rigyro import bank, kit, tank
from tests.build import NETLIST, SIZING, built, sizing, tables_at

WORKERS = 2
HAND_CODE = (2 ** (tank.COARSE_BITS - 1), tank.FINE_OFF)
SHORT_FORM = [(corner,) + code for corner in kit.CORNERS for code in (tank.HIGHEST, tank.LOWEST)]
SHORT_FORM.append(("tt",) + HAND_CODE)
PLAN_BAR = 0.005
HAND_BAR = 0.03
F0 = 2.5e9


@pytest.fixture(scope="module")
def plan():
    return tank.load_plan()


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    for path in (SIZING, NETLIST, tank.DESIGN):
        built(path)
    tables_at("tt")
    work = tmp_path_factory.mktemp("tank")
    setup = tank.prepare(work)
    print(f"tank short form: {len(SHORT_FORM)} .ac points on {WORKERS} workers")

    # run each point in its own folder
    points = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(tank.ac_point, setup, corner, coarse, fine,
                            work / f"ac_{corner}_{coarse:0{tank.COARSE_BITS}b}_{fine:04b}") for corner, coarse, fine in SHORT_FORM]
        for future in as_completed(runs):
            p = future.result()
            points[(p["corner"], p["coarse"], p["fine"])] = p
            print(f"  {p['corner']} {tank.code_text(p['coarse'], p['fine'])}: {p['f_ghz']:.4f} GHz, "
                  f"loop gain {p['loop_gain']:.2f}, tank {p['r_tank_ohm']:.0f} Ohm", flush=True)
    return setup, points


def short_table(points):
    return tank.table_from_points(points.values())


# coverage and agreement with the plan

@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_coverage_at_corner(short, plan, corner):
    _, points = short
    v = tank.reach(short_table(points), corner, plan["shift"], plan["f0_hz"])
    print(f"{corner} with a shift of {100 * plan['shift']:.2f}%: highest {v['high_hz'] * 1e-9:.4f} GHz against "
          f"{v['high_need_hz'] * 1e-9:.4f} GHz ({100 * v['high_margin']:+.2f}%), lowest {v['low_hz'] * 1e-9:.4f} GHz "
          f"against {v['low_need_hz'] * 1e-9:.4f} GHz ({100 * v['low_margin']:+.2f}%)")
    misses = []
    if not v["high_met"]:
        misses.append(f"{tank.code_text(*tank.HIGHEST)} reaches {v['high_hz'] * 1e-9:.4f} GHz, {-100 * v['high_margin']:.2f}% short of "
                      f"{v['high_need_hz'] * 1e-9:.4f} GHz")
    if not v["low_met"]:
        misses.append(f"{tank.code_text(*tank.LOWEST)} stays at {v['low_hz'] * 1e-9:.4f} GHz, {-100 * v['low_margin']:.2f}% above "
                      f"{v['low_need_hz'] * 1e-9:.4f} GHz")
    assert not misses, f"{corner}: " + "; ".join(misses)


def test_short_form_matches_plan(short, plan):
    _, points = short
    off = []
    for (corner, coarse, fine), p in sorted(points.items()):
        planned = plan["table"][corner][(coarse, fine)] * 1e-9
        error = p["f_ghz"] / planned - 1
        print(f"{corner} {tank.code_text(coarse, fine)}: {p['f_ghz']:.4f} GHz, plan {planned:.4f} GHz "
              f"({100 * error:+.3f}%)")
        if abs(error) > PLAN_BAR:
            off.append(f"{corner} {tank.code_text(coarse, fine)} {100 * error:+.2f}%")
    assert not off, f"the plan is stale, run {tank.COMMAND}: " + ", ".join(off)


def test_hand_resonance_at_tt(short):
    setup, points = short
    record, tab = sizing(), tables_at("tt")
    l_nh, c2_ff = record["fitted"]["l_nh"], record["fitted"]["c2_ff"]
    pair_ff = tank.pair_port_ff(tab, setup.pair)
    bank_ff = tank.FINE_ON * bank.hand(setup.unit, tab)["c_off_port_ff"]
    port_ff = c2_ff + pair_ff + setup.design.load_ff + bank_ff

    # the ports are in series across L, so the differential capacitance is half a port's
    hand_hz = 1 / (2 * math.pi * math.sqrt(l_nh * 1e-9 * port_ff * 1e-15 / 2))
    ac_hz = points[("tt",) + HAND_CODE]["f_ghz"] * 1e9
    error = hand_hz / ac_hz - 1
    print(f"tt {tank.code_text(*HAND_CODE)}: L {l_nh:.2f} nH; per port C2 {c2_ff:.1f} + pair {pair_ff:.1f} + load "
          f"{setup.design.load_ff:g} + bank {bank_ff:.1f} = {port_ff:.1f} fF; hand {hand_hz * 1e-9:.4f} GHz, "
          f".ac {ac_hz * 1e-9:.4f} GHz ({100 * error:+.2f}%)")
    assert abs(error) < HAND_BAR, f"hand {hand_hz * 1e-9:.4f} GHz is {100 * error:+.1f}% off the .ac resonance"


def test_loop_gain_at_short_form(short):
    _, points = short
    weak = []
    for (corner, coarse, fine), p in sorted(points.items()):
        print(f"{corner} {tank.code_text(coarse, fine)}: loop gain {p['loop_gain']:.2f}, gm5 {p['gm5_ms']:.2f} mS, "
              f"tank {p['r_tank_ohm']:.0f} Ohm")
        if not p["loop_gain"] >= tank.LOOP_GAIN_MIN:
            weak.append(f"{corner} {tank.code_text(coarse, fine)} {p['loop_gain']:.2f}")
    assert not weak, f"loop gain under {tank.LOOP_GAIN_MIN:g}: " + ", ".join(weak)


def test_loop_gain_over_the_plan(plan):
    # the plan holds every coarse code at both fine ends and three corners; the short form keeps it current
    points = plan["points"]
    codes = {(p["corner"], p["coarse"]) for p in points}
    print(f"{len(points)} points of the plan, {len(codes)} corner and coarse code pairs")
    assert len(codes) == len(kit.CORNERS) * len(tank.COARSE_CODES)
    weakest = min(points, key=lambda p: p["loop_gain"])
    print(f"least loop gain {weakest['loop_gain']:.2f} at {weakest['corner']} "
          f"{tank.code_text(weakest['coarse'], weakest['fine'])}, tank {weakest['r_tank_ohm']:.0f} Ohm")
    assert weakest["loop_gain"] >= tank.LOOP_GAIN_MIN


# judging on made-up tables

def needs(shift, f0=F0):
    return f0 * (1 + tank.OVERLAP) / (1 - shift), f0 * (1 - tank.OVERLAP - shift)


def made_up(high, low, corner="tt"):
    return {corner: {tank.HIGHEST: high, tank.LOWEST: low}}


def ladder(step_at, fine=0.10, top=3e9, corner="tt"):
    """A full table with the given step below each upper code and one fine range throughout"""
    table = {}
    f = top
    for upper in reversed(tank.COARSE_CODES):
        table[(upper, tank.FINE_OFF)] = f
        table[(upper, tank.FINE_ON)] = f * (1 - fine)
        if upper:
            f *= 1 - step_at[upper]
    return {corner: table}


@pytest.mark.parametrize("shift", [0.0, 0.25])
def test_reach_at_its_limits(shift):
    high_need, low_need = needs(shift)
    print(f"shift {shift:g}: highest must reach {high_need * 1e-9:.4f} GHz, lowest {low_need * 1e-9:.4f} GHz")
    cases = [(1 + 1e-4, 1 - 1e-4, True, True), (1 - 1e-4, 1 + 1e-4, False, False),
             (1 + 1e-4, 1 + 1e-4, True, False), (1 - 1e-4, 1 - 1e-4, False, True)]
    for high_factor, low_factor, high_met, low_met in cases:
        v = tank.reach(made_up(high_need * high_factor, low_need * low_factor), "tt", shift, F0)
        print(f"  highest at need x {high_factor:g}: {v['high_met']}, lowest at need x {low_factor:g}: {v['low_met']}")
        assert v["high_need_hz"] == pytest.approx(high_need, rel=1e-12)
        assert v["low_need_hz"] == pytest.approx(low_need, rel=1e-12)
        assert (v["high_met"], v["low_met"]) == (high_met, low_met)
        assert (v["high_margin"] > 0, v["low_margin"] > 0) == (high_met, low_met)


@pytest.mark.parametrize("upper", [1, 4, 7])
def test_step_at_the_fine_range_limit(upper):
    fine = 0.10
    limit = fine - tank.OVERLAP
    for factor, met in ((1 - 1e-4, True), (1 + 1e-4, False)):
        step_at = {code: 0.05 for code in tank.COARSE_CODES}
        step_at[upper] = limit * factor
        rows = tank.steps(ladder(step_at, fine), "tt")
        row = next(r for r in rows if r["upper"] == upper)
        print(f"step into C={upper:0{tank.COARSE_BITS}b} at {100 * row['step']:.4f}% against {100 * limit:g}%: met {row['met']}")
        assert row["lower"] == upper - 1 and row["fine"] == pytest.approx(fine, rel=1e-12)
        assert row["step"] == pytest.approx(limit * factor, rel=1e-9)
        assert row["met"] is met and (row["margin"] > 0) == met
        assert all(r["met"] for r in rows if r["upper"] != upper)


def test_worst_shift_takes_the_larger():
    slow = dict(corner="slow_hot", coarse=7, fine=0, shift=0.2)
    fast = dict(corner="fast_cold", coarse=0, fine=15, shift=0.3)
    for runs in ([slow, fast], [fast, slow]):
        shift, run = tank.worst_shift(runs)
        order = ", ".join(f"{r['corner']} {r['shift']:g}" for r in runs)
        print(f"shifts {order}: {shift:g} at {run['corner']}")
        assert shift == 0.3 and run is fast


def test_worst_shift_takes_the_larger_size_either_way():
    below = dict(corner="slow_hot", coarse=7, fine=0, shift=0.2)
    above = dict(corner="fast_cold", coarse=0, fine=15, shift=-0.3)
    for runs in ([below, above], [above, below]):
        shift, run = tank.worst_shift(runs)
        print(f"shifts {', '.join(str(r['shift']) for r in runs)}: band {shift:g} from {run['corner']}")
        assert shift == 0.3 and run is above


@pytest.mark.parametrize("tight", [1, tank.COARSE_CODES[-1]])
def test_judge_names_the_least_margin(tight):
    step_at = {code: 0.03 + 0.002 * code for code in tank.COARSE_CODES}
    step_at[tight] = 0.075
    table = ladder(step_at, top=2.7e9)
    v = tank.judge(table, "tt", 0.0, F0)
    w = v["worst_step"]
    print(f"tightest step into C={tight:0{tank.COARSE_BITS}b}: worst step {w['lower']:0{tank.COARSE_BITS}b} to {w['upper']:0{tank.COARSE_BITS}b}, "
          f"margin {100 * w['margin']:.2f}%, met {v['met']}")
    assert w["upper"] == tight
    assert w["margin"] == min(r["margin"] for r in v["steps"])
    assert v["high_met"] and v["low_met"] and v["met"]


def test_judge_misses_on_a_step():
    step_at = {code: 0.05 for code in tank.COARSE_CODES}
    step_at[3] = 0.09
    table = ladder(step_at, top=2.7e9)
    v = tank.judge(table, "tt", 0.0, F0)
    print(f"one step of 9% against a fine range of 10%: met {v['met']}, worst into C={v['worst_step']['upper']:0{tank.COARSE_BITS}b}")
    assert v["high_met"] and v["low_met"] and not v["met"]
    assert tank.judge(table, "tt", 0.0, F0, full=False)["met"]


@pytest.mark.parametrize("shift", [-0.01, 1.0, 1.5, math.nan, math.inf, None, "0.3", False])
def test_shift_out_of_sense_is_refused(shift):
    print(f"a shift of {shift!r}")
    with pytest.raises(tank.TankError, match="out of sense"):
        tank.reach(made_up(3e9, 2e9), "tt", shift, F0)


def test_transient_without_a_shift_is_refused():
    print("transients whose shift is nan, none, a string or missing")
    for shift in (math.nan, None, "0.3"):
        with pytest.raises(tank.TankError, match="fast_cold has no shift"):
            tank.worst_shift([dict(corner="slow_hot", shift=0.2), dict(corner="fast_cold", shift=shift)])
    with pytest.raises(tank.TankError, match="fast_cold has no shift"):
        tank.worst_shift([dict(corner="slow_hot", shift=0.2), dict(corner="fast_cold")])
    with pytest.raises(tank.TankError, match="no transient"):
        tank.worst_shift([])


def test_missing_code_is_refused():
    full = ladder({code: 0.05 for code in tank.COARSE_CODES})
    print("tables without the highest code, the lowest code, C=0011 F=1111 or a corner")
    for code, judged in ((tank.HIGHEST, tank.reach), (tank.LOWEST, tank.reach), ((3, tank.FINE_ON), tank.judge)):
        table = {"tt": dict(full["tt"])}
        del table["tt"][code]
        with pytest.raises(tank.TankError, match=f"no resonance at tt {tank.code_text(*code)}"):
            judged(table, "tt", 0.1, F0)
    with pytest.raises(tank.TankError, match="no resonance at slow_hot"):
        tank.reach(full, "slow_hot", 0.1, F0)


def test_frequency_that_is_not_a_number_is_refused():
    print("a table that holds nan, zero and a string")
    for value in (math.nan, 0.0, "2.1e9", True):
        with pytest.raises(tank.TankError, match="not a frequency"):
            tank.reach(made_up(value, 2e9), "tt", 0.1, F0)


# garbled and missing inputs

def parallel_tank(f, f_res=2e9, l_h=40e-9, g_s=0.5e-3):
    """Differential impedance of a parallel GLC"""
    c_f = 1 / ((2 * math.pi * f_res) ** 2 * l_h)
    w = 2 * np.pi * np.asarray(f)
    return 1 / (g_s + 1j * (w * c_f - 1 / (w * l_h)))


def test_resonance_of_a_parallel_tank():
    f = np.logspace(np.log10(0.5e9), np.log10(8e9), 481)
    f_res, g_res = tank.resonance(f, parallel_tank(f))
    print(f"parallel GLC at 2 GHz and 0.5 mS: {f_res * 1e-9:.5f} GHz, {g_res * 1e3:.4f} mS")
    assert f_res == pytest.approx(2e9, rel=1e-4)
    assert g_res == pytest.approx(0.5e-3, rel=1e-3)


def test_resonance_refuses_garbled_sweeps():
    f = np.logspace(np.log10(0.5e9), np.log10(8e9), 481)
    print("a tank resonant below the sweep, one above it, and a sweep one point short")
    with pytest.raises(tank.TankError, match="not inductive"):
        tank.resonance(f, parallel_tank(f, f_res=0.3e9))
    with pytest.raises(tank.TankError, match="does not cross zero"):
        tank.resonance(f, parallel_tank(f, f_res=10e9))
    with pytest.raises(tank.TankError, match="480 frequencies against 481"):
        tank.resonance(f[1:], parallel_tank(f))


def write_columns(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, text, message", [
    ("wrong header", " frequency zr zq\n 1e9 1 2\n 2e9 1 2\n", "unexpected columns"),
    ("short row", " frequency zr zi\n 1e9 1 2\n 2e9 1\n", ":3: 2 values on a row of 3"),
    ("non-number", " frequency zr zi\n 1e9 1 2\n 2e9 1 x2\n", "unreadable line"),
    ("empty", "", "unexpected columns"),
])
def test_read_columns_refuses(tmp_path, case, text, message):
    print(f"a data file with a {case}")
    path = write_columns(tmp_path / "tank_ac.data", text)
    with pytest.raises(tank.TankError, match=message):
        tank.read_columns(path, ("zr", "zi"), 2)


def test_read_columns_reads_and_refuses_missing(tmp_path):
    print("a good data file and a missing one")
    path = write_columns(tmp_path / "tank_ac.data", " frequency zr zi\n 1e9 1 2\n 2e9 3 -4\n")
    assert tank.read_columns(path, ("zr", "zi"), 2).tolist() == [[1e9, 1, 2], [2e9, 3, -4]]
    with pytest.raises(tank.TankError, match="wrote no data file"):
        tank.read_columns(tmp_path / "none.data", ("zr", "zi"), 2)


@pytest.fixture
def plan_text():
    return built(tank.PLAN).read_text()


def test_load_plan_refuses_missing(tmp_path):
    print("no plan file")
    with pytest.raises(tank.TankError, match="no tank plan"):
        tank.load_plan(tmp_path / "tank_plan.json")


def test_load_plan_refuses_other_generator(tmp_path, plan_text):
    print("a plan written by another tool")
    plan = json.loads(plan_text)
    plan["generated_by"] = "by hand"
    path = tmp_path / "tank_plan.json"
    path.write_text(json.dumps(plan))
    with pytest.raises(tank.TankError, match="does not name rigyro.tank"):
        tank.load_plan(path)


@pytest.mark.parametrize("shift", ["0.46", None, -0.1, 1.2, True, "NaN"])
def test_load_plan_refuses_garbled_shift(tmp_path, plan_text, shift):
    print(f"a plan with a shift of {shift!r}")
    plan = json.loads(plan_text)
    plan["shift"] = float(shift) if shift == "NaN" else shift
    path = tmp_path / "tank_plan.json"
    path.write_text(json.dumps(plan))
    with pytest.raises(tank.TankError, match="out of sense"):
        tank.load_plan(path)


def test_load_plan_refuses_a_truncated_file(tmp_path, plan_text):
    print("a plan cut off halfway")
    path = tmp_path / "tank_plan.json"
    path.write_text(plan_text[:len(plan_text) // 2])
    with pytest.raises(tank.TankError, match="not a readable tank plan"):
        tank.load_plan(path)


def test_read_design_refuses_missing_pair(tmp_path):
    print("a design file without [pair]")
    path = tmp_path / "vco.toml"
    path.write_text("[target]\nfrequency_ghz = 2.5\nload_ff = 20\ntank_ff = 180\nswing_mvpp = 500\n")
    with pytest.raises(tank.TankError, match="not a readable design file.*'pair'"):
        tank.read_design(path)


# oscillation from synthetic waveforms

def waveform(amplitude, f_hz=1.7321e9, t_stop=tank.T_STOP_S, step=tank.STEP_S):
    t = np.arange(0, t_stop + step / 2, step)
    return t, amplitude(t) * np.sin(2 * np.pi * f_hz * t)


def test_oscillation_of_a_settled_sine():
    t, vd = waveform(lambda t: np.full_like(t, 0.25))
    out = tank.oscillation(t, vd)
    print(f"settled sine at 1.7321 GHz, 500 mVpp: {out['f_ghz']:.5f} GHz, {out['vpp_mv']:.1f} mVpp, drift "
          f"{out['drift_pct']:+.4f}%, growth {out['growth_pct']:+.4f}%")
    assert out["f_ghz"] == pytest.approx(1.7321, rel=1e-3)
    assert out["vpp_mv"] == pytest.approx(500, rel=1e-3)

    # take plain lists as well
    assert tank.oscillation(list(t), list(vd)) == out


def test_oscillation_refuses_a_growing_sine():
    t, vd = waveform(lambda t: 0.01 * np.exp(t / 10e-9))
    print(f"sine growing e-fold in 10 ns, {1e3 * np.ptp(vd[-2000:]):.0f} mVpp at the end")
    with pytest.raises(tank.TankError, match="not settled"):
        tank.oscillation(t, vd)


@pytest.mark.parametrize("case, amplitude, message", [
    ("flat line", 0.0, "rising zero crossings"),
    ("sine of 20 mVpp", 0.01, "no oscillation"),
])
def test_oscillation_refuses_no_oscillation(case, amplitude, message):
    print(f"a {case}")
    t, vd = waveform(lambda t: np.full_like(t, amplitude))
    with pytest.raises(tank.TankError, match=message):
        tank.oscillation(t, vd)
