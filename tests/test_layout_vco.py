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


@pytest.mark.parametrize("weights", [(1, 2, 4, 8), (8, 2, 4, 1), (1, 2, 4), (1, 2, 4, 8, 16)])
def test_bank_array_centres_every_bit(weights):
    columns, rows, slots = layout_vco.array_of(weights)
    print(f"map {weights}: {columns} x {rows}")
    for row in reversed(range(rows)):
        print("  " + " ".join("." if bit is None else str(bit) for bit in slots[row * columns:(row + 1) * columns]))
    assert columns % 2 and rows % 2 and len(slots) == columns * rows
    assert columns > 1, "the bank does not spread to both sides of the axis"
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for bit, weight in enumerate(weights):
        places = [divmod(slot, columns)[::-1] for slot, b in enumerate(slots) if b == bit]
        assert len(places) == weight
        assert sum(c for c, _ in places) / weight == pytest.approx(centre[0])
        assert sum(r for _, r in places) / weight == pytest.approx(centre[1])


def test_array_follows_the_built_map(assembly, record):
    assert (assembly.columns, assembly.rows, assembly.slots) == layout_vco.array_of(vco.bank_map(record))
    assert assembly.columns == 3 and assembly.rows == 5
    assert len(assembly.units) == sum(vco.bank_map(record))


def test_parts_sit_on_the_axis(assembly):
    for name, cell, trans in (("fai", assembly.fai.top, assembly.fai_trans),
                              ("core", assembly.core.top, assembly.core_trans)):
        box = cell.dbbox().transformed(trans)
        print(f"{name}: {box}")
        assert box.left == pytest.approx(-box.right, abs=0.01)

    # the bank's units lie on both sides of the axis, each with its image
    boxes = {(round(box.left, 3), round(box.bottom, 3)): box for box in
             (assembly.unit.outer.transformed(trans) for trans in assembly.unit_trans)}
    print(f"bank: {assembly.array}, {len(boxes)} units")
    assert assembly.array.left == pytest.approx(-assembly.array.right, abs=0.01)
    assert any(box.right < 0 for box in boxes.values()) and any(box.left > 0 for box in boxes.values())
    for box in boxes.values():
        assert (round(-box.right, 3), round(box.bottom, 3)) in boxes, f"the unit at {box} has no image"


def test_bank_hangs_under_the_pair(assembly):
    core = assembly.core.top.dbbox().transformed(assembly.core_trans)
    gap = core.bottom - assembly.array.top
    print(f"core bottom {core.bottom:.3f} um, bank top {assembly.array.top:.3f} um")
    assert 0 < gap < 1.0


def test_tank_buses_are_mirror_images(assembly):
    """The bank's tank metal along its top edge is the mirror image of itself with OUTP and OUTN
    exchanged, and under the array both nets have as much metal on each layer"""
    shapes = {net: [(layer, box) for layer, box, owner in assembly.tank if owner == net] for net in ("OUTP", "OUTN")}
    key = lambda layer, box: (layer, round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
    top = {net: {key(layer, box) for layer, box in found if box.bottom > assembly.array.bottom}
           for net, found in shapes.items()}
    mirrored = {(layer, -right, bottom, -left, top) for layer, left, bottom, right, top in top["OUTP"]}
    print(f"top edge: {len(top['OUTP'])} OUTP and {len(top['OUTN'])} OUTN shapes")
    assert top["OUTP"] and mirrored == top["OUTN"]
    for layer in ("Metal3", "Metal4", "Metal5"):
        areas = {net: round(sum(box.area() for metal, box in found if metal == layer and box.bottom < assembly.array.bottom), 6)
                 for net, found in shapes.items()}
        print(f"under the array, {layer}: {areas} um2")
        assert areas["OUTP"] == pytest.approx(areas["OUTN"], rel=1e-6)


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
