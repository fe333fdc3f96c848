"""Equivalent-network fit"""

import math

import numpy as np
import pytest

from rigyro import fit

F0 = 2.5e9
SWEEP = np.logspace(math.log10(F0 / 100), math.log10(F0 * 8), 300)
KNOWN = dict(l=45e-9, rs=50.0, cp=80e-15, rp=10e3)

# a lossy Rs with a high Rp, and a small Rs with the low Rp that gives the same Q at f0
LOSSY_RS = dict(l=45e-9, rs=60.0, cp=80e-15, rp=30e3)
LOSSY_RP = dict(l=45e-9, rs=10.0, cp=80e-15, rp=7008.0)


def port(elements, f=SWEEP, noise=0.005, seed=1):
    """Port impedance of the network with a relative complex noise of the given size"""
    rng = np.random.default_rng(seed)
    z = fit.network(f, **elements)
    return z * (1 + noise * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))))


def quality(elements):
    z = complex(fit.network(F0, **elements))
    return z.imag / z.real


def test_known_network_comes_back():
    print("fit through resonance of a network with Rp = 10 kOhm, started 30 % off")
    start = dict(l=60e-9, rs=35.0, cp=60e-15, rp=13e3)
    r = fit.through_resonance(SWEEP, port(KNOWN), F0 / 4, start)
    print(", ".join(f"{k} {r[k] / KNOWN[k] - 1:+.2%}" for k in fit.ELEMENTS), f"Rp interval x{r['spread']['rp']:.3f}")
    assert r["rp"] == pytest.approx(KNOWN["rp"], rel=0.05)
    for k in ("l", "rs", "cp"):
        assert r[k] == pytest.approx(KNOWN[k], rel=0.02)
    assert r["f_res"] == pytest.approx(1 / (2 * math.pi * math.sqrt(KNOWN["l"] * KNOWN["cp"])), rel=0.01)


@pytest.mark.parametrize("truth, start", [(LOSSY_RS, LOSSY_RP), (LOSSY_RP, LOSSY_RS)], ids=["lossy_rs", "lossy_rp"])
def test_rs_and_rp_are_told_apart(truth, start):
    print(f"Rs {truth['rs']:g} Ohm, Rp {truth['rp']:g} Ohm, started from Rs {start['rs']:g}, Rp {start['rp']:g}")
    assert quality(truth) == pytest.approx(quality(start), rel=1e-3)
    r = fit.through_resonance(SWEEP, port(truth), F0 / 4, start)
    print(f"fitted Rs {r['rs']:.2f} Ohm, Rp {r['rp']:.0f} Ohm")
    assert r["rs"] == pytest.approx(truth["rs"], rel=0.1)
    assert r["rp"] == pytest.approx(truth["rp"], rel=0.1)
    assert abs(math.log(r["rs"] / truth["rs"])) < abs(math.log(r["rs"] / start["rs"])) / 5
    assert abs(math.log(r["rp"] / truth["rp"])) < abs(math.log(r["rp"] / start["rp"])) / 5


def test_sweep_below_resonance_leaves_rp_open():
    print("a sweep that stops at f0 / 2, far below the resonance")
    low = SWEEP[SWEEP < F0 / 2]
    with pytest.raises(fit.Undetermined, match="no resonance peak"):
        fit.through_resonance(low, port(KNOWN, low), F0 / 4, KNOWN)


def test_sweep_short_of_the_peak_leaves_rp_open():
    print("a sweep that stops just past the resonance")
    short = SWEEP[SWEEP < 3e9]
    with pytest.raises(fit.Undetermined, match="short of"):
        fit.through_resonance(short, port(KNOWN, short), F0 / 4, KNOWN)


@pytest.mark.parametrize("rp", [1e6, 1e8])
def test_rp_beyond_reach_leaves_rp_open(rp):
    print(f"a network with Rp = {rp:g} Ohm, far above the peak of Re(Z)")
    with pytest.raises(fit.Undetermined, match="interval|bound") as failure:
        fit.through_resonance(SWEEP, port(dict(KNOWN, rp=rp)), F0 / 4, KNOWN)
    print(failure.value)


def test_missing_or_garbled_input_fails():
    print("NaN in Z, too few points, mismatched arrays, a bad start")
    z = port(KNOWN)
    z[100] = complex("nan")
    with pytest.raises(fit.FitError, match="not finite"):
        fit.through_resonance(SWEEP, z, F0 / 4, KNOWN)
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit(SWEEP, z, F0 / 4, 2 * F0, KNOWN)
    with pytest.raises(fit.FitError, match=r"only \d points"):
        fit.fit(SWEEP, port(KNOWN), F0, 1.05 * F0, KNOWN)
    sparse = np.array([1e9, 2e9, 3e9, 6e9, 7e9, 19e9])
    with pytest.raises(fit.FitError, match="only"):
        fit.through_resonance(sparse, port(KNOWN, sparse), F0 / 4, KNOWN)
    with pytest.raises(fit.FitError, match="against"):
        fit.fit(SWEEP, port(KNOWN)[:-1], F0 / 4, 2 * F0, KNOWN)
    with pytest.raises(fit.FitError, match="start value"):
        fit.fit(SWEEP, port(KNOWN), F0 / 4, 2 * F0, dict(KNOWN, rs=float("nan")))
