"""FAI small-signal bench"""

import math

import numpy as np
import pytest

from rigyro import blocks, equations, fai_ac, fit, kit
from tests.build import NETLIST, bench, built, sizing

F0 = 2.5e9
GM, C1, C2, GO1, GO2 = 1.4142e-3, 180e-15, 160e-15, 0.2e-3, 0.2e-3


def synthetic(l_scale=1.0, z_override=None):
    """Bench data of an ideal gyrator whose port follows Figure 2.6 exactly"""
    f = np.logspace(math.log10(F0 / 100), math.log10(F0 * 8), 300)
    w = 2 * np.pi * f
    l = equations.inductance(C1, GM, GM) * l_scale
    rs = equations.series_resistance(GO1, GM, GM)
    z = fit.network(f, l, rs, C2 / 2, 2 / GO2) if z_override is None else z_override(f)
    ones = np.ones_like(f)
    return {"f": f, "gm1": GM * ones + 0j, "gm2": GM * ones + 0j, "y1": GO1 + 1j * w * C1, "y2": GO2 + 1j * w * C2,
            "z": z, "gc1": 2.8e-3 * ones + 0j, "gc2": 2.8e-3 * ones + 0j, "yc1": 5e-3 * ones + 0j, "yc2": 4e-3 * ones + 0j}


def test_figures_recover_a_known_network():
    print("fit of an exact Figure 2.6 port")
    r = fai_ac.figures(synthetic(), {}, F0, l_target=45e-9)
    assert r["l_nh"] == pytest.approx(45.0, rel=2e-3)
    assert r["l_model_err_pct"] < 0.2
    assert r["rs_ohm"] == pytest.approx(50.0, rel=0.02)
    assert r["cp_ff"] == pytest.approx(80.0, rel=0.01)
    assert r["rp_kohm"] == pytest.approx(10.0, rel=0.05)
    assert r["cm_loop_gain"] == pytest.approx(2.8 * 2.8 / (5 * 4))
    assert r["l_target_err_pct"] == pytest.approx(0.0, abs=0.3)


def test_finite_rp_is_reported_against_the_model():
    print("Rp of a port with a finite 2 / go2")
    r = fai_ac.figures(synthetic(), {}, F0)
    print(f"Rp {r['rp_kohm']:.3f} kOhm against {2 / GO2 * 1e-3:.3f} kOhm, {r['rp_model_err_pct']:.3f} %")
    assert r["rp_model_err_pct"] < 5


def test_undetermined_rp_is_left_out():
    print("a port whose Rp lies far above the peak of Re(Z)")
    r = fai_ac.figures(synthetic(z_override=lambda f: fit.network(f, 45e-9, 50, 80e-15, 1e8)), {}, F0, l_target=45e-9)
    print(f"  rp not determined: {r['rp_not_determined']}")
    assert "rp_kohm" not in r and "rp_model_err_pct" not in r
    for name in ("l_nh", "l_model_err_pct", "l_target_err_pct", "rs_model_err_pct", "cp_model_err_pct", "q"):
        assert math.isfinite(r[name])
    assert r["l_model_err_pct"] < 0.2


def test_inductance_twice_the_model_is_reported_as_such():
    print("a port with twice the equation's L")
    r = fai_ac.figures(synthetic(l_scale=2.0), {}, F0)
    assert r["l_model_err_pct"] == pytest.approx(100.0, rel=0.01)


def test_capacitive_port_fails():
    print("a port that is a capacitor")
    with pytest.raises(fit.FitError):
        fai_ac.figures(synthetic(z_override=lambda f: 1 / (2j * np.pi * f * 100e-15)), {}, F0)


def test_negative_inductance_fails():
    print("a port with Im(Z) negative below its resonance")
    def z(f):
        good = fit.network(f, 45e-9, 50, 80e-15, 1e4)
        return np.where(f < F0 / 2, np.conj(good), good)
    with pytest.raises(fit.FitError, match="not inductive|falls"):
        fai_ac.figures(synthetic(z_override=z), {}, F0)


def test_falling_reactance_below_resonance_fails():
    print("a port whose Im(Z) dips before resonance")
    def z(f):
        good = fit.network(f, 45e-9, 50, 80e-15, 1e4)
        dip = 1 - 0.6 * np.exp(-((f - 1.0e9) / 0.1e9) ** 2)
        return good.real + 1j * good.imag * dip
    with pytest.raises(fit.FitError, match="falls with frequency"):
        fai_ac.figures(synthetic(z_override=z), {}, F0)


def test_port_without_resonance_fails():
    print("a port that stays inductive over the sweep")
    with pytest.raises(fit.FitError, match="no self-resonance"):
        fai_ac.figures(synthetic(z_override=lambda f: 50 + 2j * np.pi * f * 45e-9), {}, F0)


def test_missing_and_garbled_data_fail(tmp_path):
    print("data files that are absent, cut short or unreadable")
    with pytest.raises(fai_ac.BenchError, match="no data file"):
        fai_ac.read_data(tmp_path / "none.data")
    head = " frequency " + " ".join(fai_ac.COLUMNS)
    short = tmp_path / "short.data"
    short.write_text(head + "\n" + " ".join(["1"] * 19) + "\n")
    with pytest.raises(fai_ac.BenchError, match="too few"):
        fai_ac.read_data(short)
    bad = tmp_path / "bad.data"
    bad.write_text(head + "\n" + "\n".join(" ".join(["1"] * 18 + ["x"]) for _ in range(20)) + "\n")
    with pytest.raises(fai_ac.BenchError, match="unreadable"):
        fai_ac.read_data(bad)
    wrong = tmp_path / "wrong.data"
    wrong.write_text(" frequency a b\n")
    with pytest.raises(fai_ac.BenchError, match="unexpected columns"):
        fai_ac.read_data(wrong)


def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    print("fai_ac outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fai_ac.main([]) == 2


def test_command_without_sizing_record_fails(monkeypatch, tmp_path):
    print("fai_ac with no sizing record")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name))
    assert fai_ac.main([str(tmp_path / "none.json")]) == 1


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fai_ac_tt")
    header = folder / "header.spice"
    header.write_text(kit.header("tt"))
    record = sizing()
    cell = bench(record)
    r = fai_ac.run(header, built(NETLIST), cell.ibias, folder / "run", F0, cell.l_target, code=cell.code,
                   sink_a=cell.sink)
    return r, header, record


def test_fitted_l_against_reactance_at_a_sixth_of_resonance(schematic_tt):
    # the port reactance over omega at f_res / 6 is L / (1 - 1/36) plus a few percent of Rs and Cp terms
    r, _, _ = schematic_tt
    print(f"fitted L {r['l_nh']:.2f} nH, Im(Z)/omega {r['l_im_nh']:.2f} nH at {r['l_im_ghz']:.3f} GHz")
    assert r["l_im_nh"] == pytest.approx(r["l_nh"], rel=0.06)


def test_fitted_self_resonance_against_the_measured(schematic_tt):
    # Im(Z) of Figure 2.6 falls through zero at omega^2 = 1 / (L Cp) - (Rs / L)^2, whatever Rp is
    r, _, _ = schematic_tt
    l, rs, cp = r["l_nh"] * 1e-9, r["rs_ohm"], r["cp_ff"] * 1e-15
    fitted = math.sqrt(1 / (l * cp) - (rs / l) ** 2) / (2 * math.pi) * 1e-9
    print(f"self-resonance of the fit {fitted:.4f} GHz, Im(Z) zero {r['fsr_ghz']:.4f} GHz")
    assert fitted == pytest.approx(r["fsr_ghz"], rel=0.03)


def test_factor_two_in_the_equation_shows_as_half(schematic_tt, monkeypatch):
    print("the bench with the factor 2 dropped from L = C1 / (2 gm1 gm2)")
    r, _, _ = schematic_tt
    data = fai_ac.read_data(next(p for p in schematic_tt[1].parent.rglob("fai_ac.data")))
    monkeypatch.setattr(equations, "inductance", lambda c1, gm1, gm2: c1 / (gm1 * gm2))
    patched = fai_ac.figures(data, {}, F0)
    assert patched["l_model_err_pct"] == pytest.approx(50.0, abs=3.0)
    assert r["l_model_err_pct"] < 5


def test_two_plain_stages_fail_the_bench(schematic_tt, tmp_path):
    print("fai_ac on an FAI with gm1 uncrossed")
    _, header, record = schematic_tt
    block, cell = blocks.block(record), bench(record)
    block.device("M1A").nets["d"], block.device("M1B").nets["d"] = "XP", "XN"
    netlist = tmp_path / "plain.spice"
    netlist.write_text(block.spice())
    with pytest.raises((fit.FitError, fai_ac.BenchError)):
        fai_ac.run(header, netlist, cell.ibias, tmp_path / "run", F0, code=cell.code, sink_a=cell.sink)
