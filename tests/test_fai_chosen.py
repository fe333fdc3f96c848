"""The chosen FAI at three corners"""

import json
import tomllib

import pytest

from rigyro import fai_ac, fai_study, kit
from tests.build import ROOT, SIZING, built, sizing

CHOSEN = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["fai"]["topology"]
RULES = SIZING.parent / "fai_rules.json"


@pytest.fixture(scope="module")
def result():
    # the sizer measures the rules on the cell it sizes; make sizing writes them beside the record
    data = json.loads(built(RULES).read_text())
    assert data["name"] == CHOSEN == sizing()["devices"]["topology"]
    return data


def rule(result, name):
    row = next(r for r in fai_study.judge(result) if r["rule"] == name)
    print(f"{CHOSEN}: {name} {row['figure']} ({row['limit']}) at {row['at']}")
    return row


def test_common_mode_loop_gain(result):
    assert rule(result, "cm_loop_gain")["met"]


def test_common_mode_steps_settle(result):
    assert rule(result, "cm_step")["met"]


def test_stage_current_follows_the_code(result):
    for corner, ladder in result["ladder"].items():
        print(f"{corner}: gm1 stage " + " ".join(f"{step['gm1_ma']:.3f}" for step in ladder) + " mA")
    assert rule(result, "coarse_path")["met"]


def test_linear_range_at_the_design_swing(result):
    assert rule(result, "linear_range_l")["met"]
    assert rule(result, "linear_range_cm")["met"]


def test_headroom_at_the_operating_point(result):
    assert rule(result, "headroom_op")["met"]


def test_headroom_at_the_swing_peaks(result):
    assert rule(result, "headroom_peak")["met"]


def test_port_capacitance_share_of_the_tank(result):
    assert rule(result, "c2_ff")["met"]


def test_self_resonance_at_slow_hot(result):
    assert rule(result, "fsr_ghz")["met"]


def test_supply_at_the_highest_code(result):
    assert rule(result, "supply")["met"]


def test_port_sinks_move_l(result, tmp_path):
    # the plan uses the sunk figure; this prints how far the pair's current moves L at tt, the middle code
    record, work = result["record"], tmp_path
    code = fai_ac.middle_code(record)
    header = work / "header.spice"
    header.write_text(kit.header("tt"))
    netlist = built(ROOT / "build" / "spice" / "fai.spice")
    ibias, f0 = record["bias"]["ibias_ua"] * 1e-6, record["target"]["f_ghz"] * 1e9
    free = fai_ac.run(header, netlist, ibias, work / "free", f0, code=code)
    sunk = fai_ac.run(header, netlist, ibias, work / "sunk", f0, code=code, sink_a=fai_study.sink_a())
    print(f"tt, C={code}: L {free['l_nh']:.2f} nH without the sinks, {sunk['l_nh']:.2f} nH with them "
          f"({100 * (sunk['l_nh'] / free['l_nh'] - 1):+.1f}%), ports at {free['vcm_port_v']:.3f} and "
          f"{sunk['vcm_port_v']:.3f} V")
    assert sunk["l_nh"] == pytest.approx(record["target"]["l_schematic_nh"], rel=0.02)


def test_self_resonance_against_l_and_cp(result):
    # the measured Im(Z) zero against 1 / (2 pi sqrt(L Cp)) of the fit at every point
    for p in result["points"]:
        print(f"{p['corner']} C={p['code']}: fsr {p['fsr_ghz']:.3f} GHz, from L and Cp {p['fsr_hand_ghz']:.3f} GHz")
        assert p["fsr_hand_ghz"] == pytest.approx(p["fsr_ghz"], rel=0.1)


def test_benches_carry_the_planned_pair_current():
    # R3.3: the sign-off bench and the rules draw half the VCO pair's planned current out of each port
    design = tomllib.loads((ROOT / "design" / "vco.toml").read_text())
    planned = design["pair"]["current_ma"] * 1e-3 / 2
    _, settings = fai_ac.load_sizing(SIZING)
    print(f"pair {design['pair']['current_ma']:g} mA: the sign-off bench sinks {settings.sink * 1e3:g} mA a port at "
          f"C = {settings.code}, the rules {fai_study.sink_a() * 1e3:g} mA")
    assert settings.sink == pytest.approx(planned, rel=1e-9)
    assert fai_study.sink_a() == pytest.approx(planned, rel=1e-9)
    assert settings.code == fai_ac.Code(8, 4)
