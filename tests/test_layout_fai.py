"""FAI layout generator"""

import copy
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rigyro import blocks  # noqa: E402
from rigyro.checks import guard_ring  # noqa: E402
from rigyro.layout import fai  # noqa: E402
from rigyro.layout import primitives as p  # noqa: E402

RECORD = {"devices": dict(fingers=8, pair_w=27.44, pair_l=0.2, rdeg_w=1.72, rdeg_l=0.76, c1_w=2.99, c1_l=2.99,
                          load_w=17.12, load_l=0.3, diode_w=27.2, cross_w=30.64, cm_l=0.13)}


def block_of(record=RECORD):
    return blocks.fai(copy.deepcopy(record))


@pytest.fixture(scope="module")
def plan():
    print("drawing the FAI of the test record")
    return fai.build(block_of())


def frame(plan, name):
    """Activ of a transistor, poly of a resistor or MIM of a capacitor, as placed."""
    placed = plan.placed[name]
    prim = fai.primitive(plan.layout, placed.device)
    return fai.frame_of(prim, placed.kind).transformed(placed.trans)


def test_one_row_per_group(plan):
    groups = {}
    for device in plan.block.devices:
        groups.setdefault(device.group, []).append(device.name)
    print(f"groups {sorted(groups)}, rows {sorted(plan.rows)}")
    assert sorted(plan.rows) == sorted(groups)

    # line up each group's devices on one horizontal line, side by side
    bands = {}
    for group, names in groups.items():
        boxes = sorted((frame(plan, n) for n in names), key=lambda b: b.left)
        assert max(b.bottom for b in boxes) < min(b.top for b in boxes), f"{group} is not one row"
        for left, right in zip(boxes, boxes[1:]):
            assert left.right <= right.left + 1e-6, f"devices of {group} overlap"
        bands[group] = (min(b.bottom for b in boxes), max(b.top for b in boxes))

    # stack the device rows without overlap; the capacitors sit over them
    stacked = sorted((band for group, band in bands.items() if group != "c1"), key=lambda b: b[0])
    for lower, upper in zip(stacked, stacked[1:]):
        assert lower[1] <= upper[0] + 1e-6
    print("  " + ", ".join(f"{g} {b[0]:.2f}..{b[1]:.2f}" for g, b in sorted(bands.items(), key=lambda kv: kv[1])))


def test_rows_mirror_about_the_axis(plan):
    print("mirrored pairs about x = 0")
    for group, (left, right) in fai.MIRRORED_ROWS.items():
        for name, mate in zip(left, right):
            a, b = plan.placed[name].bbox, plan.placed[mate].bbox
            assert a.left == pytest.approx(-b.right, abs=0.006) and a.bottom == pytest.approx(b.bottom, abs=0.006)
    assert plan.trunk_x["P"] == -plan.trunk_x["N"] and plan.trunk_x["XP"] == -plan.trunk_x["XN"]


def test_ports_are_labelled_on_metal(plan):
    layout, top = plan.layout, plan.top
    for port in plan.block.pins:
        print(f"port {port}")
        hits = []
        for metal, (drawing, pin, text) in p.METALS.items():
            index = layout.find_layer(*text)
            if index is None:
                continue
            metal_region = db.Region(top.begin_shapes_rec(layout.layer(*drawing)))
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text.string == port:
                    hits.append(metal)
                    assert metal_region.interacting(db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp)
                                                              .enlarged(1, 1))).count(), f"{port} is off {metal}"
        assert len(hits) == 1, f"{port} is labelled {len(hits)} times"


def test_guard_ring_check_passes(plan, tmp_path):
    path = tmp_path / "fai.gds"
    plan.layout.write(str(path))
    result = guard_ring.check_guard_ring(str(path), "fai")
    print(result.verdict())
    assert result.passed, result.findings


def test_cell_is_compact(plan):
    extent = plan.top.dbbox()
    print(f"cell {extent.width():.1f} x {extent.height():.1f} um")
    assert extent.width() < 60 and extent.height() < 60


@pytest.mark.parametrize("change, words", [
    (lambda b: b.device("M1A").nets.__setitem__("b", "VDD"), "NMOS body"),
    (lambda b: b.device("MLP").nets.__setitem__("b", "VSS"), "PMOS body"),
    (lambda b: b.device("R1A").nets.__setitem__("2", "S1B"), "no track joins"),
    (lambda b: b.device("C1P").nets.__setitem__("plus", "P"), "cross the axis"),
    (lambda b: b.device("C1N").nets.__setitem__("minus", "XP"), "minus must be VSS"),
    (lambda b: setattr(b.device("MR"), "group", "gm1"), "group gm1 holds MR"),
    (lambda b: setattr(b.device("M1A"), "w", 30.0), "mirror each other"),
])
def test_bad_nets_raise(change, words):
    block = block_of()
    change(block)
    print(f"expect LayoutError: {words}")
    with pytest.raises(fai.LayoutError, match=words):
        fai.build(block)


def test_a_changed_drain_lands_on_its_new_net():
    print("M1A drain moved from XN to XP")
    block = block_of()
    block.device("M1A").nets["d"] = "XP"
    plan = fai.build(block)
    assert plan.find(("M1A", "D")) == plan.find(("M1B", "D")) == plan.find(("MLXP", "D"))
    assert plan.find(("M1A", "D")) != plan.find(("MLXN", "D"))


def test_widths_follow_the_record(plan):
    record = copy.deepcopy(RECORD)
    record["devices"]["pair_w"] *= 2
    print(f"pair_w {RECORD['devices']['pair_w']} -> {record['devices']['pair_w']} um")
    wide = fai.build(blocks.fai(record))
    finger = RECORD["devices"]["pair_w"] / RECORD["devices"]["fingers"]
    for group in ("gm1", "gm2"):
        before = plan.row_extent[group].height()
        after = wide.row_extent[group].height()
        print(f"  {group} row {before:.3f} -> {after:.3f} um")
        assert after - before == pytest.approx(finger, abs=0.01)
    for name in ("M1A", "M2B"):
        assert wide.activ(wide.placed[name]).height() == pytest.approx(2 * finger, abs=0.006)
    assert wide.activ(wide.placed["MLP"]).height() == pytest.approx(plan.activ(plan.placed["MLP"]).height())
