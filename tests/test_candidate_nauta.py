"""Inverter-based (Nauta) FAI candidate"""

import dataclasses
import math

import pytest

from rigyro import blocks, fai_ac, fai_study, sizing
from rigyro.candidates import nauta
from tests.build import assert_kit_cell, cell_files, tables_at

PREDICTED = ("l_nh", "l_aim_nh", "gm1_ms", "c1_ff", "c2_ff", "go1_ms", "idd_ma", "stage_current_ma",
             "stage_current_000_ma", "stage_current_111_ma", "headroom_header_v", "headroom_header_slow_111_v")
L_BAR_PCT = 10.0
CM_LOOP_MAX = 0.5


def vco_target(f_ghz=None):
    """The VCO's FAI target at 500 mVpp with the pair's current out of the ports, optionally moved in frequency"""
    target = fai_study.target()
    if f_ghz is None:
        return target
    l_nh = 1e9 / ((2 * math.pi * f_ghz * 1e9) ** 2 * target.load_ff * 0.5e-15)
    return dataclasses.replace(target, f_ghz=f_ghz, l_nh=l_nh)


@pytest.fixture(scope="module")
def tab():
    return tables_at("tt")


@pytest.fixture(scope="module")
def record(tab):
    return nauta.design(vco_target(), tab, progress=print)


@pytest.fixture(scope="module")
def netlist(record, tmp_path_factory):
    return cell_files(nauta.block(record), tmp_path_factory.mktemp("nauta"))


def test_only_gm1_is_crossed(record):
    print("gm1 crossed, gm2 plain, stage devices the main inverters' NMOS")
    block = nauta.block(record)
    assert [s.name for s in block.stages] == ["gm1", "gm2"]
    assert [s.name for s in block.stages if blocks.crossed(block, s)] == ["gm1"]
    for stage in block.stages:
        for name in stage.devices:
            device = block.device(name)
            assert device.model == blocks.NMOS and device.nets["g"] in stage.inputs
            assert device.nets["d"] in stage.outputs and device.nets["s"] == "VSS"


def test_code_pins_steer_the_dac(record):
    print("pins in order, each code bit on the gates of its two steering switches")
    block = nauta.block(record)
    assert block.pins == ("P", "N", "XP", "XN", "VDD", "VSS", "IBIAS", "C0", "C1", "C2")
    for k in range(3):
        gated = {d.name for d in block.devices if d.nets.get("g") == f"C{k}"}
        assert gated == {f"MSN{k}", f"MSP{k}"}
        assert block.device(f"MSN{k}").nets["d"] == "BP" and block.device(f"MSP{k}").nets["s"] == "VDD"
    for rail in ("S1", "S2"):
        header = block.device(f"MH{rail[1]}")
        assert (header.nets["d"], header.nets["g"], header.nets["s"]) == (rail, "BP", "VDD")


def test_only_kit_devices_and_no_ideal_element(record):
    print("every device a kit model, every netlist line a subcircuit call, no multiplier")
    assert_kit_cell(nauta.block(record), "P N XP XN VDD VSS IBIAS C0 C1 C2")


def test_record_holds_the_predictions(record):
    print("topology, code plan and predicted figures of the VCO target")
    assert record["devices"]["topology"] == nauta.NAME
    assert record["bias"]["ibias_ua"] == 50.0
    assert record["code"]["span"] == pytest.approx(1.75)
    assert len(record["code"]["levels"]) == 8
    predicted = record["predicted"]
    for key in PREDICTED:
        assert isinstance(predicted[key], float) and math.isfinite(predicted[key]), key
    assert predicted["stage_current_111_ma"] / predicted["stage_current_000_ma"] == pytest.approx(1.75)


def test_a_target_past_the_cell_resonance_is_refused(tab):
    print("the cell's own resonance against a third of the target frequency, on both sides of the edge")
    edge = nauta.design(vco_target(4.0), tab)["predicted"]["fsr_ghz"] / nauta.FSR_FLOOR
    print(f"  edge at {edge:.3f} GHz")
    assert nauta.design(vco_target(0.97 * edge), tab)["predicted"]["fsr_ghz"] > 0
    with pytest.raises(sizing.SizingError, match="no inductor"):
        nauta.design(vco_target(1.03 * edge), tab)


def test_port_is_inductive_on_its_aim_at_the_middle_code(record, netlist):
    print("fai_ac at tt, C = 100, with the port sinks")
    folder, header, path = netlist
    aim = record["predicted"]["l_aim_nh"]
    r = fai_ac.run(header, path, record["bias"]["ibias_ua"] * 1e-6, folder / "c4", 2.5e9, aim * 1e-9, code=fai_ac.Code(4, 3),
                   sink_a=fai_study.sink_a())
    print(f"  fitted L {r['l_nh']:.2f} nH against {aim:.2f} nH, fsr {r['fsr_ghz']:.2f} GHz")
    assert r["l_nh"] > 0 and abs(r["l_nh"] / aim - 1) * 100 <= L_BAR_PCT


@pytest.mark.parametrize("code", [0, 7])
def test_common_mode_loop_gain_at_the_extreme_codes(record, netlist, code):
    print(f"fai_ac common-mode loop gain at tt, C = {code:03b}, with the port sinks")
    folder, header, path = netlist
    r = fai_ac.run(header, path, record["bias"]["ibias_ua"] * 1e-6, folder / f"c{code}", 2.5e9, code=fai_ac.Code(code, 3),
                   sink_a=fai_study.sink_a())
    print(f"  loop gain {r['cm_loop_gain']:.3f}")
    assert r["cm_loop_gain"] <= CM_LOOP_MAX
