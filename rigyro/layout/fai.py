"""FAI layout generator"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rigyro import blocks
from rigyro.layout import layers
from rigyro.layout import primitives as p

# Rows from the bottom up, each with its orientation: a flipped row has its gate
# straps below the Activ and its source rails above.
STACK = (("gm1", False), ("gm2", False), ("bias", True), ("loads", False), ("cm", True))

# Each mirrored row lists its left half from the axis outwards, then the mirror
# image of each of those devices. The P half is on the left.
MIRRORED_ROWS = {
    "gm1": (("M1B", "R1B"), ("M1A", "R1A")),
    "gm2": (("M2A", "R2A"), ("M2B", "R2B")),
    "loads": (("MLXP", "MLP"), ("MLXN", "MLN")),
    "cm": (("MXXP", "MDXP", "MXP", "MDP"), ("MXXN", "MDXN", "MXN", "MDN")),
    "c1": (("C1P",), ("C1N",)),
}

# The bias row, left to right, starting clear of the signal trunks on the right
BIAS_ORDER = ("MPM", "MR2", "MR")
BIAS_OFFSET = 5.0

# Vertical trunks of the signal nets: side of the axis and offset from the first devices
TRUNKS = {"P": (-1, 1.2), "N": (1, 1.2), "XP": (-1, 3.2), "XN": (1, 3.2)}

# Horizontal tracks in the routing channel above each of these rows
CHANNEL_TRACKS = {"gm1": 2, "gm2": 2, "loads": 3}

# Spacings and sizes, in micrometres
AXIS_GAP = 0.6
DEVICE_GAP = 0.5
WELL_GAP = 1.0
RES_GAP = 0.3
RES_MOS_GAP = 0.5
ROW_GAP = 0.5
RING_MARGIN = 0.7
RING_WIDTH = p.TAP_WIDTH
FIRST_ROW_LIFT = 0.5
RING_TOP_MARGIN = 0.6
BAND_OVERHANG = 0.6
STRAP_WIDTH = 0.3
MIM_LIFT = 0.1
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.35
WIRE = 0.2
VIA_BOX = 0.29
CAP_VIA_BOX = 0.8
SEARCH_STEP = 0.05
VIA_INSET = 0.2
OVERLAP = 0.05

# Spacing the router keeps between nets, a little over the deck's (wide-metal values)
ROUTING_SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal1": 1.64}
MIN_SPACE = {"Metal1": p.METAL1_SPACE, "Metal2": p.METALN_SPACE, "Metal3": p.METALN_SPACE,
             "Metal4": p.METALN_SPACE, "Metal5": p.METALN_SPACE, "TopMetal1": p.TOPMETAL1_SPACE}
METAL = {name: value[0] for name, value in p.METALS.items()}
METAL_OF_LAYER = {value: name for name, value in METAL.items()}

# Primitive terminals and the block terminals they carry
TERMINALS = {
    "mos": {"S": "s", "D": "d", "G": "g"},
    "rppd": {"PLUS": "1", "MINUS": "2"},
    "cmim": {"PLUS": "plus", "PLUS_M5": "plus", "MINUS": "minus"},
}


class LayoutError(ValueError):
    """A block description that the FAI floorplan cannot draw"""


def snap(value):
    return round(round(value / p.GRID) * p.GRID, 3)


def dbox(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def nm_box(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


def um_box(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def nm_trans(trans):
    return db.ICplxTrans(1.0, trans.angle, trans.is_mirror(), round(trans.disp.x * 1000), round(trans.disp.y * 1000))


# Drawn metal by layer and net

class Board:
    """Every placed and routed metal shape with its net, for spacing checks while routing."""

    BUCKET = 2.0

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.items = {}

    def keys(self, shape):
        size = self.BUCKET
        for i in range(math.floor(shape.left / size), math.floor(shape.right / size) + 1):
            for j in range(math.floor(shape.bottom / size), math.floor(shape.top / size) + 1):
                yield i, j

    def add(self, layer, shape, net):
        buckets = self.items.setdefault(layer, {})
        for key in self.keys(shape):
            buckets.setdefault(key, []).append((shape, net))

    def conflict(self, layer, shape, net):
        """The net of a shape too close to a new shape, or None."""
        space = ROUTING_SPACE[layer] - 0.001
        grown = shape.enlarged(space, space)
        buckets = self.items.get(layer, {})
        for key in self.keys(grown):
            for other, owner in buckets.get(key, ()):
                if owner != net and grown.overlaps(other):
                    return owner
        return None

    def clear(self, shapes, net):
        return all(self.conflict(layer, shape, net) is None for layer, shape in shapes)

    def draw(self, layer, shape, net):
        self.cell.shapes(self.layout.layer(*METAL[layer])).insert(shape)
        self.add(layer, shape, net)


def stack_shapes(low, high, cut_box):
    """The metal pads that primitives.via_stack draws over a box."""
    order = p.METAL_ORDER
    area = p._ubox(cut_box)
    return [(order[level], um_box(p._pad(area, order[level])))
            for level in range(order.index(low), order.index(high) + 1)]


# Devices and their primitives

@dataclass
class Pin:
    device: str
    terminal: str
    net: str
    layer: str
    box: db.DBox
    row: str


@dataclass
class Placed:
    device: blocks.Device
    kind: str
    row: str
    trans: db.DCplxTrans
    bbox: db.DBox
    flipped: bool
    pins: dict = field(default_factory=dict)


def kind_of(device):
    if device.model in (blocks.NMOS, blocks.PMOS):
        return "mos"
    if device.model == blocks.RPPD:
        return "rppd"
    if device.model == blocks.CMIM:
        return "cmim"
    raise LayoutError(f"{device.name}: model {device.model} has no FAI layout primitive")


def finger_width(device):
    width = device.w / device.ng
    snapped = snap(width)
    if abs(snapped - width) > 0.005 * width:
        raise LayoutError(f"{device.name}: finger width {width:.4f} um moves more than 0.5% on the 5 nm grid")
    return snapped


def primitive(layout, device):
    kind = kind_of(device)
    if kind == "mos":
        flavour = "nmos" if device.model == blocks.NMOS else "pmos"
        return p.mos_row(layout, flavour, finger_width(device), snap(device.l), device.ng)
    if kind == "rppd":
        return p.rppd(layout, snap(device.w), snap(device.l))
    return p.cap_cmim(layout, snap(device.w), snap(device.l), plus_exit="top")


def frame_of(prim, kind):
    """The box that placement aligns: Activ of a MOS, poly of a resistor, MIM of a capacitor."""
    if kind == "mos":
        return prim.terminals["activ"].box
    layer = layers.GATPOLY if kind == "rppd" else layers.MIM
    return um_box(db.Region(prim.cell.begin_shapes_rec(prim.cell.layout().layer(*layer))).bbox())


SHAPE_CACHE = {}


def primitive_shapes(prim, kind):
    """Metal boxes of a primitive, each with the terminal it belongs to."""
    if prim.cell.name in SHAPE_CACHE:
        return SHAPE_CACHE[prim.cell.name]
    layout = prim.cell.layout()
    terminals = {name: t for name, t in prim.terminals.items() if name in TERMINALS[kind]}
    result = []
    for metal in ("Metal1", "Metal2", "Metal5", "TopMetal1"):
        index = layout.find_layer(*METAL[metal])
        if index is None:
            continue
        shapes = [s.dbox for s in prim.cell.shapes(index).each() if s.is_box()]
        merged = db.Region([nm_box(s) for s in shapes]).merged()

        # name each merged piece after the terminal it touches; MOS drain strips touch none
        owners = []
        for polygon in merged.each():
            owner = "D" if kind == "mos" else "?"
            for name, terminal in terminals.items():
                touched = db.Region(polygon).interacting(db.Region(nm_box(terminal.box))).count()
                if terminal.layer == METAL[metal] and touched:
                    owner = name
                    break
            owners.append((polygon, owner))
        for shape in shapes:
            centre = nm_box(shape).center()
            owner = next((name for polygon, name in owners if polygon.inside(centre)), "?")
            result.append((metal, shape, owner))
    SHAPE_CACHE[prim.cell.name] = result
    return result


class Floorplan:
    """The devices of one block in rows about a vertical axis, and the wiring between them."""

    def __init__(self, block, layout, top):
        self.block = block
        self.layout = layout
        self.top = top
        self.board = Board(top)
        self.placed = {}
        self.rows = {}
        self.row_extent = {}
        self.channels = {}
        self.trunk_x = {}
        self.trunk_used = {}
        self.parent = {}
        self.labels = {}
        self.bands = []
        self.ring = None

    # rows of the floorplan

    def row_members(self):
        names = {d.name for d in self.block.devices}
        groups = {}
        for device in self.block.devices:
            groups.setdefault(device.group, []).append(device.name)
        rows = {}
        for group, (left, right) in MIRRORED_ROWS.items():
            wanted = set(left) | set(right)
            missing = wanted - names
            if missing:
                raise LayoutError(f"the FAI floorplan needs {', '.join(sorted(missing))} in row {group}")
            stray = set(groups.get(group, ())) - wanted
            if stray:
                raise LayoutError(f"group {group} holds {', '.join(sorted(stray))}, which the FAI floorplan does not place")
            for name, mate in zip(left, right):
                one, other = self.block.device(name), self.block.device(mate)
                if (one.model, one.w, one.l, one.ng) != (other.model, other.w, other.l, other.ng):
                    raise LayoutError(f"{name} and {mate} mirror each other, so they need one model and size")
            rows[group] = (left, right)
        bias = groups.get("bias", [])
        if sorted(bias) != sorted(BIAS_ORDER):
            raise LayoutError(f"the bias row places {', '.join(BIAS_ORDER)}, not {', '.join(sorted(bias))}")
        rows["bias"] = BIAS_ORDER
        left_over = names - set(BIAS_ORDER) - {n for left, right in MIRRORED_ROWS.values() for n in left + right}
        if left_over:
            raise LayoutError(f"the FAI floorplan has no place for {', '.join(sorted(left_over))}")
        return rows

    def gap(self, one, other):
        kinds = {kind_of(one), kind_of(other)}
        if kinds == {"rppd"}:
            return RES_GAP
        if "rppd" in kinds:
            return RES_MOS_GAP
        return WELL_GAP if one.model != other.model else DEVICE_GAP

    def width(self, name):
        device = self.block.device(name)
        return frame_of(primitive(self.layout, device), kind_of(device)).width()

    def place(self, device, row, left, base, flipped, mirrored):
        """Place a device with its frame's left edge at x = left and its y = 0 line at base."""
        kind = kind_of(device)
        prim = primitive(self.layout, device)
        frame = frame_of(prim, kind)
        y = base

        # line a resistor head up with the source rails of its row
        if kind == "rppd":
            pad = prim.terminals["PLUS"].box
            rail = p.METAL1_WIDE_SPACE + p.RAIL_WIDTH
            y = base + (rail - pad.top if flipped else -rail - pad.bottom)
            flipped = False

        # mirror in x by a half turn of the y-mirrored cell
        x = left + frame.right if mirrored else left - frame.left
        trans = db.DCplxTrans(1.0, 180 if mirrored else 0, mirrored != flipped, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(prim.cell.cell_index(), trans))
        placed = Placed(device, kind, row, trans, prim.cell.dbbox().transformed(trans), flipped)
        for name, terminal in prim.terminals.items():
            if name in TERMINALS[kind]:
                key = TERMINALS[kind][name]
                placed.pins[name] = Pin(device.name, key, device.nets[key], METAL_OF_LAYER[terminal.layer],
                                        terminal.box.transformed(trans), row)

        # record the metal, checking capacitor plates as they land over other devices
        for metal, shape, owner in primitive_shapes(prim, kind):
            key = TERMINALS[kind].get(owner)
            net = device.nets[key] if key else f"{device.name}.{owner}"
            moved = shape.transformed(trans)
            if kind == "cmim":
                clash = self.board.conflict(metal, moved, net)
                if clash:
                    raise LayoutError(f"{device.name}: its {metal} comes too close to net {clash}")
            self.board.add(metal, moved, net)
        self.placed[device.name] = placed
        return placed

    def layout_row(self, group, members, base, flipped):
        if group in MIRRORED_ROWS:
            left, right = members
            x = AXIS_GAP / 2
            previous = None
            for name, mate in zip(left, right):
                device = self.block.device(name)
                if previous is not None:
                    x += self.gap(previous, device)
                width = self.width(name)

                # turn resistor heads to the axis; transistor rows are symmetric
                turn = kind_of(device) == "rppd"
                self.place(device, group, snap(-x - width), base, flipped, turn)
                self.place(self.block.device(mate), group, snap(x), base, flipped, not turn)
                x += width
                previous = device
            self.rows[group] = list(reversed(left)) + list(right)
        else:
            x = BIAS_OFFSET
            devices = [self.block.device(n) for n in members]
            for i, device in enumerate(devices):
                if i:
                    x = snap(x + self.gap(devices[i - 1], device))
                self.place(device, group, x, base, flipped, False)
                x = snap(x + self.width(device.name))
            self.rows[group] = list(members)
        boxes = [self.placed[n].bbox for n in self.rows[group]]
        self.row_extent[group] = db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                                         max(b.right for b in boxes), max(b.top for b in boxes))

    def row_bounds(self, group, members, flipped):
        """Extent of a row about its base line, from a trial placement."""
        trial = db.Layout()
        trial.dbu = 0.001
        saved = (self.layout, self.top, self.board, self.placed, self.rows, self.row_extent)
        self.layout, self.top = trial, trial.create_cell("trial")
        self.board, self.placed, self.rows, self.row_extent = Board(self.top), {}, {}, {}
        try:
            self.layout_row(group, members, 0.0, flipped)
            return self.row_extent[group]
        finally:
            self.layout, self.top, self.board, self.placed, self.rows, self.row_extent = saved

    def place_rows(self):
        members = self.row_members()
        self.members = members
        previous = None
        for group, flipped in STACK:
            extent = self.row_bounds(group, members[group], flipped)
            if previous is None:
                base = RING_MARGIN + FIRST_ROW_LIFT - extent.bottom
            elif previous == "bias":
                base = self.above_bias()
            else:
                tracks = CHANNEL_TRACKS.get(previous, 0)
                height = max(ROW_GAP, 2 * CHANNEL_MARGIN + (tracks - 1) * TRACK_PITCH) if tracks else ROW_GAP
                base = self.row_extent[previous].top + height - extent.bottom
            self.layout_row(group, members[group], snap(base), flipped)
            if previous in CHANNEL_TRACKS:
                low = self.row_extent[previous].top
                self.channels[previous] = [snap(low + CHANNEL_MARGIN + k * TRACK_PITCH)
                                           for k in range(CHANNEL_TRACKS[previous])]
            previous = group

    def above_bias(self):
        """Base line of the loads: their NWell tie band must clear the NMOS of the bias row."""
        bias = self.row_extent["bias"]
        band_bottom = bias.top + p.METAL1_WIDE_SPACE
        for name in self.rows["bias"]:
            placed = self.placed[name]
            if placed.device.model == blocks.NMOS:
                band_bottom = max(band_bottom, self.activ(placed).top + p.NWELL_NACTIV_SPACE + p.NWELL_TIE_ENCLOSURE)
        return band_bottom + RING_WIDTH + p.METAL1_WIDE_SPACE + p.RAIL_WIDTH

    def activ(self, placed):
        return primitive(self.layout, placed.device).terminals["activ"].box.transformed(placed.trans)

    # wells, ties and the ring

    def draw_supplies(self):
        loads = [self.placed[n] for n in self.rows["loads"]]
        common = [self.placed[n] for n in self.rows["cm"]]
        half = max(max(abs(pl.bbox.left), abs(pl.bbox.right)) for pl in loads + common)
        left, right = snap(-half - BAND_OVERHANG), snap(half + BAND_OVERHANG)

        # draw NWell tie bands below the loads and above the common-mode row
        tie = p.ntap_row(self.layout, snap(right - left))
        low_rail = min(pl.pins["S"].box.bottom for pl in loads)
        high_rail = max(pl.pins["S"].box.top for pl in common)
        for y in (snap(low_rail - RING_WIDTH), snap(high_rail)):
            band = p.place(self.top, tie, left, y)["tap"].box
            self.board.add("Metal1", band, "VDD")
            self.bands.append(band)
        low, high = self.bands

        # strap the bands together at both ends
        for x in (left, snap(right - STRAP_WIDTH)):
            self.board.draw("Metal1", dbox(x, low.top, x + STRAP_WIDTH, high.bottom), "VDD")

        # cover every PMOS with one NWell, reaching down to the bias row
        margin = p.NWELL_TIE_ENCLOSURE
        well = db.Region(nm_box(dbox(left - margin, low.bottom - margin, right + margin, high.top + margin)))
        for placed in self.placed.values():
            if placed.device.model == blocks.PMOS and placed.row == "bias":
                activ = self.activ(placed)
                reach = p.NWELL_PACTIV_ENCLOSURE
                well.insert(nm_box(dbox(activ.left - reach, min(activ.bottom - reach, placed.bbox.bottom),
                                        activ.right + reach, low.bottom)))
        self.top.shapes(self.layout.layer(*layers.NWELL)).insert(well.merged())

        # close the pSD gaps between neighbouring PMOS (pSD.b)
        index = self.layout.layer(*layers.PSD)
        for names in self.rows.values():
            run = []
            for name in names + [None]:
                placed = self.placed.get(name)
                if placed is not None and placed.device.model == blocks.PMOS:
                    run.append(placed)
                    continue
                if len(run) > 1:
                    implant = db.Region()
                    for member in run:
                        cell = primitive(self.layout, member.device).cell
                        implant += db.Region(cell.begin_shapes_rec(index)).transformed(nm_trans(member.trans))
                    self.top.shapes(index).insert(implant.bbox())
                run = []

        # ring everything with substrate tie, symmetric about the axis
        extent = self.top.dbbox()
        side = max(-extent.left, extent.right) + RING_MARGIN
        self.inner = dbox(-side, 0.0, side, high.top + margin + RING_TOP_MARGIN)
        self.ring = p.place(self.top, p.guard_ring(self.layout, self.inner, RING_WIDTH))
        for edge in ("bottom", "top", "left", "right"):
            self.board.add("Metal1", self.ring[edge].box, "VSS")

    # capacitors over the lowest row

    def place_caps(self):
        left, right = MIRRORED_ROWS["c1"]
        self.rows["c1"] = []
        for names, side in ((left, -1), (right, 1)):
            for name in names:
                device = self.block.device(name)
                plus, minus = device.nets["plus"], device.nets["minus"]
                if plus not in self.trunk_x:
                    raise LayoutError(f"{name}: its plus net {plus} has no trunk to reach")
                if minus != "VSS":
                    raise LayoutError(f"{name}: its bottom plate is tied to the substrate ring, so minus must be VSS, not {minus}")

                # centre the capacitor on the trunk of its plus net
                x = self.trunk_x[plus]
                width = frame_of(primitive(self.layout, device), "cmim").width()
                edge = snap(x - width / 2)
                inner = edge if side > 0 else -(edge + width)
                if inner < p.MIM_SPACE / 2:
                    raise LayoutError(f"{name} would cross the axis at x = {x} um")
                placed = self.place(device, "c1", edge, MIM_LIFT, False, side > 0)
                self.rows["c1"].append(name)

                # tie the bottom plate down to the ring below it
                plate = placed.pins["MINUS"].box
                ring = self.ring["bottom"].box
                self.via(dbox(plate.center().x - 0.6, ring.bottom, plate.center().x + 0.6, ring.top),
                         "Metal1", "Metal5", "VSS")
                self.join((name, "MINUS"), ("ring", "VSS"))
                self.join((name, "PLUS"), (name, "PLUS_M5"))

    # routing steps

    def via(self, cut_box, low, high, net):
        p.via_stack(self.top, low, high, cut_box)
        for layer, shape in stack_shapes(low, high, cut_box):
            self.board.add(layer, shape, net)

    def cut_at(self, x, y, size=VIA_BOX):
        half = size / 2
        return dbox(x - half, y - half, x - half + size, y - half + size)

    def wire_box(self, x0, y0, x1, y1):
        half = WIRE / 2
        if abs(y0 - y1) < 1e-9:
            return dbox(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        return dbox(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    def plan_shapes(self, plan):
        shapes = []
        for step in plan:
            if step[0] == "via":
                shapes += stack_shapes(step[2], step[3], step[1])
            else:
                shapes.append((step[1], step[2]))
        return shapes

    def try_plan(self, plan, net):
        """Draw a plan of ('via', box, low, high) and ('wire', layer, box) steps if it is clear."""
        if not self.board.clear(self.plan_shapes(plan), net):
            return False
        for step in plan:
            if step[0] == "via":
                self.via(step[1], step[2], step[3], net)
            else:
                self.board.draw(step[1], step[2], net)
        return True

    def candidates(self, shape, towards):
        """x positions for a via on a terminal, nearest to a target first."""
        low, high = shape.left + VIA_INSET, shape.right - VIA_INSET
        if high < low:
            return [snap(shape.center().x)]
        steps = int(round((high - low) / SEARCH_STEP))
        return sorted((snap(low + k * SEARCH_STEP) for k in range(steps + 1)), key=lambda x: abs(x - towards))

    def stub(self, pin, x, level):
        """From a terminal up or down on Metal2 to a channel level, then up to Metal4."""
        y = snap(pin.box.center().y)
        steps = [("via", self.cut_at(x, y), "Metal1", "Metal2")] if pin.layer == "Metal1" else []
        return steps + [("wire", "Metal2", self.wire_box(x, y, x, level)),
                        ("via", self.cut_at(x, level), "Metal2", "Metal4")]

    def levels(self, pin):
        """Channel levels on the gate-strap side of a terminal's row."""
        flipped = self.placed[pin.device].flipped
        names = [name for name, _ in STACK]
        out = []
        for group, ys in self.channels.items():
            upper = names[names.index(group) + 1]
            if (group == pin.row and not flipped) or (upper == pin.row and flipped):
                out += ys
        return out

    # pins already joined, as clusters

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)

    def pins(self):
        for name, placed in self.placed.items():
            for terminal, pin in placed.pins.items():
                yield (name, terminal), pin

    def pin(self, key):
        return self.placed[key[0]].pins[key[1]]

    def clusters(self, net):
        groups = {}
        for key, pin in self.pins():
            if pin.net == net:
                groups.setdefault(self.find(key), []).append(key)
        return groups

    # local joins

    def tie_diodes(self):
        """A transistor whose gate is on its drain net gets a Metal2 stub from bar to strap."""
        for name, placed in self.placed.items():
            if placed.kind != "mos" or placed.device.nets["g"] != placed.device.nets["d"]:
                continue
            drain, gate = placed.pins["D"], placed.pins["G"]
            for x in self.candidates(gate.box, gate.box.center().x):
                plan = [("wire", "Metal2", self.wire_box(x, drain.box.center().y, x, gate.box.center().y)),
                        ("via", self.cut_at(x, gate.box.center().y), "Metal1", "Metal2")]
                if self.try_plan(plan, drain.net):
                    self.join((name, "D"), (name, "G"))
                    break

    def activ_edge(self, name, side):
        placed = self.placed[name]
        frame = self.activ(placed) if placed.kind == "mos" else placed.bbox
        return frame.right if side == "right" else frame.left

    def bridge(self, one, other, terminal):
        """Join the facing ends of same-net terminals of two neighbouring transistors."""
        first, second = self.placed[one].pins[terminal], self.placed[other].pins[terminal]
        left, right = (first, second) if first.box.center().x < second.box.center().x else (second, first)
        layer = left.layer
        low = max(left.box.bottom, right.box.bottom)
        high = min(left.box.top, right.box.top)
        if high - low >= WIRE - 1e-9:
            plan = [("wire", layer, dbox(left.box.right - OVERLAP, low, right.box.left + OVERLAP, high))]
        elif terminal == "D":
            # drain bars span their Activ, so the gap between them holds no other Metal2
            plan = [("wire", layer, dbox(left.box.right - OVERLAP, min(left.box.bottom, right.box.bottom),
                                         right.box.left + OVERLAP, max(left.box.top, right.box.top)))]
        else:
            # step between rails or straps at two heights in the middle of the gap
            middle = snap((self.activ_edge(left.device, "right") + self.activ_edge(right.device, "left")) / 2)
            half = (p.METAL1_WIDTH if layer == "Metal1" else WIRE) / 2
            ya, yb = left.box.center().y, right.box.center().y
            plan = [("wire", layer, dbox(left.box.right - OVERLAP, left.box.bottom, middle + half, left.box.top)),
                    ("wire", layer, dbox(middle - half, min(ya, yb), middle + half, max(ya, yb))),
                    ("wire", layer, dbox(middle - half, right.box.bottom, right.box.left + OVERLAP, right.box.top))]
        if self.try_plan(plan, first.net):
            self.join((one, terminal), (other, terminal))

    def facing(self, placed, side):
        """The Metal1 terminal of a device that faces a neighbour on one side."""
        if placed.kind == "mos":
            return "S"
        plus, minus = placed.pins["PLUS"].box.center().x, placed.pins["MINUS"].box.center().x
        if side == "right":
            return "PLUS" if plus > minus else "MINUS"
        return "PLUS" if plus < minus else "MINUS"

    def join_neighbours(self):
        for group, names in self.rows.items():
            if group == "c1":
                continue
            for one, other in zip(names, names[1:]):
                first, second = self.placed[one], self.placed[other]
                if first.kind == second.kind == "mos":
                    for terminal in ("S", "D", "G"):
                        if first.pins[terminal].net == second.pins[terminal].net:
                            self.bridge(one, other, terminal)
                    continue

                # join a resistor head to the rail or head beside it
                ta, tb = self.facing(first, "right"), self.facing(second, "left")
                pa, pb = first.pins[ta], second.pins[tb]
                low, high = max(pa.box.bottom, pb.box.bottom), min(pa.box.top, pb.box.top)
                if pa.net != pb.net or high - low < p.RAIL_WIDTH - 1e-9:
                    continue
                if first.kind == second.kind == "rppd":
                    middle = (low + high) / 2
                    low, high = middle - 0.25, middle + 0.25
                plan = [("wire", "Metal1", dbox(pa.box.right - OVERLAP, low, pb.box.left + OVERLAP, high))]
                if self.try_plan(plan, pa.net):
                    self.join((one, ta), (other, tb))

    def tie_substrate(self):
        """Resistor heads and sources on VSS at either end of a row reach the ring."""
        for group, names in self.rows.items():
            if group == "c1":
                continue
            for name, side in ((names[0], "left"), (names[-1], "right")):
                placed = self.placed[name]
                terminal = self.facing(placed, side)
                pin = placed.pins[terminal]
                if pin.net != "VSS":
                    continue
                middle = pin.box.center().y
                half = 0.25 if placed.kind == "rppd" else pin.box.height() / 2
                if side == "left":
                    shape = dbox(self.ring["left"].box.right - OVERLAP, middle - half, pin.box.left + OVERLAP, middle + half)
                else:
                    shape = dbox(pin.box.right - OVERLAP, middle - half, self.ring["right"].box.left + OVERLAP, middle + half)
                if self.try_plan([("wire", "Metal1", shape)], "VSS"):
                    self.join((name, terminal), ("ring", "VSS"))

    def tie_wells(self):
        """PMOS sources on VDD reach the nearest NWell tie band on their rail side."""
        for name, placed in self.placed.items():
            if placed.device.model != blocks.PMOS or placed.pins["S"].net != "VDD":
                continue
            rail = placed.pins["S"].box
            if placed.flipped:
                bands = [b for b in self.bands if b.bottom >= rail.top - 1e-9]
            else:
                bands = [b for b in self.bands if b.top <= rail.bottom + 1e-9]
            if not bands:
                continue
            band = min(bands, key=lambda b: abs(b.center().y - rail.center().y))
            if placed.flipped:
                shape = dbox(rail.left, rail.top - OVERLAP, rail.right, band.bottom + OVERLAP)
            else:
                shape = dbox(rail.left, band.top - OVERLAP, rail.right, rail.bottom + OVERLAP)
            if shape.height() <= 2 * OVERLAP or self.try_plan([("wire", "Metal1", shape)], "VDD"):
                self.join((name, "S"), ("band", "VDD"))

    # trunks and tracks

    def plan_trunks(self):
        """Place and reserve the vertical trunk of each signal net."""
        inner = []
        for group in ("gm1", "gm2", "loads", "cm"):
            for name in self.rows[group]:
                placed = self.placed[name]
                if placed.kind == "mos":
                    activ = self.activ(placed)
                    inner.append(-activ.right if activ.center().x < 0 else activ.left)
        edge = min(inner)
        heights = {}
        for _, pin in self.pins():
            heights.setdefault(pin.net, []).append(pin.box.center().y)
        for net, (side, offset) in TRUNKS.items():
            self.trunk_x[net] = snap(side * (edge + offset))
            if net in heights:
                x, low, high = self.trunk_x[net], min(heights[net]), max(heights[net])
                self.board.add("Metal3", dbox(x - WIRE / 2, low - 0.3, x + WIRE / 2, high + 0.3), net)
                self.trunk_used[net] = []

    def trunk_plans(self, key, x_trunk):
        """Every way from one pin to a trunk, with its cost and the height where it lands."""
        pin = self.pin(key)
        shape = pin.box
        y = snap(shape.center().y)
        if pin.layer == "TopMetal1":
            return []
        if pin.layer == "Metal5":
            if shape.left + CAP_VIA_BOX / 2 <= x_trunk <= shape.right - CAP_VIA_BOX / 2:
                return [(0.0, [("via", self.cut_at(x_trunk, y, CAP_VIA_BOX), "Metal3", "Metal5")], y)]
            return []
        plans = []
        if shape.left + VIA_INSET <= x_trunk <= shape.right - VIA_INSET:
            plans.append((0.0, [("via", self.cut_at(x_trunk, y), pin.layer, "Metal3")], y))
        for x in self.candidates(shape, x_trunk)[:24]:
            length = abs(x - x_trunk)

            # along Metal4 at the terminal's own height
            plans.append((length + 0.2, [("via", self.cut_at(x, y), pin.layer, "Metal4"),
                                         ("wire", "Metal4", self.wire_box(x, y, x_trunk, y)),
                                         ("via", self.cut_at(x_trunk, y), "Metal3", "Metal4")], y))

            # along Metal4 in the channel beside the row
            for level in self.levels(pin):
                steps = self.stub(pin, x, level) + [("wire", "Metal4", self.wire_box(x, level, x_trunk, level)),
                                                    ("via", self.cut_at(x_trunk, level), "Metal3", "Metal4")]
                plans.append((length + abs(level - y) + 1.0, steps, level))
        return plans

    def connect_trunks(self):
        for net, x in list(self.trunk_x.items()):
            if net not in self.trunk_used:
                continue
            for _, members in sorted(self.clusters(net).items()):
                options = [plan for key in members for plan in self.trunk_plans(key, x)]
                for _, plan, y in sorted(options, key=lambda option: option[0]):
                    if self.try_plan(plan, net):
                        self.trunk_used[net].append(y)
                        self.join(members[0], ("trunk", net))
                        break
                else:
                    names = ", ".join(f"{d}.{t}" for d, t in members)
                    raise LayoutError(f"no route from {names} to the {net} trunk")

            # draw the trunk between the highest and lowest landing
            low, high = min(self.trunk_used[net]), max(self.trunk_used[net])
            self.board.draw("Metal3", dbox(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2), net)
            middle = (low + high) / 2
            self.labels[net] = ("Metal3", dbox(x - WIRE / 2, middle - 0.4, x + WIRE / 2, middle + 0.4))

    def connect_rest(self):
        """Nets without a floorplan trunk: tracks within one row, or a trunk of their own."""
        nets = sorted({pin.net for _, pin in self.pins()} - set(TRUNKS) - {"VDD", "VSS"})
        for net in nets:
            groups = self.clusters(net)
            if len(groups) < 2:
                continue
            rows = {self.pin(key).row for members in groups.values() for key in members}
            if len(rows) == 1:
                self.chain_in_row(net, groups)
            else:
                self.own_trunk(net, groups)

    def chain_in_row(self, net, groups):
        ordered = sorted(groups.values(), key=lambda members: min(self.pin(k).box.left for k in members))
        for first, second in zip(ordered, ordered[1:]):
            best = None
            for ka in first:
                for kb in second:
                    pa, pb = self.pin(ka), self.pin(kb)
                    for level in self.levels(pa):
                        for xa in self.candidates(pa.box, pb.box.center().x)[:8]:
                            for xb in self.candidates(pb.box, pa.box.center().x)[:8]:
                                cost = abs(xa - xb) + abs(level - pa.box.center().y) + abs(level - pb.box.center().y)
                                if best is not None and cost >= best[0]:
                                    continue
                                plan = (self.stub(pa, xa, level) + [("wire", "Metal4", self.wire_box(xa, level, xb, level))]
                                        + self.stub(pb, xb, level))
                                if self.board.clear(self.plan_shapes(plan), net):
                                    best = (cost, plan, ka, kb)
            if best is None or not self.try_plan(best[1], net):
                raise LayoutError(f"no track joins the pieces of net {net}")
            self.join(best[2], best[3])

    def own_trunk(self, net, groups):
        """A vertical trunk that lands directly on one pin of every cluster."""
        keys = [key for members in groups.values() for key in members]
        low = min(self.pin(k).box.center().y for k in keys)
        high = max(self.pin(k).box.center().y for k in keys)
        start = min(self.pin(k).box.left for k in keys)
        stop = max(self.pin(k).box.right for k in keys)
        xs = [snap(start + k * SEARCH_STEP) for k in range(int((stop - start) / SEARCH_STEP) + 1)]

        # prefer columns far from the signal trunks
        xs.sort(key=lambda x: -min([abs(x - other) for other in self.trunk_x.values()] + [50.0]))
        for x in xs:
            if self.board.conflict("Metal3", dbox(x - WIRE / 2, low - 0.3, x + WIRE / 2, high + 0.3), net):
                continue
            landings = []
            for members in groups.values():
                direct = [(plan, y) for key in members for cost, plan, y in self.trunk_plans(key, x) if cost == 0.0]
                clear = [(plan, y, members[0]) for plan, y in direct if self.board.clear(self.plan_shapes(plan), net)]
                if not clear:
                    break
                landings.append(clear[0])
            else:
                ys = [y for _, y, _ in landings]
                self.board.draw("Metal3", dbox(x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2), net)
                for plan, _, key in landings:
                    self.try_plan(plan, net)
                    self.join(key, ("trunk", net))
                self.trunk_x[net] = x
                return
        raise LayoutError(f"no clear column joins the pieces of net {net}")

    # ports

    def draw_labels(self):
        for port in self.block.pins:
            if port in self.labels:
                metal, shape = self.labels[port]
            elif port == "VDD":
                band = self.bands[-1]
                metal, shape = "Metal1", dbox(-0.5, band.bottom, 0.5, band.top)
            elif port == "VSS":
                side = self.ring["bottom"].box
                metal, shape = "Metal1", dbox(-0.5, side.bottom, 0.5, side.top)
            else:
                pins = [pin for _, pin in self.pins() if pin.net == port and pin.layer == "Metal1"]
                if not pins:
                    raise LayoutError(f"port {port} is on no drawn terminal")
                metal, shape = "Metal1", pins[0].box
            p.label(self.top, metal, shape, port)
            self.labels[port] = (metal, shape)


def check_bodies(block):
    for device in block.devices:
        if device.model == blocks.NMOS and device.nets["b"] != "VSS":
            raise LayoutError(f"{device.name}: an NMOS body is the substrate, so it must be VSS, not {device.nets['b']}")
        if device.model == blocks.PMOS and device.nets["b"] != "VDD":
            raise LayoutError(f"{device.name}: a PMOS body is the shared NWell, so it must be VDD, not {device.nets['b']}")
        if device.model == blocks.RPPD and device.nets["bn"] != "VSS":
            raise LayoutError(f"{device.name}: an rppd body is the substrate, so it must be VSS, not {device.nets['bn']}")


def check_drawing(plan):
    """Extract the metal nets of the drawn cell and compare them with the block's nets."""
    layout, top = plan.layout, plan.top
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    order = p.METAL_ORDER
    regions = {name: l2n.make_layer(layout.layer(*METAL[name]), name) for name in order}
    for name in order:
        l2n.connect(regions[name])
    for i, cut in enumerate(p.CUTS):
        region = l2n.make_layer(layout.layer(*cut), f"cut{i}")
        l2n.connect(region)
        l2n.connect(regions[order[i]], region)
        l2n.connect(region, regions[order[i + 1]])
    l2n.extract_netlist()

    # probe every terminal, the supplies and the port labels
    found = {}
    probes = [(pin.net, pin.layer, pin.box.center(), f"{pin.device}.{pin.terminal}") for _, pin in plan.pins()]
    probes += [("VDD", "Metal1", band.center(), "NWell tie") for band in plan.bands]
    probes.append(("VSS", "Metal1", plan.ring["bottom"].box.center(), "guard ring"))
    probes += [(port, metal, shape.center(), f"label {port}") for port, (metal, shape) in plan.labels.items()]
    for net, layer, point, what in probes:
        drawn = l2n.probe_net(regions[layer], point)
        if drawn is None:
            raise LayoutError(f"{what} has no metal under it")
        found.setdefault(net, set()).add(drawn.cluster_id)

    # find one drawn net for each described net, and no two described nets joined
    problems = set()
    owner = {}
    for net, ids in sorted(found.items()):
        if len(ids) > 1:
            problems.add(f"net {net} is open: it falls into {len(ids)} pieces")
        for cluster in ids:
            if owner.setdefault(cluster, net) != net:
                problems.add(f"nets {owner[cluster]} and {net} are shorted")
    if problems:
        raise LayoutError("the drawn FAI does not match its description: " + "; ".join(sorted(problems)))

    # check metal spacing and notches where the router placed shapes close together
    for name, space in MIN_SPACE.items():
        pairs = db.Region(top.begin_shapes_rec(layout.layer(*METAL[name]))).merged().space_check(round(space * 1000))
        if pairs.count():
            where = um_box(pairs.bbox())
            raise LayoutError(f"{name} is closer than {space} um in {pairs.count()} places, "
                              f"first around ({where.left:.2f}, {where.bottom:.2f}) um")


def build(block):
    """The floorplan of a block description, drawn and checked."""
    check_bodies(block)
    layout = db.Layout()
    layout.dbu = 0.001
    plan = Floorplan(block, layout, layout.create_cell(block.name))

    # place the rows, the ties, the ring and the capacitors
    plan.place_rows()
    plan.draw_supplies()
    plan.plan_trunks()
    plan.place_caps()

    # join what lies side by side, then route the rest
    plan.tie_diodes()
    plan.join_neighbours()
    plan.tie_substrate()
    plan.tie_wells()
    plan.connect_trunks()
    plan.connect_rest()
    plan.draw_labels()
    check_drawing(plan)
    return plan


def draw(block):
    """The FAI of a block description in a new layout, with its top cell named after the block."""
    return build(block).layout


def write(block, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(block).write(str(path))
    return path
