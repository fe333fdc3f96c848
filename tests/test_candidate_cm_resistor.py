"""Common-mode resistor FAI candidate"""

import dataclasses
import math

import pytest

from rigyro import blocks, fai_ac, fai_study, sizing
from rigyro.candidates import cm_resistor
from tests.build import assert_kit_cell, cell_files, tables_at

PREDICTED = ("l_nh", "l_aim_nh", "gm1_ms", "c1_ff", "c2_ff", "go1_ms", "idd_ma", "stage_current_ma",
             "stage_current_000_ma", "stage_current_111_ma", "headroom_pair_v", "headroom_load_v",
             "headroom_resistor_v", "headroom_pair_peak_v", "headroom_cross_peak_v", "headroom_source_peak_v")
L_BAR_PCT = 10.0
CM_LOOP_MAX = 0.5


def vco_target(**changes):
    """The study's target for the VCO's FAI, with changes"""
    return dataclasses.replace(fai_study.target(), **changes)


@pytest.fixture(scope="module")
def tab():
    return tables_at("tt")


@pytest.fixture(scope="module")
def record(tab):
    return cm_resistor.design(vco_target(), tab, progress=print)


@pytest.fixture(scope="module")
def netlist(record, tmp_path_factory):
    return cell_files(cm_resistor.block(record), tmp_path_factory.mktemp("cm_resistor"))


def test_only_gm1_is_crossed(record):
    print("gm1 crossed, gm2 plain, every pair slice listed with its stage")
    block = cm_resistor.block(record)
    assert [s.name for s in block.stages] == ["gm1", "gm2"]
    assert [s.name for s in block.stages if blocks.crossed(block, s)] == ["gm1"]
    for stage in block.stages:
        assert len(stage.devices) == 2 * len(cm_resistor.slices())
        for name in stage.devices:
            device = block.device(name)
            assert device.model == blocks.NMOS and device.nets["g"] in stage.inputs
            assert device.nets["d"] in stage.outputs and device.nets["s"].startswith("S")


def test_each_slice_shares_one_source_resistor(record):
    print("both devices of a slice on one source node, one rppd from it to that slice's switch")
    block = cm_resistor.block(record)
    for stage in ("1", "2"):
        for tag, weight in cm_resistor.slices():
            suffix = "" if tag == "B" else tag
            pair = [block.device(f"M{stage}{side}{suffix}") for side in "AB"]
            assert {d.nets["s"] for d in pair} == {f"S{stage}{tag}"} and {d.ng for d in pair} == {weight}
            resistor = block.device(f"R{stage}{tag}")
            assert resistor.model == blocks.RPPD and resistor.nets["1"] == f"S{stage}{tag}"
            switch = block.device(f"MS{stage}{tag}")
            assert (switch.nets["d"], switch.nets["s"]) == (resistor.nets["2"], "VSS")


def test_code_pins_switch_pair_load_and_resistor_slices(record):
    print("pins in order, each code bit on its slices' switches, the base tied on")
    block = cm_resistor.block(record)
    assert block.pins == ("P", "N", "XP", "XN", "VDD", "VSS", "IBIAS", "C0", "C1", "C2")
    for k in range(3):
        gated = {d.name for d in block.devices if d.nets.get("g") == f"C{k}"}
        assert gated == {f"MS1{k}", f"MS2{k}", f"MK1{k}", f"MK2{k}", f"MIP{k}", f"MIN{k}"}
        inverted = {d.name for d in block.devices if d.nets.get("g") == f"CN{k}"}
        assert inverted == {f"MW1{k}", f"MW2{k}", f"MZ1{k}", f"MZ2{k}"}
    assert block.device("MS1B").nets["g"] == "VDD" and block.device("MW1B").nets["g"] == "VSS"


def test_only_kit_devices_and_no_ideal_element(record):
    print("every device a kit model, every netlist line a subcircuit call, no multiplier")
    assert_kit_cell(cm_resistor.block(record), "P N XP XN VDD VSS IBIAS C0 C1 C2")


def test_record_holds_the_predictions(record):
    print("topology, code plan and predicted figures of the VCO target")
    assert record["devices"]["topology"] == cm_resistor.NAME
    assert record["bias"]["ibias_ua"] == 50.0
    assert record["code"]["span"] == pytest.approx(16 / 9)
    assert len(record["code"]["levels"]) == 8
    predicted = record["predicted"]
    for key in PREDICTED:
        assert isinstance(predicted[key], float) and math.isfinite(predicted[key]), key
    assert predicted["stage_current_111_ma"] / predicted["stage_current_000_ma"] == pytest.approx(16 / 9)


def test_a_supply_without_room_for_the_resistor_is_refused(tab):
    print("the supply at which the stack just meets the loop gain aim, and 10 mV either side")
    top = cm_resistor.LOAD_GM_ID_RANGE[1]

    def short(vdd):
        return cm_resistor.loop_gain(cm_resistor.stack(tab, vdd, top)) - cm_resistor.CM_LOOP_AIM

    edge = cm_resistor.bisect(lambda vdd: -short(vdd), 0.9, 1.2, 30)
    print(f"  edge at {edge:.3f} V")
    assert short(edge + 0.01) < 0 < short(edge - 0.01)
    with pytest.raises(sizing.SizingError, match="resistor's drop"):
        cm_resistor.design(vco_target(vdd=edge - 0.01), tab)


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
    print(f"fai_ac at tt, C = {code:03b}, with the port sinks")
    folder, header, path = netlist
    r = fai_ac.run(header, path, record["bias"]["ibias_ua"] * 1e-6, folder / f"c{code}", 2.5e9, code=fai_ac.Code(code, 3),
                   sink_a=fai_study.sink_a())
    print(f"  common-mode loop gain {r['cm_loop_gain']:.3f}")
    assert r["cm_loop_gain"] <= CM_LOOP_MAX
