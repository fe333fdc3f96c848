"""Bank unit layout, on the built GDS and the VCO record"""

import copy
import json

import klayout.db as db
import pytest

from rigyro import bank
from rigyro.checks import guard_ring
from rigyro.layout import bank as layout_bank
from rigyro.layout import layers
from rigyro.layout import primitives as p
from tests.build import ROOT, built

RECORD = ROOT / "build" / "sizing" / "vco.json"
GDS = ROOT / "build" / "gds" / "bank_unit.gds"
NETLIST = ROOT / "build" / "spice" / "bank_unit.spice"

# Layers that hold no wiring of the switch, so the two halves must match on them exactly
DEVICE_LAYERS = (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.PSD, layers.POLYRES, layers.SALBLOCK,
                 layers.EXTBLOCK, layers.MIM, layers.VMIM, layers.METAL3, layers.VIA2, layers.VIA3,
                 layers.METAL4, layers.VIA4, layers.METAL5, layers.TOPVIA1, layers.TOPMETAL1)

# The switch draws its source rail and drain bar on one side only
SWITCH_LAYERS = (layers.METAL1, layers.VIA1, layers.METAL2)


@pytest.fixture(scope="module")
def record():
    return json.loads(built(RECORD).read_text())


@pytest.fixture(scope="module")
def gds():
    layout = db.Layout()
    layout.read(str(built(GDS)))
    print(f"reading {GDS.relative_to(ROOT)}")
    return layout, layout.cell("bank_unit")


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def outline(layout, cell):
    return um(flat(layout, cell, layers.PRBOUNDARY).bbox())


def test_top_cell_is_the_unit(gds):
    layout, top = gds
    assert top is not None, "the GDS has no cell bank_unit"
    tops = [c.name for c in layout.top_cells()]
    print(f"top cells {tops}")
    assert tops == ["bank_unit"]


def test_netlist_matches_the_record(record):
    text = built(NETLIST).read_text()
    print(f"{NETLIST.relative_to(ROOT)} against the unit of {RECORD.relative_to(ROOT)}")
    assert text == bank.unit(record["unit"]).spice()


def test_ports_are_labelled_on_metal(gds):
    layout, top = gds
    for port in bank.PINS:
        hits = []
        for metal, (drawing, pin, text) in p.METALS.items():
            index = layout.find_layer(*text)
            if index is None:
                continue
            metal_region = flat(layout, top, drawing)
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text.string == port:
                    hits.append(metal)
                    point = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                    assert metal_region.interacting(db.Region(point)).count(), f"{port} is off {metal}"
        print(f"port {port} on {hits}")
        assert len(hits) == 1, f"{port} is labelled {len(hits)} times"


def test_halves_mirror_about_the_axis(gds):
    layout, top = gds
    flip = db.Trans(db.Trans.M90)
    for layer in DEVICE_LAYERS:
        region = flat(layout, top, layer)
        odd = region ^ region.transformed(flip)
        print(f"layer {layer[0]}/{layer[1]}: {region.count()} shapes, {odd.area() / 1e6:.4f} um2 off the mirror")
        assert odd.is_empty(), f"layer {layer} is not mirror symmetric"

    # the wiring layers differ only over the switch's own Activ
    activ = flat(layout, top, layers.ACTIV).interacting(flat(layout, top, layers.GATPOLY))
    axis = [polygon.bbox() for polygon in activ.each() if polygon.bbox().left < 0 < polygon.bbox().right]
    assert len(axis) == 1, "no transistor straddles the axis"
    switch = db.Region(axis[0].enlarged(100, 600))
    for layer in SWITCH_LAYERS:
        region = flat(layout, top, layer)
        odd = (region ^ region.transformed(flip)) - switch
        print(f"layer {layer[0]}/{layer[1]} outside the switch: {odd.area() / 1e6:.4f} um2 off the mirror")
        assert odd.is_empty(), f"layer {layer} is not mirror symmetric outside the switch"


def test_trunks_and_en_cross_the_cell(gds):
    layout, top = gds
    box = outline(layout, top)
    trunks = [um(polygon.bbox()) for polygon in flat(layout, top, layers.METAL3).each()
              if um(polygon.bbox()).height() >= box.height() - 1e-6]
    print(f"outline {box}, {len(trunks)} full-height Metal3 trunks")
    assert len(trunks) == 2
    assert trunks[0].center().x == pytest.approx(-trunks[1].center().x, abs=1e-6)
    lines = [um(polygon.bbox()) for polygon in flat(layout, top, layers.METAL2).each()
             if um(polygon.bbox()).width() >= box.width() - 1e-6]
    assert len(lines) == 1, "no Metal2 line runs across the cell"


def test_outline_is_a_rectangle_round_everything(gds):
    layout, top = gds
    box = outline(layout, top)
    extent = top.dbbox()
    print(f"outline {box.width():.2f} x {box.height():.2f} um, drawn extent {extent}")
    assert flat(layout, top, layers.PRBOUNDARY).count() == 1
    assert box.enlarged(p.PSD_PWELL_ENCLOSURE + 1e-6, p.PSD_PWELL_ENCLOSURE + 1e-6).contains(extent.p1)
    assert box.enlarged(p.PSD_PWELL_ENCLOSURE + 1e-6, p.PSD_PWELL_ENCLOSURE + 1e-6).contains(extent.p2)


def test_guard_ring_check_passes():
    result = guard_ring.check_guard_ring(str(built(GDS)), "bank_unit")
    print(result.verdict())
    assert result.passed, result.findings


def test_cell_is_compact(gds):
    layout, top = gds
    box = outline(layout, top)
    print(f"cell {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    assert box.width() * box.height() < 300
    assert box.height() < 10

    # every point inside the ring lies within half its shorter side of a tie (LU.b, 20 um)
    assert min(box.width(), box.height()) / 2 < 20


def test_devices_follow_the_record(gds, record):
    layout, top = gds
    unit = record["unit"]

    # two MIMs of the record's side
    mims = [um(polygon.bbox()) for polygon in flat(layout, top, layers.MIM).each()]
    print(f"MIM {[f'{m.width():.2f} x {m.height():.2f}' for m in mims]}")
    assert len(mims) == 2
    for mim in mims:
        assert mim.width() == pytest.approx(unit["mim_side"], abs=0.005)

    # one switch and two pull-downs, read as gate widths across their Activ
    gates = flat(layout, top, layers.GATPOLY) & flat(layout, top, layers.ACTIV)
    widths = sorted(round(um(polygon.bbox()).height(), 3) for polygon in gates.each())
    print(f"gate widths {widths} um")
    assert widths == pytest.approx(sorted([unit["pulldown_w"]] * 2 + [unit["switch_w"]]), abs=0.005)

    # the resistor bodies add up to the hold length on each side
    bodies = [um(polygon.bbox()) for polygon in flat(layout, top, layers.POLYRES).each()]
    for sign in (-1, 1):
        side = [b for b in bodies if sign * b.center().x > 0]
        total = sum(b.width() for b in side)
        print(f"{'N' if sign > 0 else 'P'} side: {len(side)} strips, {total:.2f} um")
        assert total == pytest.approx(unit["hold_l"], abs=0.01)


@pytest.mark.parametrize("change, words", [
    (lambda b: b.device("MS").nets.__setitem__("g", "P"), "ties g to EN"),
    (lambda b: b.device("RHN").nets.__setitem__("2", "SP"), "ties 2 to VSS"),
    (lambda b: setattr(b.device("MDP"), "w", 2 * b.device("MDP").w), "mirror each other"),
    (lambda b: setattr(b.device("MS"), "ng", 2), "one finger"),
    (lambda b: b.devices.remove(b.device("RHP")), "needs RHP"),
    (lambda b: b.devices.append(copy.deepcopy(b.device("MS"))) or setattr(b.devices[-1], "name", "MS2"),
     "no place for MS2"),
    (lambda b: setattr(b.device("CP"), "l", 2 * b.device("CP").l), "mirror each other"),
])
def test_a_bad_description_is_refused(record, change, words):
    block = bank.unit(record["unit"])
    change(block)
    print(f"expect LayoutError: {words}")
    with pytest.raises(layout_bank.LayoutError, match=words):
        layout_bank.build(block)


def test_a_device_the_kit_refuses_is_reported(record):
    sizes = dict(record["unit"], hold_w=0.3)
    print("hold_w 0.3 um, under Rppd.a")
    with pytest.raises(layout_bank.LayoutError, match="Rppd.a"):
        layout_bank.build(bank.unit(sizes))


@pytest.mark.parametrize("text, words", [
    (None, "no VCO record"),
    ("{not json", "not a readable VCO record"),
    ('{"pair": {}}', "holds no unit sizes"),
    ('{"unit": {"mim_side": "wide"}}', "unit mim_side is 'wide'"),
    ('{"unit": {"mim_side": 2.28, "switch_w": 2.21, "switch_l": 0.13, "pulldown_w": 0.3, '
     '"pulldown_l": 0.13, "hold_w": 0.5}}', "unit hold_l is None"),
])
def test_command_refuses_a_bad_record(tmp_path, capsys, text, words):
    path, gds_out, spice_out = tmp_path / "vco.json", tmp_path / "bank_unit.gds", tmp_path / "bank_unit.spice"
    if text is not None:
        path.write_text(text)
    print(f"bank layout of {text!r}")
    assert layout_bank.main(["--record", str(path), "--gds", str(gds_out), "--spice", str(spice_out)]) == 1
    assert words in capsys.readouterr().err
    assert not gds_out.exists() and not spice_out.exists()


def test_command_writes_both_views(tmp_path, record, capsys):
    path, gds_out, spice_out = tmp_path / "vco.json", tmp_path / "bank_unit.gds", tmp_path / "bank_unit.spice"
    path.write_text(json.dumps(record))
    assert layout_bank.main(["--record", str(path), "--gds", str(gds_out), "--spice", str(spice_out)]) == 0
    print(capsys.readouterr().out)
    assert spice_out.read_text() == bank.unit(record["unit"]).spice()
    layout = db.Layout()
    layout.read(str(gds_out))
    assert layout.cell("bank_unit") is not None
