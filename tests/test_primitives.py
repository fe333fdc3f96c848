"""Layout primitive geometry"""

import klayout.db as db
import pytest

from rigyro.layout import layers
from rigyro.layout import primitives as p


# Keep every layout alive, because a cell does not hold its layout.
LAYOUTS = []


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout


def region(primitive, layer):
    layout = primitive.cell.layout()
    return db.Region(primitive.cell.begin_shapes_rec(layout.layer(*layer))).merged()


def count(primitive, layer):
    return region(primitive, layer).count()


def um(box):
    return db.DBox(box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0)


@pytest.mark.parametrize("kind, w, l, fingers, dummies", [
    ("nmos", 0.5, 0.13, 2, 0),
    ("nmos", 3.0, 0.13, 4, 1),
    ("pmos", 4.0, 0.5, 4, 1),
    ("pmos", 6.0, 1.0, 8, 2),
])
def test_mos_row_gates(kind, w, l, fingers, dummies):
    print(f"{kind} row w={w} l={l} fingers={fingers} dummies={dummies}")
    row = p.mos_row(fresh(), kind, w, l, fingers, dummies)

    # count the gates over Activ and measure them
    gates = region(row, layers.GATPOLY) & region(row, layers.ACTIV)
    assert gates.count() == fingers + 2 * dummies
    for gate in gates.each():
        box = um(gate.bbox())
        assert box.width() == pytest.approx(l)
        assert box.height() == pytest.approx(w)

    # check the terminals
    terminals = row.terminals
    assert terminals["S"].layer == layers.METAL1
    assert terminals["D"].layer == layers.METAL2
    assert terminals["G"].layer == layers.METAL1
    assert terminals["G"].box.bottom > w
    assert terminals["S"].box.top < 0
    assert row.cell.dbbox().contains(terminals["D"].box.center())

    # one Via1 for each drain strip, one contacted poly for the gates and each dummy
    assert count(row, layers.VIA1) == fingers // 2 + fingers % 2
    poly = region(row, layers.GATPOLY)
    assert poly.count() == 1 + 2 * dummies
    assert poly.interacting(region(row, layers.CONT)).count() == 1 + 2 * dummies
    print(f"  {gates.count()} gates of {l} x {w} um, terminals {sorted(terminals)}")


def test_pmos_row_wells():
    print("pmos row implant and well")
    row = p.pmos_row(fresh(), 2.0, 0.3, 4)
    activ = region(row, layers.ACTIV)
    well = region(row, layers.NWELL)
    implant = region(row, layers.PSD)
    assert (activ - well.sized(-p._nm(p.NWELL_PACTIV_ENCLOSURE))).is_empty()
    assert (activ - implant.sized(-p._nm(p.PSD_NWELL_ENCLOSURE))).is_empty()
    assert row.terminals["NW"].layer == layers.NWELL
    assert region(p.nmos_row(fresh(), 2.0, 0.3, 4), layers.PSD).is_empty()


def test_mos_row_dummy_tie():
    print("dummy gates tied to a separate bar")
    row = p.nmos_row(fresh(), 2.0, 0.13, 4, dummies=1, dummy_gate="VSS")
    tie = row.terminals["VSS"]
    assert tie.layer == layers.METAL1
    assert tie.box.top < row.terminals["S"].box.bottom


def test_rppd_geometry():
    print("rppd w=1 l=3")
    res = p.rppd(fresh(), 1.0, 3.0)
    body = um(region(res, layers.SALBLOCK).bbox())
    poly = um((region(res, layers.GATPOLY) + region(res, layers.POLYRES)).merged().bbox())
    assert body.width() == pytest.approx(3.0)
    assert poly.height() == pytest.approx(1.0)
    assert um(region(res, layers.POLYRES).bbox()).width() == pytest.approx(3.0)
    assert not region(res, layers.EXTBLOCK).is_empty()
    assert count(res, layers.CONT) == 2 * 3
    assert res.terminals["PLUS"].box.right < body.left
    assert res.terminals["MINUS"].box.left > body.right

    # keep each contact exactly 0.2 um from the SalBlock
    for cut in region(res, layers.CONT).each():
        box = um(cut.bbox())
        gap = min(abs(box.left - body.right), abs(body.left - box.right))
        assert gap == pytest.approx(p.RPPD_CONT_SALBLOCK_SPACE)


@pytest.mark.parametrize("w, l, exit", [(2.0, 2.0, None), (10.0, 10.0, "right"), (8.0, 8.0, "top")])
def test_cap_cmim_geometry(w, l, exit):
    print(f"cap_cmim {w} x {l}, plus_exit={exit}")
    cap = p.cap_cmim(fresh(), w, l, plus_exit=exit)
    mim = um(region(cap, layers.MIM).bbox())
    assert (mim.width(), mim.height()) == (pytest.approx(w), pytest.approx(l))
    cuts = region(cap, layers.VMIM)
    assert cuts.count() >= 1
    assert (cuts - region(cap, layers.MIM).sized(-p._nm(p.MIM_VIA_ENCLOSURE))).is_empty()
    plate = cap.terminals["PLUS"]
    assert plate.layer == layers.TOPMETAL1
    assert min(plate.box.width(), plate.box.height()) >= p.TOPMETAL1_WIDTH - 1e-9
    assert mim.contains(plate.box.p1) and mim.contains(plate.box.p2)
    assert cap.terminals["MINUS"].box.width() == pytest.approx(w + 2 * p.MIM_METAL5_ENCLOSURE)
    if exit:
        pad = cap.terminals["PLUS_M5"].box
        assert not pad.overlaps(cap.terminals["MINUS"].box)
        assert count(cap, layers.TOPVIA1) >= 1


def test_taps():
    print("ptap and ntap rows")
    ptap = p.ptap_row(fresh(), 3.0)
    ntap = p.ntap_row(fresh(), 3.0)
    assert count(ptap, layers.CONT) == count(ntap, layers.CONT) > 5
    assert not region(ptap, layers.PSD).is_empty() and region(ptap, layers.NWELL).is_empty()
    assert not region(ntap, layers.NWELL).is_empty() and region(ntap, layers.PSD).is_empty()


@pytest.mark.parametrize("width", [0.3, 0.5])
def test_guard_ring_is_closed(width):
    print(f"guard ring {width} um wide")
    inner = db.DBox(0, 0, 6.0, 4.0)
    ring = p.guard_ring(fresh(), inner, width)
    activ = region(ring, layers.ACTIV)
    assert activ.count() == 1
    polygon = next(activ.each())
    assert polygon.holes() == 1
    assert um(activ.bbox()) == inner.enlarged(width, width)
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    assert um(hole.bbox()) == inner

    # find no stretch of ring without contacts
    cuts = region(ring, layers.CONT)
    pitch = p._nm(p.CONT_SIZE + p.CONT_SPACE)
    assert (activ - cuts.sized(2 * pitch)).is_empty()
    assert sorted(ring.terminals) == ["bottom", "left", "right", "top"]


def test_via_stack_and_wire():
    print("via stacks and wires")
    layout = fresh()
    top = layout.create_cell("top")
    p.via_stack(top, "Metal1", "Metal5", db.DBox(0, 0, 1.0, 1.0))
    for cut in p.CUTS[:4]:
        assert not top.shapes(layout.layer(*cut)).is_empty()
    assert top.shapes(layout.layer(*layers.TOPVIA1)).is_empty()
    p.via_stack(top, "Metal5", "TopMetal1", db.DBox(3.0, 0, 5.0, 2.0))
    assert top.shapes(layout.layer(*layers.TOPVIA1)).size() == 1
    box = p.wire(top, "Metal2", (0, 0.5), (4.0, 0.5), 0.3)
    assert box == db.DBox(-0.15, 0.35, 4.15, 0.65)


def test_label():
    print("port label on Metal2")
    layout = fresh()
    top = layout.create_cell("top")
    p.label(top, "Metal2", db.DBox(0, 0, 1.0, 0.3), "OUT")
    texts = list(top.shapes(layout.layer(*layers.METAL2_TEXT)).each())
    assert [t.text.string for t in texts] == ["OUT"]
    assert top.shapes(layout.layer(*layers.METAL2_PIN)).size() == 1


@pytest.mark.parametrize("call, words", [
    (lambda: p.nmos_row(fresh(), -1.0, 0.13, 4), "positive"),
    (lambda: p.nmos_row(fresh(), 2.0, 0.12, 4), "under the kit's 1.2 V gate length"),
    (lambda: p.pmos_row(fresh(), 0.2, 0.3, 4), "contacted finger width"),
    (lambda: p.nmos_row(fresh(), 2.0, 0.133, 4), "grid"),
    (lambda: p.nmos_row(fresh(), 2.0, 0.13, 0), "whole number"),
    (lambda: p.nmos_row(fresh(), 2.0, 0.13, 3, dummies=1), "even number of fingers"),
    (lambda: p.rppd(fresh(), 0.4, 2.0), "rppd width"),
    (lambda: p.rppd(fresh(), 1.0, 0.3), "rppd length"),
    (lambda: p.cap_cmim(fresh(), 1.0, 8.0), "TM1.a"),
    (lambda: p.cap_cmim(fresh(), 80.0, 80.0), "maximum"),
    (lambda: p.guard_ring(fresh(), db.DBox(0, 0, 2, 2), 0.2), "contacted tap width"),
    (lambda: p.via_stack(fresh().create_cell("t"), "Metal3", "Metal2", db.DBox(0, 0, 1, 1)), "upwards"),
    (lambda: p.via_stack(fresh().create_cell("t"), "Metal1", "Metal2", db.DBox(0, 0, 0.2, 0.2)), "too small"),
    (lambda: p.wire(fresh().create_cell("t"), "Metal1", (0, 0), (1, 1), 0.3), "horizontally"),
    (lambda: p.wire(fresh().create_cell("t"), "Metal3", (0, 0), (1, 0), 0.1), "under"),
])
def test_bad_sizes_raise(call, words):
    print(f"expect ValueError: {words}")
    with pytest.raises(ValueError, match=words):
        call()
