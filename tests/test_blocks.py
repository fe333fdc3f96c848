"""FAI block description"""

import copy
import re

import pytest

from rigyro import blocks

RECORD = {"devices": dict(fingers=8, pair_w=32.0, pair_l=0.2, rdeg_w=2.0, rdeg_l=1.0, c1_w=3.0, c1_l=3.0,
                          load_w=20.0, load_l=0.3, diode_w=24.0, cross_w=27.0, cm_l=0.13)}


def test_exactly_one_stage_is_crossed():
    print("crossing of gm1 and gm2")
    block = blocks.fai(RECORD)
    crossed = [s.name for s in block.stages if blocks.crossed(block, s)]
    assert crossed == ["gm1"]


def test_two_plain_stages_are_seen():
    print("a description with gm1 uncrossed")
    block = blocks.fai(RECORD)
    block.device("M1A").nets["d"], block.device("M1B").nets["d"] = "XP", "XN"
    assert [s.name for s in block.stages if blocks.crossed(block, s)] == []


def test_a_stage_wired_to_neither_side_is_refused():
    print("a stage device on a foreign net")
    block = blocks.fai(RECORD)
    block.device("M2A").nets["d"] = "VBP"
    with pytest.raises(ValueError, match="neither side"):
        blocks.crossed(block, block.stages[1])


def test_stages_are_dc_coupled_and_degenerated():
    print("gates on the other node pair, rppd from each source to VSS")
    block = blocks.fai(RECORD)
    for tag in ("1A", "1B", "2A", "2B"):
        m, r = block.device(f"M{tag}"), block.device(f"R{tag}")
        assert m.nets["g"] in ("P", "N", "XP", "XN")
        assert r.nets == {"1": m.nets["s"], "2": "VSS", "bn": "VSS"}


def test_every_node_has_its_loads():
    print("current source, diode and cross device on P, N, XP and XN")
    block = blocks.fai(RECORD)
    for node, other in (("P", "N"), ("N", "P"), ("XP", "XN"), ("XN", "XP")):
        assert block.device(f"ML{node}").nets["d"] == node
        assert block.device(f"MD{node}").nets["g"] == node
        assert block.device(f"MX{node}").nets["g"] == other


def test_netlist_has_pins_and_no_multiplier():
    print("subcircuit line and device lines")
    text = blocks.fai(RECORD).spice()
    assert ".subckt fai P N XP XN VDD VSS IBIAS" in text
    assert not re.search(r"\bm\s*=", text)
    assert text.count("sg13_lv_nmos") == 6 and text.count("sg13_lv_pmos") == 13
    assert "XM1A XN P S1A VSS sg13_lv_nmos w=32u l=0.2u ng=8" in text


def test_widths_follow_the_record():
    print("a doubled pair width in the record")
    record = copy.deepcopy(RECORD)
    record["devices"]["pair_w"] = 64.0
    assert blocks.fai(record).device("M1A").w == 64.0


def test_no_cap_when_c1_is_parasitic_only():
    print("c1_w of 0 leaves out the cap_cmim")
    record = copy.deepcopy(RECORD)
    record["devices"]["c1_w"] = 0.0
    assert not [d for d in blocks.fai(record).devices if d.model == blocks.CMIM]


def test_garbled_record_fails():
    print("a record without the load width")
    record = copy.deepcopy(RECORD)
    del record["devices"]["load_w"]
    with pytest.raises(KeyError):
        blocks.fai(record)
