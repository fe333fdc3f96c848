"""VCO operating point and DC latch check"""

import json
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from rigyro import kit, trim
from tests.build import ROOT, SIZING, built

DECK = ROOT / "benches" / "vco_dc.sp"
NETLIST = ROOT / "build" / "spice" / "vco.spice"
RULES = SIZING.parent / "fai_rules.json"
MIDDLE = (2 ** (trim.COARSE_BITS - 1), 8)
SPAN_A = 0.5e-3
STEP_A = 5e-6
HYSTERESIS_MV = 1.0
PAIR_MA = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["pair"]["current_ma"]
FIGURES = ("idd_ma", "vcm_port", "voff_mv", "bias_v", "stage1_ma", "stage2_ma", "pair_ma")


class DcError(RuntimeError):
    pass


def run(corner, folder, enable=1, code=MIDDLE, netlist=NETLIST):
    """The operating point and the up and down sweeps of one corner"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    text = kit.fill(DECK, HEADER=header.resolve(), NETLIST=Path(built(netlist)).resolve(), EN=enable,
                    CODE=trim.code_sources(*code), SPAN=f"{SPAN_A:g}", STEP=f"{STEP_A:g}", UP="up.data", DOWN="down.data")
    _, values = kit.ngspice(text, folder, "vco_dc")
    if values.get("vco_dc_done") != 1:
        raise DcError(f"vco_dc stopped early at {corner}; see {folder / 'vco_dc.log'}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise DcError(f"vco_dc printed no {' '.join(missing)} at {corner}")
    rows = int(round(2 * SPAN_A / STEP_A)) + 1
    up = kit.read_columns(folder / "up.data", ("vd",), rows, DcError)
    down = kit.read_columns(folder / "down.data", ("vd",), rows, DcError, falling=True)
    return values, up, down


def hysteresis(up, down):
    """The largest gap between the up and down sweeps at one drive, in mV, and the drive there in mA"""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.ndim != 2 or down.ndim != 2 or len(up) < 3 or len(down) < 3:
        raise DcError("too few points to judge a sweep")
    back = np.interp(up[:, 0], down[::-1, 0], down[::-1, 1])
    gap = np.abs(up[:, 1] - back)
    k = int(np.argmax(gap))
    return float(gap[k] * 1e3), float(up[k, 0] * 1e3)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("vco_dc")
    jobs = [(corner, enable) for corner in kit.CORNERS for enable in (1, 0)]
    print(f"vco_dc: {len(jobs)} runs on 2 workers")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(run, job[0], work / f"{job[0]}_en{job[1]}", job[1]) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_no_hysteresis_in_a_differential_dc_sweep(runs, corner):
    _, up, down = runs[(corner, 1)]
    gap, where = hysteresis(up, down)
    print(f"{corner}: up and down sweeps of +-{SPAN_A * 1e3:g} mA part by {gap:.2f} mV at {where:+.3f} mA")
    assert gap < HYSTERESIS_MV


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_balanced_point_is_unique(runs, corner):
    values, up, down = runs[(corner, 1)]
    zero = [float(np.interp(0.0, s[:, 0], s[:, 1])) * 1e3 for s in (up, down[::-1])]
    print(f"{corner}: {zero[0]:.3f} mV up, {zero[1]:.3f} mV down and {values['voff_mv']:.3f} mV at the "
          "operating point, at zero drive")
    assert max(abs(v) for v in zero + [values["voff_mv"]]) < 1.0


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_enabled_operating_point_matches_the_fai_bench(runs, corner):
    values, _, _ = runs[(corner, 1)]
    rules = json.loads(built(RULES).read_text())
    step = rules["ladder"][corner][MIDDLE[0]]
    print(f"{corner}: ports at {values['vcm_port']:.3f} V, stages {values['stage1_ma']:.3f} and "
          f"{values['stage2_ma']:.3f} mA (FAI bench {step['gm1_ma']:.3f} and {step['gm2_ma']:.3f} mA), "
          f"pair {values['pair_ma']:.3f} mA, supply {values['idd_ma']:.3f} mA")

    # hold the stage currents of the FAI bench with its port sinks, and the planned pair current
    assert values["stage1_ma"] == pytest.approx(step["gm1_ma"], rel=0.03)
    assert values["stage2_ma"] == pytest.approx(step["gm2_ma"], rel=0.03)
    assert values["pair_ma"] == pytest.approx(PAIR_MA, rel=0.05)
    if corner == "tt":
        vcm = json.loads(built(SIZING).read_text())["fitted"]["vcm_port_v"]
        assert values["vcm_port"] == pytest.approx(vcm, abs=0.02)


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_disabled_draws_no_current(runs, corner):
    values, _, _ = runs[(corner, 0)]
    print(f"{corner}, EN low: supply {values['idd_ma'] * 1e3:.3f} uA, bias line {values['bias_v'] * 1e3:.1f} mV, "
          f"stages {values['stage1_ma'] * 1e3:.3f} and {values['stage2_ma'] * 1e3:.3f} uA, pair "
          f"{values['pair_ma'] * 1e3:.3f} uA")
    # hold the bias line far under any threshold, so that every tail is off
    assert values["bias_v"] < 0.1
    assert max(values["stage1_ma"], values["stage2_ma"], values["pair_ma"]) < 1e-3
    assert abs(values["idd_ma"]) < 2e-3


def test_hysteresis_measure_in_both_orders():
    drive = np.linspace(-1, 1, 21)
    plain = np.column_stack([drive, drive])
    bent = plain.copy()
    bent[15, 1] += 0.3
    print("a 300 mV step on one sweep, on the up sweep and then the down sweep")
    assert hysteresis(bent, plain[::-1]) == pytest.approx((300.0, drive[15] * 1e3))
    assert hysteresis(plain, bent[::-1]) == pytest.approx((300.0, drive[15] * 1e3))
    assert hysteresis(plain, plain[::-1]) == (0.0, -1000.0)


def test_garbled_or_short_sweeps_fail(tmp_path):
    print("a sweep of two points, a missing file and a garbled row")
    with pytest.raises(DcError, match="too few"):
        hysteresis([[0, 0], [1, 1]], [[1, 1], [0, 0]])
    with pytest.raises(DcError, match="no data file"):
        kit.read_columns(tmp_path / "none.data", ("vd",), 3, DcError)
    (tmp_path / "bad.data").write_text("v-sweep vd\n0 0\n1 x\n2 2\n")
    with pytest.raises(DcError, match="unreadable"):
        kit.read_columns(tmp_path / "bad.data", ("vd",), 3, DcError)

    # hold the sense of a swept column
    (tmp_path / "up.data").write_text("v-sweep vd\n0 0\n1 1\n2 2\n")
    assert len(kit.read_columns(tmp_path / "up.data", ("vd",), 3, DcError)) == 3
    with pytest.raises(DcError, match="does not fall"):
        kit.read_columns(tmp_path / "up.data", ("vd",), 3, DcError, falling=True)
