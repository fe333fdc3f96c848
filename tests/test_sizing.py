"""First FAI sizer"""

import json
import math
import subprocess
import sys

import pytest

from rigyro import equations, sizing

from tests.build import ROOT


@pytest.mark.parametrize("field, value", [("l_nh", 0), ("l_nh", -45), ("f_ghz", "2.5"), ("load_ff", float("nan")),
                                          ("swing_mvpp", True), ("f_ghz", 25.0), ("c1_ff", -1.0)])
def test_bad_targets_are_refused(field, value):
    print(f"target with {field} = {value!r}")
    values = dict(l_nh=45.0, f_ghz=2.5, load_ff=180.0)
    values[field] = value
    with pytest.raises(sizing.SizingError, match=field):
        sizing.Target(**values)


def test_supply_row_just_past_and_just_inside():
    # 4 devices x 1.5 x gm x 0.3 V x 1.75 = 6 mA at gm = 1.905 mS, which is 24.80 nH on 180 fF
    print("gm stages at the highest coarse code against the 6 mA row")
    limit = 180e-15 / (2 * (6e-3 / (4 * 1.5 * 0.3 * 1.75)) ** 2)
    assert limit == pytest.approx(24.80e-9, rel=1e-3)
    with pytest.raises(sizing.SizingError, match="supply row"):
        sizing.check_supply(sizing.Target(limit * 1e9 * 0.99, 2.5, 180.0))
    gm, current = sizing.check_supply(sizing.Target(limit * 1e9 * 1.01, 2.5, 180.0))
    assert 4 * current * 1.75 < 6e-3


def test_design_file_gives_the_tank_inductance(tmp_path):
    print("L of a 180 fF tank at 2.5 GHz")
    target = sizing.target_from_design(ROOT / "design" / "vco.toml")
    assert target.l_nh == pytest.approx(1e9 / ((2 * math.pi * 2.5e9) ** 2 * 90e-15), rel=1e-9)
    assert target.resonate


@pytest.mark.parametrize("text", ["[target]\nfrequency_ghz = 2.5\n", "not toml at all [", ""])
def test_garbled_design_file_fails(tmp_path, text):
    print(f"design file {text[:20]!r}")
    path = tmp_path / "vco.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="design file"):
        sizing.target_from_design(path)


def test_missing_design_file_fails(tmp_path):
    print("design file that is not there")
    with pytest.raises(sizing.SizingError, match="no design file"):
        sizing.target_from_design(tmp_path / "none.toml")


@pytest.mark.parametrize("args", [["--nh", "-1", "--ghz", "2.5", "--load-ff", "180"],
                                  ["--nh", "abc", "--ghz", "2.5", "--load-ff", "180"],
                                  ["--nh", "10", "--ghz", "2.5", "--load-ff", "180"],
                                  ["--ghz", "2.5", "--load-ff", "180"]])
def test_command_refuses_and_writes_nothing(tmp_path, args):
    out = tmp_path / "fai.json"
    print("size-fai", " ".join(args))
    done = subprocess.run([sys.executable, "-m", "rigyro", "size-fai", *args, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr.lower()
    assert not out.exists()


def test_mim_side_below_the_smallest_plate_is_zero():
    print("cap_cmim sides around the 1.64 um plate")
    assert sizing.mim_side(sizing.mim_ff(1.64) * 0.99) == 0.0
    side = sizing.mim_side(50.0)
    assert sizing.mim_ff(side) == pytest.approx(50.0, abs=0.1)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing") / "fai.json"
    record = sizing.size(sizing.target_from_design(ROOT / "design" / "vco.toml"), out=out)
    return record, out


def test_sizing_meets_its_aims(sized):
    record, out = sized
    print("sizing of the default design at tt")
    assert json.loads(out.read_text()) == record
    p, t = record["predicted"], record["target"]
    assert abs(p["l_nh"] / t["l_nh"] - 1) < 0.01
    assert record["device_current_ma"] / p["gm1_ms"] >= 0.45 * 0.999
    assert 0.8 * sizing.CM_LOOP_TARGET <= p["cm_loop_gain"] <= sizing.CM_LOOP_TARGET


def test_sizing_aims_at_the_lossy_resonance(sized):
    record, _ = sized
    print("tank resonance with the loss term")
    p, t = record["predicted"], record["target"]
    aim = equations.inductance_for_resonance(2 * math.pi * 2.5e9, 90e-15, p["go1_ms"] * 1e-3, p["c1_ff"] * 1e-15)
    assert t["l_nh"] == pytest.approx(aim * 1e9, rel=2e-3)
    assert t["l_nh"] < t["l_given_nh"]
    assert p["lossy_resonance_ghz"] == pytest.approx(2.5, rel=0.01)
