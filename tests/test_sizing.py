"""Table-driven FAI sizer"""

import dataclasses
import json
import math
import re
import subprocess
import sys
import tomllib

import pytest

from rigyro import annotate, centre, equations, sizing, tables
from rigyro.candidates import tailed_pair
from tests.build import ROOT, sizing as built_sizing

SMALL = ROOT / "tests" / "cases" / "tables"
FULL = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def full():
    if not (FULL / "passives_tt.csv").exists():
        pytest.fail("build/tables is missing: run make first", pytrace=False)
    return tables.load(FULL, "tt")


@pytest.mark.parametrize("field, value", [("l_nh", 0), ("l_nh", -45), ("f_ghz", "2.5"), ("load_ff", float("nan")),
                                          ("swing_mvpp", True), ("swing_mvpp", 1201.0), ("f_ghz", 25.0),
                                          ("c1_ff", -1.0), ("supply_ma", 0.0), ("coarse_span", 0.99)])
def test_bad_targets_are_refused(field, value):
    print(f"target with {field} = {value!r}")
    values = dict(l_nh=45.0, f_ghz=2.5, load_ff=180.0)
    values[field] = value
    with pytest.raises(sizing.SizingError, match=field):
        sizing.Target(**values)


def test_supply_row_just_past_and_just_inside():
    # 6 mA over a span of 1.75 leaves 3.4286 mA for the cell at the lowest coarse code
    print("cell current at the highest coarse code against the 6 mA row")
    target = sizing.Target(45.0, 2.5, 180.0, coarse_span=1.75, supply_ma=6.0)
    with pytest.raises(sizing.SizingError, match="supply row"):
        sizing.check_supply(target, dict(predicted=dict(idd_ma=3.4300, gm1_ms=1.4)))
    sizing.check_supply(target, dict(predicted=dict(idd_ma=3.4270, gm1_ms=1.4)))
    sizing.check_supply(sizing.Target(45.0, 2.5, 180.0), dict(predicted=dict(idd_ma=99.0, gm1_ms=1.4)))


def test_design_file_gives_the_tank_inductance():
    design = tomllib.loads((ROOT / "design" / "vco.toml").read_text())
    tank, pair = design["target"]["tank_ff"], design["pair"]["current_ma"]
    print(f"L of a {tank:g} fF tank at 2.5 GHz, {pair / 2:g} mA a port for the pair")
    target = sizing.target_from_design(ROOT / "design" / "vco.toml")
    assert target.l_nh == pytest.approx(1e9 / ((2 * math.pi * 2.5e9) ** 2 * tank * 0.5e-15), rel=1e-9)
    assert target.resonate and target.swing_mvpp == 500 and target.supply_ma == 6
    assert target.port_sink_ma == pytest.approx(pair / 2, rel=1e-12)


@pytest.mark.parametrize("text", ["[target]\nfrequency_ghz = 2.5\n", "not toml at all [", ""])
def test_garbled_design_file_fails(tmp_path, text):
    print(f"design file {text[:20]!r}")
    path = tmp_path / "vco.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="design file"):
        sizing.target_from_design(path)


def test_negative_pair_current_is_refused(tmp_path):
    print("a design file whose pair draws -0.1 mA")
    path = tmp_path / "vco.toml"
    path.write_text(re.sub(r"current_ma = [0-9.]+", "current_ma = -0.1", (ROOT / "design" / "vco.toml").read_text()))
    with pytest.raises(sizing.SizingError, match="pair's current"):
        sizing.target_from_design(path)


def test_missing_design_file_fails(tmp_path):
    print("design file that is not there")
    with pytest.raises(sizing.SizingError, match="no design file"):
        sizing.target_from_design(tmp_path / "none.toml")


def command(tmp_path, *args):
    out = tmp_path / "fai.json"
    done = subprocess.run([sys.executable, "-m", "rigyro", "size-fai", *args, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    return done, out


@pytest.mark.parametrize("args", [["--nh", "-1", "--ghz", "2.5", "--load-ff", "180"],
                                  ["--nh", "abc", "--ghz", "2.5", "--load-ff", "180"],
                                  ["--nh", "10", "--ghz", "2.5", "--load-ff", "180", "--swing-mvpp", "600",
                                   "--coarse-span", "1.75", "--supply-ma", "6"],
                                  ["--ghz", "2.5", "--load-ff", "180"]])
def test_command_refuses_and_writes_nothing(tmp_path, args):
    print("size-fai", " ".join(args))
    done, out = command(tmp_path, *args, "--tables", str(SMALL))
    print(done.stderr.strip().split("\n")[-1])
    assert done.returncode != 0
    assert "error" in done.stderr.lower()
    assert not out.exists()


def test_command_without_tables_fails(tmp_path):
    print("size-fai with a tables folder that holds nothing")
    done, out = command(tmp_path, "--nh", "45", "--ghz", "2.5", "--load-ff", "180", "--tables", str(tmp_path))
    assert done.returncode == 1 and "no device table" in done.stderr
    assert not out.exists()


def test_command_with_a_garbled_table_fails(tmp_path):
    print("size-fai with a table cut in half")
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in SMALL.iterdir():
        (folder / path.name).write_text(path.read_text())
    nmos = folder / "sg13_lv_nmos_tt.csv"
    lines = nmos.read_text().split("\n")
    nmos.write_text("\n".join(lines[: len(lines) // 2]))
    done, out = command(tmp_path, "--nh", "45", "--ghz", "2.5", "--load-ff", "180", "--tables", str(folder))
    assert done.returncode == 1 and "do not fill a grid" in done.stderr
    assert not out.exists()


def test_command_prints_the_sizing(tmp_path):
    print("size-fai of the tailed-pair cell from the built tables, without a fit")
    done, out = command(tmp_path, "--nh", "45", "--ghz", "2.5", "--load-ff", "180", "--swing-mvpp", "500",
                        "--coarse-span", "1.75", "--cell", "tailed_pair", "--tables", str(FULL))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "pair_w_um = " in done.stdout and "fitted_l_nh" not in done.stdout and "rule" not in done.stdout
    assert json.loads(out.read_text())["devices"]["topology"] == "tailed_pair"


def test_design_file_names_a_known_cell(tmp_path):
    print("the design file's topology, and one the sizer does not know")
    assert sizing.topology_from_design(ROOT / "design" / "vco.toml") == "tailed_pair"
    path = tmp_path / "vco.toml"
    path.write_text((ROOT / "design" / "vco.toml").read_text().replace('"tailed_pair"', '"nokit"'))
    with pytest.raises(sizing.SizingError, match="'nokit' is not a cell"):
        sizing.topology_from_design(path)


def test_mim_side_below_the_smallest_plate_is_zero(full):
    print("cap_cmim sides around the 1.64 um plate")
    assert sizing.mim_side(full.cmim_ff(1.64) * 0.99, full) == 0.0
    side = sizing.mim_side(50.0, full)
    assert full.cmim_ff(side) == pytest.approx(50.0, abs=0.1)


def test_growth_of_c1_just_past_its_limit_fails(full, monkeypatch):
    print("a C1 so small that the devices put more than the allowed multiple of it on the node")
    target = dataclasses.replace(sizing.target_from_design(ROOT / "design" / "vco.toml"), wiring_port_ff=0.0,
                                 wiring_c1_ff=0.0, centring=1.0)
    monkeypatch.setattr(tailed_pair, "C1_FF", 20.0)
    p = tailed_pair.design(target, full)["predicted"]
    growth = p["c1_ff"] / 20.0
    print(f"  C1 grows to {p['c1_ff']:.1f} fF, {growth:.3f} times the 20 fF planned")
    assert growth > 1
    monkeypatch.setattr(tailed_pair, "C1_GROWTH_LIMIT", growth * 1.01)
    tailed_pair.design(target, full)
    monkeypatch.setattr(tailed_pair, "C1_GROWTH_LIMIT", growth * 0.99)
    with pytest.raises(sizing.SizingError, match="times the 20 fF planned"):
        tailed_pair.design(target, full)


def test_lossy_resonance_aim_includes_the_loss(full):
    print("design mode aims L below the lossless 1 / (w^2 C)")
    target = dataclasses.replace(sizing.target_from_design(ROOT / "design" / "vco.toml"), wiring_port_ff=0.0,
                                 wiring_c1_ff=0.0, centring=1.0)
    p = tailed_pair.design(target, full)["predicted"]
    half_tank = target.load_ff * 0.5e-15
    lossless = 1 / ((2 * math.pi * 2.5e9) ** 2 * half_tank)
    aim = equations.inductance_for_resonance(2 * math.pi * 2.5e9, half_tank, p["go1_ms"] * 1e-3, p["c1_ff"] * 1e-15)
    print(f"  aim {p['l_aim_nh']:.3f} nH against {lossless * 1e9:.3f} nH lossless")
    assert p["l_aim_nh"] == pytest.approx(aim * 1e9, rel=1e-3)
    assert p["l_aim_nh"] < lossless * 1e9


def test_aim_compensates_the_wiring_and_the_centring(full):
    # by hand: the whole L with C1's wiring resonates the wired tank at 2.5 GHz over the centring, and the
    # schematic's aim is that L scaled by C1 over C1 with its wiring
    bare = dataclasses.replace(sizing.target_from_design(ROOT / "design" / "vco.toml"), wiring_port_ff=0.0,
                               wiring_c1_ff=0.0, centring=1.0)
    wired = dataclasses.replace(bare, wiring_port_ff=60.0, wiring_c1_ff=20.0, centring=0.95)
    p0, p = tailed_pair.design(bare, full)["predicted"], tailed_pair.design(wired, full)["predicted"]
    c1, w1 = p["c1_ff"] * 1e-15, 20e-15
    whole = equations.inductance_for_resonance(2 * math.pi * 2.5e9 / 0.95, (280 + 60) * 0.5e-15, p["go1_ms"] * 1e-3,
                                               c1 + w1)
    print(f"  bare: L {p0['l_aim_nh']:.3f} nH, C1 {p0['c1_ff']:.1f} fF, gm {p0['gm1_ms']:.3f} mS; wired: L "
          f"{p['l_aim_nh']:.3f} nH against {whole * c1 / (c1 + w1) * 1e9:.3f} nH by hand, C1 {p['c1_ff']:.1f} fF, "
          f"gm {p['gm1_ms']:.3f} mS")
    assert p["l_aim_nh"] == pytest.approx(whole * c1 / (c1 + w1) * 1e9, rel=1e-3)
    assert p["c1_ff"] + 20.0 < p0["c1_ff"] * 280 / 340 * 0.95 ** 2 * 1.05
    assert p["gm1_ms"] == pytest.approx(p0["gm1_ms"], rel=0.05)


def test_wiring_past_the_whole_c1_is_refused(full):
    target = dataclasses.replace(sizing.target_from_design(ROOT / "design" / "vco.toml"), wiring_port_ff=60.0,
                                 wiring_c1_ff=200.0, centring=1.0)
    print("200 fF of wiring on C1")
    with pytest.raises(sizing.SizingError, match="the C1 wiring of 200.0 fF is more than"):
        tailed_pair.design(target, full)


def test_built_sizing_meets_its_aims():
    record = built_sizing()
    p, f, t = record["predicted"], record["fitted"], record["target"]
    first = record["first_pass"]
    print(f"built sizing: first pass {first['l_err_pct']:+.2f}% from the tables alone, "
          f"{len(record['passes'])} passes, fitted L {f['l_nh']:.3f} nH against {t['l_schematic_nh']:.3f} nH")
    assert abs(f["l_nh"] / t["l_schematic_nh"] - 1) < sizing.SETTLED_PCT / 100
    assert f["cm_loop_gain"] < sizing.CM_LOOP_TARGET
    assert f["lossy_resonance_ghz"] == pytest.approx(2.5 / t["centring"], rel=0.01)


def test_first_pass_of_the_built_sizing_is_within_ten_percent():
    record = built_sizing()
    first = record["first_pass"]
    print(f"first-pass L error {first['l_err_pct']:+.2f}% at tt, from the tables alone")
    assert abs(first["l_err_pct"]) <= 10


def test_table_prediction_against_the_fit():
    # the last pass's table figures against the fai_ac run that closed it
    record = built_sizing()
    p, f = record["predicted"], record["fitted"]
    print(f"gm {p['gm1_ms']:.3f} mS predicted against {f['gm1_ms']:.3f} mS fitted, C1 {p['c1_ff']:.1f} fF "
          f"against {f['c1_ff']:.1f} fF, go1 {p['go1_ms']:.3f} against {f['go1_ms']:.3f} mS")
    assert p["gm1_ms"] == pytest.approx(f["gm1_ms"], rel=0.03)
    assert p["c1_ff"] == pytest.approx(f["c1_ff"], rel=0.03)
    assert p["go1_ms"] == pytest.approx(f["go1_ms"], rel=0.1)


def test_unknown_cell_is_refused(full):
    print("a cell name the sizer does not know")
    with pytest.raises(sizing.SizingError, match="unknown cell 'nokit'"):
        sizing.size(sizing.Target(45.0, 2.5, 180.0), tables_dir=full, cell="nokit", progress=lambda text: None)


@pytest.mark.parametrize("name, message", [("vco_without_wiring_table.toml", "no wiring table"),
                                           ("vco_without_wiring_key.toml", "must name the wiring table")])
def test_back_annotation_refuses_a_missing_table(name, message):
    print(f"{name}: {message}")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.target_from_design(ROOT / "tests" / "cases" / "sizing" / name)


@pytest.mark.parametrize("field, value", [("wiring_port_ff", -1.0), ("wiring_c1_ff", float("nan")), ("centring", 2.5),
                                          ("centring", True)])
def test_target_refuses_bad_back_annotation(field, value):
    target = sizing.target_from_design(ROOT / "design" / "vco.toml")
    print(f"{field} = {value!r}")
    with pytest.raises(sizing.SizingError, match=field):
        dataclasses.replace(target, **{field: value})


def test_design_file_reads_its_back_annotation():
    # the design's own tables: the tank nets' and C1's differential wiring and the last centring
    target = sizing.target_from_design(ROOT / "design" / "vco.toml")
    _, summary = annotate.read(ROOT / "design" / "wiring.csv")
    print(f"wiring {target.wiring_port_ff:.3f} and {target.wiring_c1_ff:.3f} fF, centring {target.centring:.6f}")
    assert (target.wiring_port_ff, target.wiring_c1_ff) == (summary["tank_ff"], summary["c1_ff"])
    assert target.centring == centre.centring(ROOT / "design" / "centring.csv")
