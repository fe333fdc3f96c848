"""Generator of guard-ring check test layouts"""

import argparse
from pathlib import Path

import klayout.db as db

from rigyro.layout import layers

DBU = 0.001

# Ring sizes, in micrometres
RING_WIDTH = 0.5
PSD_ENCLOSURE = 0.03  # pSD.c1
CONTACT = 0.16  # Cnt.a
PITCH = 0.34  # Cnt.a + Cnt.b

# Ring centreline of 40 by 24 contact pitches
RING = (0.0, 0.0, 40 * PITCH, 24 * PITCH)


def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1).to_itype(DBU)


def area(x0, y0, x1, y1):
    return db.Region(box(x0, y0, x1, y1))


def draw(cell, layer, shapes):
    cell.shapes(cell.layout().layer(*layer)).insert(shapes)


def new_case(name):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(name.upper())


def band(x0, y0, x1, y1, grow=0.0):
    edge = RING_WIDTH / 2 + grow
    return area(x0 - edge, y0 - edge, x1 + edge, y1 + edge) - area(x0 + edge, y0 + edge, x1 - edge, y1 - edge)


def centreline(x0, y0, x1, y1):
    points = []
    corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
    for (xa, ya), (xb, yb) in zip(corners, corners[1:]):
        steps = round(max(abs(xb - xa), abs(yb - ya)) / PITCH)
        for i in range(steps):
            points.append((xa + (xb - xa) * i / steps, ya + (yb - ya) * i / steps))
    return points


def contact(x, y):
    return box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def tie(cell, activ, psd, metal1, points):
    draw(cell, layers.ACTIV, activ)
    draw(cell, layers.PSD, psd)
    draw(cell, layers.METAL1, metal1)

    # keep contacts that land on Activ and Metal1
    contacts = db.Region()
    for x, y in points:
        contacts.insert(contact(x, y))
    draw(cell, layers.CONT, contacts.inside(activ & metal1))


def guard_ring(cell, x0, y0, x1, y1, cut=None, metal_cut=None, skip=()):
    activ = band(x0, y0, x1, y1)
    psd = band(x0, y0, x1, y1, PSD_ENCLOSURE)
    metal1 = band(x0, y0, x1, y1)

    # cut the drawn layers
    if cut is not None:
        activ -= cut
        psd -= cut
        metal1 -= cut
    if metal_cut is not None:
        metal1 -= metal_cut

    points = [p for i, p in enumerate(centreline(x0, y0, x1, y1)) if i not in skip]
    tie(cell, activ, psd, metal1, points)


def nmos(cell, x, y):
    draw(cell, layers.ACTIV, box(x - 1.0, y - 0.4, x + 1.0, y + 0.4))
    draw(cell, layers.GATPOLY, box(x - 0.065, y - 0.58, x + 0.065, y + 0.58))
    for dx in (-0.6, 0.6):
        draw(cell, layers.CONT, contact(x + dx, y))
        draw(cell, layers.METAL1, box(x + dx - 0.13, y - 0.3, x + dx + 0.13, y + 0.3))


def pmos_with_ntap(cell, x, y):
    draw(cell, layers.NWELL, box(x - 1.6, y - 1.0, x + 1.6, y + 1.6))
    draw(cell, layers.ACTIV, box(x - 1.0, y - 0.4, x + 1.0, y + 0.4))
    draw(cell, layers.PSD, box(x - 1.03, y - 0.43, x + 1.03, y + 0.43))
    draw(cell, layers.GATPOLY, box(x - 0.15, y - 0.58, x + 0.15, y + 0.58))
    for dx in (-0.6, 0.6):
        draw(cell, layers.CONT, contact(x + dx, y))
        draw(cell, layers.METAL1, box(x + dx - 0.13, y - 0.3, x + dx + 0.13, y + 0.3))

    # draw ntap row in NWell
    draw(cell, layers.ACTIV, box(x - 1.0, y + 0.9, x + 1.0, y + 1.2))
    draw(cell, layers.METAL1, box(x - 1.0, y + 0.9, x + 1.0, y + 1.2))
    for dx in (-0.68, 0.0, 0.68):
        draw(cell, layers.CONT, contact(x + dx, y + 1.05))


def ptap_row(cell, x0, x1, y):
    row = area(x0, y - 0.15, x1, y + 0.15)
    steps = round((x1 - x0 - 0.3) / PITCH)
    points = [(x0 + 0.15 + i * PITCH, y) for i in range(steps + 1)]
    tie(cell, row, row.sized(round(PSD_ENCLOSURE / DBU)), row, points)


def mim(cell, x, y, size):
    draw(cell, layers.MIM, box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def rppd(cell, x, y):
    draw(cell, layers.GATPOLY, box(x - 0.25, y - 1.0, x + 0.25, y + 1.0))
    draw(cell, layers.POLYRES, box(x - 0.25, y - 0.6, x + 0.25, y + 0.6))
    for dy in (-0.8, 0.8):
        draw(cell, layers.CONT, contact(x, y + dy))


def ring_closed(cell):
    guard_ring(cell, *RING)
    nmos(cell, 6.8, 4.08)


def ring_gap_one_pitch(cell):
    x0, y0, x1, y1 = RING
    guard_ring(cell, *RING, cut=area(6.8 - PITCH / 2, y1 - 1.0, 6.8 + PITCH / 2, y1 + 1.0))
    nmos(cell, 6.8, 4.08)


def contacts_stop_three_pitches(cell):
    guard_ring(cell, *RING, skip=(10, 11))
    nmos(cell, 6.8, 4.08)


def one_contact_missing(cell):
    guard_ring(cell, *RING, skip=(10,))
    nmos(cell, 6.8, 4.08)


def corner_contact_missing(cell):
    guard_ring(cell, *RING, skip=(40,))
    nmos(cell, 6.8, 4.08)


def corner_contacts_stop(cell):
    guard_ring(cell, *RING, skip=(39, 40, 41))
    nmos(cell, 6.8, 4.08)


def nmos_just_outside(cell):
    guard_ring(cell, *RING)
    nmos(cell, RING[2] + RING_WIDTH / 2 + 0.3 + 1.0, 4.08)


def four_rectangles(cell, short=0.0):
    x0, y0, x1, y1 = RING
    half = RING_WIDTH / 2
    sides = [
        (x0 - half, y0 - half, x1 + half, y0 + half),
        (x0 - half, y1 - half, x1 + half, y1 + half),
        (x0 - half, y0 + half, x0 + half, y1 - half),
        (x1 - half, y0 + half, x1 + half, y1 - half - short),
    ]

    # draw each side on every layer
    activ = db.Region()
    psd = db.Region()
    for xa, ya, xb, yb in sides:
        activ.insert(box(xa, ya, xb, yb))
        psd.insert(box(xa - PSD_ENCLOSURE, ya - PSD_ENCLOSURE, xb + PSD_ENCLOSURE, yb + PSD_ENCLOSURE))
    for layer, shapes in ((layers.ACTIV, activ), (layers.PSD, psd), (layers.METAL1, activ)):
        for polygon in shapes.each():
            draw(cell, layer, polygon)

    # place contacts on the centreline
    for x, y in centreline(*RING):
        shape = db.Region(contact(x, y))
        if not shape.inside(activ).is_empty():
            draw(cell, layers.CONT, contact(x, y))
    nmos(cell, 6.8, 4.08)


def four_rectangles_short(cell):
    four_rectangles(cell, short=0.005)


def kissing_corner(cell):
    x0, y0, x1, y1 = RING
    half = RING_WIDTH / 2
    sides = [
        area(x0 - half, y0 - half, x0 + half, y1 - half),
        area(x0 + half, y1 - half, x1 + half, y1 + half),
        area(x1 - half, y0 - half, x1 + half, y1 - half),
        area(x0 - half, y0 - half, x1 - half, y0 + half),
    ]

    # touch the left and top sides at one point
    activ = db.Region()
    psd = db.Region()
    for side in sides:
        activ += side
        psd += side.sized(round(PSD_ENCLOSURE / DBU))
    tie(cell, activ, psd, activ, centreline(*RING))
    nmos(cell, 6.8, 4.08)


def inside_then_outside(cell):
    nmos(cell, 6.8, 4.08)
    nmos(cell, 6.8, RING[3] + 2.0)
    guard_ring(cell, *RING)


def outside_then_inside(cell):
    nmos(cell, 6.8, RING[3] + 2.0)
    nmos(cell, 6.8, 4.08)
    guard_ring(cell, *RING)


def no_ring(cell):
    nmos(cell, 6.8, 4.08)
    ptap_row(cell, 5.8, 7.8, 3.0)


def no_substrate_tie(cell):
    pmos_with_ntap(cell, 6.8, 4.08)


def device_on_ring(cell):
    guard_ring(cell, *RING)
    x0 = RING[0] + RING_WIDTH / 2
    draw(cell, layers.ACTIV, box(x0, 3.68, x0 + 2.0, 4.48))
    draw(cell, layers.GATPOLY, box(x0 + 0.935, 3.5, x0 + 1.065, 4.66))


def poly_across_ring(cell):
    guard_ring(cell, *RING)
    nmos(cell, 6.8, 4.08)
    draw(cell, layers.GATPOLY, box(-0.6, 4.0, 0.8, 4.13))


def metal1_gap(cell):
    x0, y0, x1, y1 = RING
    guard_ring(cell, *RING, metal_cut=area(x1 - 1.0, 4.08 - PITCH / 2, x1 + 1.0, 4.08 + PITCH / 2))
    nmos(cell, 6.8, 4.08)


def neck(cell):
    x0, y0, x1, y1 = RING
    notch = area(10 * PITCH - 0.15, y0 - 1.0, 10 * PITCH + 0.15, y0 + RING_WIDTH / 2 - 0.1)
    activ = band(*RING) - notch
    metal1 = band(*RING) - notch
    tie(cell, activ, band(*RING, PSD_ENCLOSURE), metal1, centreline(*RING))
    nmos(cell, 6.8, 4.08)


def cross_bar(cell):
    x0, y0, x1, y1 = RING
    guard_ring(cell, *RING)
    middle = 20 * PITCH
    bar = area(middle - RING_WIDTH / 2, y0, middle + RING_WIDTH / 2, y1)
    points = [(middle, y0 + i * PITCH) for i in range(1, 24)]
    tie(cell, bar, bar.sized(round(PSD_ENCLOSURE / DBU)), bar, points)
    nmos(cell, 3.4, 4.08)
    nmos(cell, 10.2, 4.08)


def double_ring(cell):
    x0, y0, x1, y1 = RING
    guard_ring(cell, *RING)
    guard_ring(cell, x0 - 5 * PITCH, y0 - 5 * PITCH, x1 + 5 * PITCH, y1 + 5 * PITCH)
    nmos(cell, 6.8, 4.08)


def fai_like(cell):
    guard_ring(cell, *RING)
    ptap_row(cell, 1.5, 4.5, 0.95)
    nmos(cell, 3.0, 2.0)
    pmos_with_ntap(cell, 3.0, 5.5)
    mim(cell, 9.0, 5.0, 3.0)
    rppd(cell, 12.0, 3.0)


def metal1_narrower(cell):
    metal1 = band(*RING, -0.1)
    tie(cell, band(*RING), band(*RING, PSD_ENCLOSURE), metal1, centreline(*RING))
    nmos(cell, 6.8, 4.08)


def hierarchy(cell):
    layout = cell.layout()

    # place the ring body as a child
    body = layout.create_cell("RING_BODY")
    ring = band(*RING)
    draw(body, layers.ACTIV, ring)
    draw(body, layers.PSD, band(*RING, PSD_ENCLOSURE))
    draw(body, layers.METAL1, ring)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans(db.Vector(1000, 2000))))

    # array one contact along each side
    via = layout.create_cell("RING_CONTACT")
    draw(via, layers.CONT, contact(0.0, 0.0))
    x0, y0, x1, y1 = RING
    step = round(PITCH / DBU)
    for (x, y), (dx, dy), count in (((x0, y0), (step, 0), 40), ((x1, y0), (0, step), 24),
                                    ((x1, y1), (-step, 0), 40), ((x0, y1), (0, -step), 24)):
        origin = db.Vector(round(x / DBU) + 1000, round(y / DBU) + 2000)
        cell.insert(db.CellInstArray(via.cell_index(), db.Trans(origin),
                                     db.Vector(dx, dy), db.Vector(0, 0), count, 1))

    # rotate a transistor child into the opening
    device = layout.create_cell("NMOS_CHILD")
    nmos(device, 0.0, 0.0)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R90, db.Vector(7800, 6080))))


def empty_ring(cell):
    guard_ring(cell, *RING)


LAYOUT_CASES = {
    "ring_closed": ring_closed,
    "ring_gap_one_pitch": ring_gap_one_pitch,
    "contacts_stop_three_pitches": contacts_stop_three_pitches,
    "one_contact_missing": one_contact_missing,
    "corner_contact_missing": corner_contact_missing,
    "corner_contacts_stop": corner_contacts_stop,
    "nmos_just_outside": nmos_just_outside,
    "four_rectangles": four_rectangles,
    "four_rectangles_short": four_rectangles_short,
    "kissing_corner": kissing_corner,
    "inside_then_outside": inside_then_outside,
    "outside_then_inside": outside_then_inside,
    "no_ring": no_ring,
    "no_substrate_tie": no_substrate_tie,
    "device_on_ring": device_on_ring,
    "poly_across_ring": poly_across_ring,
    "metal1_gap": metal1_gap,
    "neck": neck,
    "cross_bar": cross_bar,
    "double_ring": double_ring,
    "fai_like": fai_like,
    "metal1_narrower": metal1_narrower,
    "hierarchy": hierarchy,
    "empty_ring": empty_ring,
}

MISSING_LAYERS = {
    "missing_activ": layers.ACTIV,
    "missing_psd": layers.PSD,
    "missing_cont": layers.CONT,
    "missing_metal1": layers.METAL1,
}


def generate(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}

    # draw the layout cases
    for name, builder in LAYOUT_CASES.items():
        layout, cell = new_case(name)
        builder(cell)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        cases[name] = (path, cell.name)

    # drop one needed layer each
    for name, layer in MISSING_LAYERS.items():
        layout, cell = new_case(name)
        ring_closed(cell)
        layout.clear_layer(layout.layer(*layer))
        path = folder / f"{name}.gds"
        layout.write(str(path))
        cases[name] = (path, cell.name)

    # write broken files
    closed_path, closed_cell = cases["ring_closed"]
    unreadable = folder / "unreadable.gds"
    unreadable.write_text("this is not a layout\n")
    cases["unreadable"] = (unreadable, closed_cell)
    stream = closed_path.read_bytes()
    truncated = folder / "truncated.gds"
    truncated.write_bytes(stream[: len(stream) // 2])
    cases["truncated"] = (truncated, closed_cell)
    cases["missing_file"] = (folder / "missing_file.gds", closed_cell)
    cases["missing_cell"] = (closed_path, "NO_SUCH_CELL")
    return cases


def main():
    parser = argparse.ArgumentParser(description="Write the guard-ring test layouts into a folder.")
    parser.add_argument("folder", help="output folder, outside the repository")
    args = parser.parse_args()
    for name, (path, cell) in generate(args.folder).items():
        print(f"{name}: {path} cell {cell}")


if __name__ == "__main__":
    main()
