"""VCO layout, on the built GDS and the VCO record"""

import json

import klayout.db as db
import pytest

from rigyro import vco
from rigyro.checks import guard_ring
from rigyro.layout import fai
from rigyro.layout import vco as layout_vco
from tests.build import ROOT, SIZING, built

RECORD = ROOT / "build" / "sizing" / "vco.json"
GDS = ROOT / "build" / "gds" / "vco.gds"
AREA_MAX_UM2 = 20000.0


@pytest.fixture(scope="module")
def record():
    return json.loads(built(RECORD).read_text())


@pytest.fixture(scope="module")
def assembly(record):
    print("drawing the VCO of the built records")
    return layout_vco.build(record, json.loads(built(SIZING).read_text()))


@pytest.fixture(scope="module")
def gds():
    layout = db.Layout()
    layout.read(str(built(GDS)))
    print(f"reading {GDS.relative_to(ROOT)}")
    return layout, layout.cell("vco")


def placed_frame(assembly, name):
    """Activ of a core transistor as placed in the top cell"""
    plan = assembly.core
    placed = plan.placed[name]
    box = fai.frame_of(plan.prim(placed.device), placed.kind).transformed(placed.trans)
    return box.transformed(assembly.core_trans)


def test_pair_is_drawn_a_b_b_a_about_the_axis(assembly):
    halves = sorted(("M5A_1", "M5A_2", "M5B_1", "M5B_2"), key=lambda n: placed_frame(assembly, n).center().x)
    centres = [placed_frame(assembly, n).center().x for n in halves]
    print("left to right: " + ", ".join(f"{n} at {x:+.3f} um" for n, x in zip(halves, centres)))
    assert [n[:3] for n in halves] == ["M5A", "M5B", "M5B", "M5A"]
    assert centres[0] == pytest.approx(-centres[3], abs=0.01)
    assert centres[1] == pytest.approx(-centres[2], abs=0.01)


def test_every_pair_half_has_its_dummies(assembly):
    plan = assembly.core
    for name in ("M5A_1", "M5A_2", "M5B_1", "M5B_2"):
        device = plan.block.device(name)
        gates = plan.prim(device).cell
        poly = db.Region(gates.begin_shapes_rec(gates.layout().layer(*fai.layers.GATPOLY)))
        activ = fai.nm_box(plan.prim(device).terminals["activ"].box)
        fingers = (poly & db.Region(activ)).merged().count()
        print(f"{name}: {device.ng} fingers, {fingers} gates over its Activ")
        assert fingers == device.ng + 2


def test_halves_add_up_to_the_record(assembly, record):
    pair = record["pair"]
    for name in ("M5A", "M5B"):
        halves = [assembly.core.block.device(f"{name}_{k}") for k in (1, 2)]
        assert sum(h.ng for h in halves) == pair["ng"]
        assert sum(h.w for h in halves) == pytest.approx(pair["w"], abs=0.002)


@pytest.mark.parametrize("weights", [(1, 2, 4, 8), (8, 2, 4, 1), (1, 2, 4)])
def test_bank_column_centres_every_bit(weights):
    column = layout_vco.column_of(weights)
    middle = (len(column) - 1) / 2
    print(f"map {weights}: column {column}")
    assert len(column) == sum(weights)
    for bit, weight in enumerate(weights):
        slots = [slot for slot, b in enumerate(column) if b == bit]
        assert len(slots) == weight
        assert sum(slots) / len(slots) == pytest.approx(middle)


def test_column_follows_the_built_map(assembly, record):
    assert assembly.column == layout_vco.column_of(vco.bank_map(record))
    assert assembly.column == (3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3)


@pytest.mark.parametrize("weights", [(1, 2, 4, 7), (2, 2, 4, 8), (1, 2, 3, 8), ()])
def test_column_refuses_a_map_that_is_not_binary(weights):
    with pytest.raises(layout_vco.LayoutError, match="cannot centre"):
        layout_vco.column_of(weights)


def test_parts_sit_on_the_axis(assembly):
    for name, cell, trans in (("fai", assembly.fai.top, assembly.fai_trans),
                              ("core", assembly.core.top, assembly.core_trans)):
        box = cell.dbbox().transformed(trans)
        print(f"{name}: {box}")
        assert box.left == pytest.approx(-box.right, abs=0.01)
    for trans in assembly.unit_trans:
        box = assembly.unit.outer.transformed(trans)
        assert box.left == pytest.approx(-box.right, abs=0.01)


def test_every_port_is_labelled_in_the_top_cell(gds):
    layout, top = gds
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    print(f"labels {sorted(found)}")
    assert found == set(vco.PINS)


def test_area_is_within_the_row(gds):
    layout, top = gds
    box = top.dbbox()
    area = box.width() * box.height()
    print(f"{box.width():.2f} x {box.height():.2f} um, {area:.0f} um2 (row at most {AREA_MAX_UM2:g})")
    assert area <= AREA_MAX_UM2


def test_guard_ring_of_the_fai_inside_the_vco():
    result = guard_ring.check_guard_ring(str(built(GDS)), "fai")
    print(result.verdict())
    assert result.passed, result.findings


@pytest.mark.parametrize("text, words", [(None, "no VCO record"), ("{", "not a readable"), ("[]", "")])
def test_command_refuses_a_bad_record(tmp_path, capsys, text, words):
    path = tmp_path / "vco.json"
    if text is not None:
        path.write_text(text)
    status = layout_vco.main(["--record", str(path), "--out", str(tmp_path / "vco.gds")])
    err = capsys.readouterr().err
    print(err)
    assert status == 1 and "vco layout: error" in err and words in err
    assert not (tmp_path / "vco.gds").exists()
