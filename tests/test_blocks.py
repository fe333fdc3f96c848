"""FAI block description"""

import copy

import pytest

from rigyro import blocks
from tests.build import sizing


@pytest.fixture(scope="module")
def record():
    return sizing()


def test_the_built_record_gives_the_chosen_cell(record):
    print(f"topology {record['devices']['topology']}, {len(blocks.block(record).devices)} devices")
    block = blocks.block(record)
    assert block.pins == ("P", "N", "XP", "XN", "VDD", "VSS", "IBIAS", "C0", "C1", "C2", "C3")
    assert [s.name for s in block.stages if blocks.crossed(block, s)] == ["gm1"]


def test_two_plain_stages_are_seen(record):
    print("a description with gm1 uncrossed")
    block = blocks.block(record)
    block.device("M1A").nets["d"], block.device("M1B").nets["d"] = "XP", "XN"
    assert [s.name for s in block.stages if blocks.crossed(block, s)] == []


def test_a_stage_wired_to_neither_side_is_refused(record):
    print("a stage device on a foreign net")
    block = blocks.block(record)
    block.device("M2A").nets["d"] = "VBS"
    with pytest.raises(ValueError, match="neither side"):
        blocks.crossed(block, block.stages[1])


def test_widths_follow_the_record(record):
    print("a doubled pair width in the record")
    changed = copy.deepcopy(record)
    changed["devices"]["pair_w"] *= 2
    assert blocks.block(changed).device("M1A").w == pytest.approx(2 * blocks.block(record).device("M1A").w)


@pytest.mark.parametrize("topology", [None, "degenerated", "nokit"])
def test_a_record_without_a_known_cell_is_refused(record, topology):
    print(f"a record whose topology is {topology!r}")
    changed = copy.deepcopy(record)
    changed["devices"].pop("topology")
    if topology:
        changed["devices"]["topology"] = topology
    with pytest.raises(ValueError, match="no cell rigyro draws"):
        blocks.block(changed)


def test_garbled_record_fails(record):
    print("a record without the tail width")
    changed = copy.deepcopy(record)
    del changed["devices"]["tail_w"]
    with pytest.raises(KeyError):
        blocks.block(changed)
