"""FAI large-signal bench"""

import math

import numpy as np
import pytest

from rigyro import fai_ac, fai_large, fit, kit
from tests.build import bench, corner_headers, NETLIST, built, sizing

F0 = 2.5e9
PERIODS = fai_large.PERIODS


def record_of(amplitude, phase, extra=lambda t: 0.0, settle=2e-9, step=2e-12, jitter=0.0):
    """A sampled cosine of known amplitude and phase, after a settling stretch of unrelated signal"""
    t = np.arange(0, settle + PERIODS / F0 + step / 2, step)
    if jitter:
        t = t + jitter * step * np.sin(7.3 * np.arange(len(t)))
        t[0], t[-1] = 0.0, settle + PERIODS / F0
    x = amplitude * np.cos(2 * np.pi * F0 * t + phase) + extra(t)
    x = np.where(t < settle - 0.5e-9, x + 0.2 * np.exp(-t / 0.3e-9), x)
    return t, x


def write_wave(path, rows, head=None):
    head = head or " time " + " ".join(fai_large.COLUMNS)
    path.write_text(head + "\n" + "\n".join(rows) + "\n")
    return path


def test_fundamental_recovers_amplitude_and_phase():
    print("a 0.3 V cosine at 40 degrees, on a DC level, with uneven samples")
    t, x = record_of(0.3, math.radians(40), extra=lambda t: 0.65, jitter=0.3)
    x1 = fai_large.fundamental(t, x, F0)
    print(f"  |X1| {abs(x1):.6f} V, phase {math.degrees(np.angle(x1)):.4f} deg")
    assert abs(x1) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(x1) == pytest.approx(math.radians(40), abs=1e-3)


def test_harmonics_do_not_leak_into_the_fundamental():
    print("the same cosine with a second harmonic of 30% and a third of 10%")
    t, x = record_of(0.3, -1.1, extra=lambda t: 0.09 * np.cos(4 * np.pi * F0 * t + 0.4)
                     + 0.03 * np.sin(6 * np.pi * F0 * t))
    x1 = fai_large.fundamental(t, x, F0)
    x2 = fai_large.fundamental(t, x, 2 * F0, 2 * PERIODS)
    print(f"  |X1| {abs(x1):.6f} V, |X2| {abs(x2):.6f} V")
    assert abs(x1 - 0.3 * np.exp(-1.1j)) < 1e-3 * 0.3
    assert abs(x2) == pytest.approx(0.09, rel=1e-3)


def test_impedance_and_inductance_of_a_known_network():
    print("port current and voltage of a known Rs, L, Cp network")
    l, rs, cp, rp = 45e-9, 40.0, 82e-15, 1e15
    z = complex(fit.network(F0, l, rs, cp, rp))
    t, i = record_of(70e-6, 0.2)
    _, v = record_of(abs(z) * 70e-6, 0.2 + np.angle(z))
    z1 = fai_large.fundamental(t, v, F0) / fai_large.fundamental(t, i, F0)
    l_fund, rs_fund = fai_large.inductance(z1, F0, cp, rp)
    print(f"  |Z| {abs(z):.1f} Ohm, L {l_fund * 1e9:.4f} nH, Rs {rs_fund:.3f} Ohm")
    assert l_fund == pytest.approx(l, rel=1e-3)
    assert rs_fund == pytest.approx(rs, rel=0.02)


def test_missing_garbled_and_short_data_fail(tmp_path):
    print("data files that are absent, garbled, short, misnamed or not finite")
    with pytest.raises(fai_large.BenchError, match="no data file"):
        fai_large.read_wave(tmp_path / "none.data")
    good = [f"{k * 2e-12:.6e} 0.1 1e-5 0.65 0.1 0.66" for k in range(500)]
    with pytest.raises(fai_large.BenchError, match="unreadable"):
        fai_large.read_wave(write_wave(tmp_path / "garbled.data", good[:200] + ["1e-9 0.1 x 0.65 0.1 0.66"]))
    with pytest.raises(fai_large.BenchError, match="too few"):
        fai_large.read_wave(write_wave(tmp_path / "short.data", good[:20]))
    with pytest.raises(fai_large.BenchError, match="3 values on a row of 6"):
        fai_large.read_wave(write_wave(tmp_path / "ragged.data", good[:200] + ["1e-9 0.1 0.65"]))
    with pytest.raises(fai_large.BenchError, match="unexpected columns"):
        fai_large.read_wave(write_wave(tmp_path / "names.data", good, " time vdm vcm"))
    with pytest.raises(fai_large.BenchError, match="not finite"):
        fai_large.read_wave(write_wave(tmp_path / "nan.data", good[:200] + ["1e-9 nan 1e-5 0.65 0.1 0.66"]))
    with pytest.raises(fai_large.BenchError, match="does not rise"):
        fai_large.read_wave(write_wave(tmp_path / "time.data", good[:200] + good[:200]))


def test_record_too_short_or_too_coarse_fails():
    print("a record of fewer than eight periods, and one of too few samples a period")
    t = np.arange(0, 3e-9, 2e-12)
    with pytest.raises(fai_large.BenchError, match="shorter than"):
        fai_large.fundamental(t, np.cos(2 * np.pi * F0 * t), F0)
    t = np.arange(0, 6e-9, 20e-12)
    with pytest.raises(fai_large.BenchError, match="fewer than"):
        fai_large.fundamental(t, np.cos(2 * np.pi * F0 * t), F0)
    t = np.arange(0, 6e-9, 2e-12)
    with pytest.raises(fai_large.BenchError, match="not finite"):
        fai_large.fundamental(t, np.where(t > 5e-9, np.nan, 0.0), F0)


def figures(err_pct, port_mv=0.0, internal_mv=0.0):
    return dict(l_fund_err_pct=err_pct, cm_port_shift_mv=port_mv, cm_internal_shift_mv=internal_mv)


@pytest.mark.parametrize("ratio, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_inductance_limit_either_side_of_ten_percent(ratio, ok):
    err = fai_large.l_error_pct(ratio * 45e-9, 45e-9)
    print(f"L at {ratio:.3f} of the fit: {err:.2f}%, expected {'pass' if ok else 'fail'}")
    assert err == pytest.approx(100 * abs(ratio - 1))
    assert fai_large.passes(figures(err)) is ok


@pytest.mark.parametrize("shift, ok", [(49.9, True), (-49.9, True), (50.1, False), (-50.1, False)])
def test_common_mode_limit_either_side_of_fifty_millivolts(shift, ok):
    print(f"a common-mode shift of {shift} mV on the ports, then on the internal nodes")
    assert fai_large.passes(figures(1.0, port_mv=shift)) is ok
    assert fai_large.passes(figures(1.0, internal_mv=shift)) is ok


def test_unjudgeable_figures_fail():
    print("a figure that is missing or not a number")
    assert not fai_large.passes({"l_fund_err_pct": 1.0, "cm_port_shift_mv": 0.0})
    assert not fai_large.passes(figures(float("nan")))
    with pytest.raises(fai_large.BenchError):
        fai_large.l_error_pct(float("nan"), 45e-9)


def test_worst_run_in_both_orders():
    print("worst of 9.9% and 10.1%, in both orders, and a NaN among them")
    runs = [dict(name="a", l_fund_err_pct=9.9), dict(name="b", l_fund_err_pct=10.1)]
    assert fai_large.worst(runs)["name"] == "b"
    assert fai_large.worst(list(reversed(runs)))["name"] == "b"
    runs.append(dict(name="c", l_fund_err_pct=float("nan")))
    assert fai_large.worst(runs)["name"] == "c"
    assert fai_large.worst(list(reversed(runs)))["name"] == "c"
    with pytest.raises(fai_large.BenchError):
        fai_large.worst([])


def test_unreachable_swing_fails(monkeypatch, tmp_path):
    print("a port that stays at 300 mVpp whatever the drive")
    monkeypatch.setattr(fai_large, "simulate", lambda *args, **kwargs: dict(vpp_mv=300.0))
    small = dict(l_nh=45.0, rs_ohm=40.0, cp_ff=82.0, rp_kohm=1e12)
    with pytest.raises(fai_large.BenchError, match="did not land"):
        fai_large.run("h", "n", 28e-6, tmp_path, F0, 600.0, small)


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("large")
    return folder, sizing(), corner_headers(folder)


def test_ngspice_failure_is_raised(setup, tmp_path):
    folder, record, headers = setup
    print("a netlist without the fai subcircuit")
    broken = tmp_path / "broken.spice"
    broken.write_text("* no subcircuit here\n")
    with pytest.raises(kit.SimulationError):
        fai_large.simulate(headers["tt"], broken, 28e-6, tmp_path / "run", F0, 0.3)


def small_signal(setup, corner, name):
    folder, record, headers = setup
    cell = bench(record)
    small = fai_ac.run(headers[corner], built(NETLIST), cell.ibias, folder / f"{name}_ac", cell.f0, code=cell.code,
                       sink_a=cell.sink)
    return cell, small


def test_halving_the_step_moves_l_by_well_under_one_percent(setup):
    folder, record, headers = setup
    cell, small = small_signal(setup, "tt", "step")
    found = {}
    for step in (fai_large.STEP_S, fai_large.STEP_S / 2):
        raw = fai_large.simulate(headers["tt"], built(NETLIST), cell.ibias, folder / f"step_{step * 1e12:g}ps", cell.f0,
                                 0.31, step, code=cell.code, sink_a=cell.sink)
        found[step], _ = fai_large.inductance(raw["z1"], cell.f0, small["cp_ff"] * 1e-15,
                                               fai_large.shunt_resistance(small))
        print(f"tt: step {step * 1e12:g} ps, {raw['vpp_mv']:.1f} mVpp, L {found[step] * 1e9:.4f} nH")
    change = 100 * abs(found[fai_large.STEP_S] - found[fai_large.STEP_S / 2]) / found[fai_large.STEP_S / 2]
    print(f"tt: halving the step moves L by {change:.3f}%")
    assert change < 0.2


def test_small_drive_agrees_with_small_signal_fit(setup):
    folder, record, headers = setup
    cell, small = small_signal(setup, "tt", "small")
    r = fai_large.run(headers["tt"], built(NETLIST), cell.ibias, folder / "small_tran", cell.f0, 20.0, small,
                      code=cell.code, sink_a=cell.sink)
    print(f"tt at {r['vpp_mv']:.1f} mVpp: L from the fundamental {r['l_fund_nh']:.3f} nH, fit {r['l_fit_nh']:.3f} nH, "
          f"{r['l_fund_err_pct']:.2f}%")
    assert r["l_fund_err_pct"] <= 3.0
