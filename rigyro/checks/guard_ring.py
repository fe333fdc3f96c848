"""Guard ring enclosure check"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rigyro.layout import layers

# Contact rules of the kit deck, in micrometres
CONTACT_WIDTH = 0.16  # Cnt.a
CONTACT_SPACE = 0.18  # Cnt.b
CONTACT_PITCH = CONTACT_WIDTH + CONTACT_SPACE
MAX_UNCONTACTED = 2 * CONTACT_PITCH
MIN_RING_WIDTH = CONTACT_WIDTH

# Step for growing contacts along the ring, in micrometres
GROWTH_STEP = 0.01

# Closing radii tried to locate the gaps of an open ring, in micrometres
GAP_PROBES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)

# Findings listed per kind before the rest is counted
MAX_LISTED = 10

# Stream headers of GDS and gzip files
GDS_MAGIC = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"

LAYERS = {
    "Activ": layers.ACTIV,
    "pSD": layers.PSD,
    "Cont": layers.CONT,
    "Metal1": layers.METAL1,
    "GatPoly": layers.GATPOLY,
    "NWell": layers.NWELL,
    "MIM": layers.MIM,
    "PolyRes": layers.POLYRES,
}
REQUIRED_LAYERS = ("Activ", "pSD", "Cont", "Metal1")
DEVICE_LAYERS = ("Activ", "GatPoly", "NWell", "MIM", "PolyRes", "Cont")

# What counts as a broken ring
#
# The ring is where Activ, pSD and Metal1 overlap outside NWell and off
# GatPoly, because Activ under poly is a channel and Activ in NWell is no
# substrate tie. A break in any of these layers opens the ring, even when
# Metal1 alone bridges it.
# Corners that meet only at a point do not join. A neck narrower than a
# contact (Cnt.a) is a break too, because no contact fits there.
# A contact counts only when it lies wholly inside the ring. Contact-free
# stretches are measured along the ring and round its corners, not across.
# One opening must hold every device shape, so a ring divided by a cross
# bar fails. A device shape that touches or overlaps the ring is on it, and
# a second substrate tie outside the ring is a device shape outside it.


@dataclass
class Result:
    findings: list = field(default_factory=list)
    reasons: list = field(default_factory=list)
    decided: bool = False

    def fail(self, reason, *findings):
        self.findings.extend(findings)
        if reason not in self.reasons:
            self.reasons.append(reason)

    @property
    def passed(self):
        return self.decided and not self.reasons

    def verdict(self):
        if self.passed:
            return "guard_ring = pass"
        reason = ", ".join(self.reasons) or "check did not finish"
        return f"guard_ring = FAIL: {reason}"


@dataclass
class Opening:
    polygon: db.Polygon
    hole: db.Region
    tie: db.Region
    inside: int = 0
    stray: list = field(default_factory=list)


def merged(region):
    return region.merged(True, 0)


def layer_text(name):
    layer, datatype = LAYERS[name]
    return f"{name} ({layer}/{datatype})"


def where(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def hole_region(polygon, k):
    return db.Region(db.Polygon(list(polygon.each_point_hole(k))))


def hull_region(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def loops(region):
    return [(p, k) for p in region.each() for k in range(p.holes())]


def encloses(region, area):
    return any((area - hole_region(p, k)).is_empty() for p, k in loops(region))


def listed(result, reason, lines):
    shown = lines[:MAX_LISTED]
    if len(lines) > MAX_LISTED:
        shown.append(f"... and {len(lines) - MAX_LISTED} more of the kind above")
    result.fail(reason, *shown)


def load_cell(gds_path, cell_name, result):
    path = Path(gds_path)

    # open the stream
    if not path.is_file():
        result.fail("GDS not found", f"GDS file {path} does not exist")
        return None
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        result.fail("GDS unreadable", f"GDS file {path} cannot be opened: {error}")
        return None

    # refuse other formats
    # KLayout also reads DXF, CIF and plain text formats, so a stray file could
    # load as an empty layout and fail later with a misleading reason.
    if not (head.startswith(GDS_MAGIC) or head.startswith(GZIP_MAGIC)):
        result.fail("GDS unreadable", f"file {path} is not a GDS stream")
        return None

    # read the layout
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        result.fail("GDS unreadable", f"GDS file {path} cannot be read: {error}")
        return None

    # find the cell
    cell = layout.cell(cell_name)
    if cell is None:
        result.fail(f"cell {cell_name} not in GDS", f"GDS file {path} holds no cell {cell_name}")
        return None
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return merged(db.Region(cell.begin_shapes_rec(index)))


def device_shapes(shapes, ring_tie):
    devices = {name: shapes[name] for name in DEVICE_LAYERS}
    devices["Activ"] = merged(shapes["Activ"] - ring_tie)
    devices["Cont"] = shapes["Cont"].not_interacting(ring_tie)
    return devices


def classify(polygon, k, tie, shapes):
    band = db.Region(polygon)
    opening = Opening(polygon, hole_region(polygon, k), tie.interacting(band))
    others = [hole_region(polygon, j) for j in range(polygon.holes()) if j != k]

    # sort every device shape
    for name, region in device_shapes(shapes, opening.tie).items():
        for p in region.interacting(opening.tie).each():
            opening.stray.append(("on the ring", name, p.bbox()))
        rest = region.not_interacting(opening.tie)
        opening.inside += rest.inside(opening.hole).count()
        for p in rest.not_inside(opening.hole).each():
            shape = db.Region(p)
            divided = any(not shape.inside(other).is_empty() for other in others)
            place = "in another opening of the ring" if divided else "outside the ring"
            opening.stray.append((place, name, p.bbox()))
    return opening


def kissing_points(ring):
    points = []
    for polygon in ring.merged(False, 0).each():
        if polygon.holes() == 0:
            continue
        contour = [(p.x, p.y) for p in polygon.each_point_hull()]
        for k in range(polygon.holes()):
            contour += [(p.x, p.y) for p in polygon.each_point_hole(k)]
        points += sorted({p for p in contour if contour.count(p) > 1})
    return points


def report_open(ring, shapes, dbu, result):
    # catch corners that meet at a point
    points = kissing_points(ring)
    if points:
        lines = [f"ring joined only at the corner point ({x * dbu:.3f}, {y * dbu:.3f}) um"
                 for x, y in points]
        listed(result, "ring open at a corner point", lines)
        return

    # close gaps of growing width
    for probe in GAP_PROBES:
        radius = round(probe / dbu)
        closed = merged(merged(ring.sized(radius)).sized(-radius))
        count = len(loops(closed))
        if count == 0:
            continue

        # keep fills that close a loop
        gaps = []
        for fill in merged(closed - ring).each():
            if len(loops(merged(closed - db.Region(fill)))) < count:
                gaps.append(fill)
        if not gaps:
            continue

        # name what each gap lacks
        lines = []
        for gap in gaps:
            area = db.Region(gap)
            causes = [f"no {name}" for name in ("Activ", "pSD", "Metal1")
                      if not (area - shapes[name]).is_empty()]
            causes += [f"{name} over it" for name in ("NWell", "GatPoly")
                       if not (area & shapes[name]).is_empty()]
            lines.append(f"ring open at {where(gap.bbox(), dbu)}: {', '.join(causes)}")
        listed(result, "ring open", lines)
        return

    result.fail("no ring", "no closed ring: the substrate tie under Metal1 encloses no area")


def report_devices(opening, dbu, result):
    for place, reason in (("on the ring", "device shapes on the ring"),
                          ("outside the ring", "device shapes outside the ring"),
                          ("in another opening of the ring", "ring divided by a cross bar")):
        lines = [f"{layer_text(name)} {place} at {where(box, dbu)}"
                 for kind, name, box in opening.stray if kind == place]
        if lines:
            listed(result, reason, lines)
    if opening.inside == 0 and not opening.stray:
        result.fail("no device shapes", "the cell holds no device shape for the ring to enclose")


def report_width(opening, dbu, result):
    band = db.Region(opening.polygon)
    pairs = band.width_check(round(MIN_RING_WIDTH / dbu))
    lines = [f"ring narrower than {MIN_RING_WIDTH:.2f} um at {where(pair.bbox(), dbu)}"
             for pair in pairs.each()]
    if lines:
        listed(result, "ring too narrow", lines)


def report_contacts(opening, contacts, dbu, result):
    band = db.Region(opening.polygon)
    seeds = contacts.inside(band)
    if seeds.is_empty():
        result.fail("no contacts on the ring",
                    "no contact lies wholly inside the ring's Activ, pSD and Metal1")
        return

    # grow contacts along the ring
    # Growing in small steps clipped to the ring measures distance along the
    # ring, so a corner is walked round instead of cut across.
    reach = round(MAX_UNCONTACTED / 2 / dbu)
    step = max(1, round(GROWTH_STEP / dbu))
    covered = seeds
    grown = 0
    while grown < reach:
        distance = min(step, reach - grown)
        covered = merged(covered.sized(distance) & band)
        grown += distance
    if encloses(covered, opening.hole):
        return

    # locate uncontacted stretches
    frame = db.Region(band.bbox().enlarged(1, 1)) - hull_region(opening.polygon)
    stretches = merged(band - covered).interacting(opening.hole).interacting(frame)
    lines = []
    for stretch in stretches.each():
        span = (db.Region(stretch).sized(reach) & band).bbox()
        lines.append(f"no contact from {where(span, dbu)}, "
                     f"more than {MAX_UNCONTACTED:.2f} um along the ring")
    if not lines:
        lines = [f"contacts do not run all the way round the ring at {where(band.bbox(), dbu)}"]
    listed(result, "contacts missing along the ring", lines)


def check_guard_ring(gds_path, cell_name):
    result = Result()
    loaded = load_cell(gds_path, cell_name, result)
    if loaded is None:
        return result
    layout, cell = loaded
    dbu = layout.dbu

    # flatten the layers
    shapes = {name: flat(layout, cell, layer) for name, layer in LAYERS.items()}

    # reject empty layers
    empty = [name for name in REQUIRED_LAYERS if shapes[name].is_empty()]
    for name in empty:
        result.fail(f"no {name}", f"layer {layer_text(name)} is empty in cell {cell_name}")
    if empty:
        return result

    # derive tie and ring
    tie = merged((shapes["Activ"] & shapes["pSD"]) - shapes["NWell"] - shapes["GatPoly"])
    ring = merged(tie & shapes["Metal1"])
    if tie.is_empty():
        result.fail("no ring", "no substrate tie: no Activ with pSD outside NWell")
        return result
    if ring.is_empty():
        result.fail("no ring", "no Metal1 over the substrate tie")
        return result

    # locate gaps of an open ring
    candidates = loops(ring)
    if not candidates:
        report_open(ring, shapes, dbu, result)
        return result

    # pick the opening with fewest strays
    openings = [classify(p, k, tie, shapes) for p, k in candidates]
    opening = min(openings, key=lambda o: (len(o.stray), -o.hole.area()))

    # judge the chosen ring
    report_devices(opening, dbu, result)
    report_width(opening, dbu, result)
    report_contacts(opening, shapes["Cont"], dbu, result)
    result.decided = True
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rigyro.checks.guard_ring",
        description="Check that one closed substrate-tie ring encloses every device shape of a cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to check")
    args = parser.parse_args(argv)

    # run the check, failing on any error
    try:
        result = check_guard_ring(args.gds, args.cell)
    except Exception as error:
        result = Result()
        result.fail("check error", f"check stopped: {type(error).__name__}: {error}")

    # print findings and verdict
    for line in result.findings:
        print(line)
    print(result.verdict())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
