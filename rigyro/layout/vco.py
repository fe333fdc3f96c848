"""VCO layout generator"""

import argparse
import copy
import json
import sys
from pathlib import Path

import klayout.db as db

from rigyro import bank, blocks, vco
from rigyro.layout import bank as bank_layout
from rigyro.layout import fai
from rigyro.layout import primitives as p

ROOT = Path(__file__).resolve().parent.parent.parent
RECORD = ROOT / "build" / "sizing" / "vco.json"
SIZING = ROOT / "build" / "sizing" / "fai.json"
GDS = ROOT / "build" / "gds" / "vco.gds"
COMMAND = "python3 -m rigyro.layout.vco"

# The pair is drawn as two halves of each device in the order A B B A, every half with a dummy gate at
# each end, so that both devices see the same surroundings.
PAIR = ("M5A", "M5B")
Row = fai.Row
CORE_PLAN = fai.Plan(
    "VCO core",
    rows=(
        Row("tail", centre="M5T"),
        Row("pair", left=("M5B_1", "M5A_1"), right=("M5B_2", "M5A_2"), tracks=3),
        Row("filter", order=("MIN", "MOFF", "R5T"), tracks=3),
        Row("inverter", order=("MIP",), band=True, tracks=2),
        Row("cap", order=("C5T",), band=True, tracks=2),
    ),
    dummies=("M5A_1", "M5A_2", "M5B_1", "M5B_2"),
)
CORE_PINS = ("OUTP", "OUTN", "VDD", "VSS", "IREF", "EN")

# Spacings in micrometres
CELL_GAP = 0.6
STRAP_WIDTH = 1.0
ROUTE_WIDTH = 0.5
ROUTE_STEP = 0.25
BUS_PITCH = 0.8
BUS_WIDTH = 0.3
STACK_BOX = 0.5

# Bias runs rise at about this share of the core's half width, clear of the capacitors on the axis and
# inside the output channels.
BIAS_REACH = 0.6


class LayoutError(ValueError):
    """A VCO that the generator cannot draw"""


def dbox(left, bottom, right, top):
    return db.DBox(fai.snap(left), fai.snap(bottom), fai.snap(right), fai.snap(top))


def core_block(whole):
    """The VCO's own devices, without the FAI and the bank, with the pair split into halves"""
    core = blocks.Block("vco_core", CORE_PINS, source=whole.source)
    for device in whole.devices:
        if isinstance(device, blocks.Instance):
            continue
        if device.name not in PAIR:
            core.devices.append(device)
            continue
        if device.ng % 2:
            raise LayoutError(f"{device.name} has {device.ng} fingers, which do not split into two halves")
        for k in (1, 2):
            half = copy.copy(device)
            half.name, half.w, half.ng = f"{device.name}_{k}", round(device.w / 2, 3), device.ng // 2
            core.devices.append(half)
    return core


def column_of(weights):
    """The bit of each slot of the bank column, bottom up. The bit with the most units takes every other
    slot, the next every fourth, and so on, so that every bit's centroid sits at the column's middle
    whatever the bit-to-weight map."""
    bits = len(weights)
    if not bits or sorted(weights) != [1 << k for k in range(bits)]:
        raise LayoutError(f"the bank map {list(weights)} is not one unit, two, four and so on, one count a bit, "
                          "so the column cannot centre every bit")
    by_size = sorted(range(bits), key=lambda bit: -weights[bit])
    column = []
    for slot in range(1, 1 << bits):
        zeros = (slot & -slot).bit_length() - 1
        column.append(by_size[zeros])
    return tuple(column)


def part_metal(plan):
    """Each metal shape on a part's routing board once, with its layer and net, in a fixed order"""
    found = set()
    for layer, buckets in plan.board.items.items():
        for entries in buckets.values():
            for shape, net in entries:
                found.add((layer, shape.left, shape.bottom, shape.right, shape.top, net))
    return [(layer, db.DBox(left, bottom, right, top), net) for layer, left, bottom, right, top, net in sorted(found)]


def run_box(a, b):
    """A straight routing run between two points"""
    half = ROUTE_WIDTH / 2
    return dbox(min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half, max(a.y, b.y) + half)


class Assembly:
    """The FAI, the VCO's own devices and the bank column in one top cell, joined on Metal5"""

    def __init__(self, record, fai_record):
        self.record = record
        self.whole = vco.block(record)
        self.column = column_of(vco.bank_map(record))
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vco")
        self.board = fai.Board(self.top)
        self.labels = {}
        self.entries = {}

        # draw the parts
        self.fai = fai.build(blocks.block(fai_record))
        self.core = fai.build(core_block(self.whole), CORE_PLAN)
        self.unit = bank_layout.build(bank.unit(record["unit"]))

    # parts

    def copy_cell(self, name, source):
        cell = self.layout.create_cell(name)
        cell.copy_tree(source)
        return cell

    def add_board(self, plan, trans, nets, prefix):
        """Put a part's metal on the top board, its port nets renamed and the rest kept apart"""
        for layer, shape, net in part_metal(plan):
            self.board.add(layer, shape.transformed(trans), nets.get(net, f"{prefix}.{net}"))

    def place(self):
        fai_ring, core_ring = self.fai.ring, self.core.ring

        # hang the core under the FAI, and the bank column under the core
        self.fai_trans = db.DCplxTrans()
        top_side = core_ring["top"].box
        dy = fai.snap(fai_ring["bottom"].box.bottom - CELL_GAP - top_side.top)
        self.core_trans = db.DCplxTrans(1.0, 180, True, 0.0, dy)

        # stack the units on a shared ring side, whose contacts then land on each other
        outer = self.unit.outer
        core_bottom = core_ring["bottom"].box.moved(db.DVector(0, dy)).bottom
        pitch = fai.snap(outer.height() - p.TAP_WIDTH)
        first = fai.snap(core_bottom - CELL_GAP - outer.height() - (len(self.column) - 1) * pitch - outer.bottom)
        self.unit_trans = [db.DCplxTrans(0.0, fai.snap(first + k * pitch)) for k in range(len(self.column))]

        # insert the cells
        fai_cell = self.copy_cell("fai", self.fai.top)
        core_cell = self.copy_cell("vco_core", self.core.top)
        unit_cell = self.copy_cell("bank_unit", self.unit.top)
        self.top.insert(db.DCellInstArray(fai_cell.cell_index(), self.fai_trans))
        self.top.insert(db.DCellInstArray(core_cell.cell_index(), self.core_trans))
        for trans in self.unit_trans:
            self.top.insert(db.DCellInstArray(unit_cell.cell_index(), trans))

        # put every part's metal on the board
        fai_nets = {"P": "OUTP", "N": "OUTN", "IBIAS": "IREF", "VDD": "VDD", "VSS": "VSS"}
        fai_nets.update({pin: pin for pin in vco.COARSE_PINS})
        self.add_board(self.fai, self.fai_trans, fai_nets, "FAI")
        self.add_board(self.core, self.core_trans, {n: n for n in CORE_PINS}, "CORE")
        for slot, trans in enumerate(self.unit_trans):
            self.add_unit_board(slot, trans)

    def add_unit_board(self, slot, trans):
        """A unit's metal on the board: its trunks, EN line and ring by net, the rest kept apart"""
        unit, layout = self.unit, self.unit.layout
        known = [("Metal3", unit.trunk, "OUTP"), ("Metal3", bank_layout.mirrored(unit.trunk), "OUTN"),
                 ("Metal2", unit.en_line, f"F{self.column[slot]}")]
        known += [("Metal1", unit.ring[side].box, "VSS") for side in ("bottom", "top", "left", "right")]
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
            region = db.Region(unit.top.begin_shapes_rec(layout.layer(*fai.METAL[metal]))).merged()
            for polygon in region.each():
                box = fai.um_box(polygon.bbox())
                net = f"B{slot}.{metal}"
                for layer, shape, owner in known:
                    if layer == metal and box.overlaps(shape):
                        net = owner
                        break
                self.board.add(metal, box.transformed(trans), net)

    # joins

    def strap_rings(self):
        """Join each ring to the ring below it with Metal1 straps across the gap"""
        pairs = [(self.fai.ring["bottom"].box.transformed(self.fai_trans),
                  self.core.ring["top"].box.transformed(self.core_trans)),
                 (self.core.ring["bottom"].box.transformed(self.core_trans),
                  self.unit.ring["top"].box.transformed(self.unit_trans[-1]))]
        for upper, lower in pairs:
            left, right = max(upper.left, lower.left), min(upper.right, lower.right)
            for x in (left + STRAP_WIDTH, 0.0, right - STRAP_WIDTH):
                strap = dbox(x - STRAP_WIDTH / 2, lower.top - fai.OVERLAP, x + STRAP_WIDTH / 2,
                             upper.bottom + fai.OVERLAP)
                self.top.shapes(self.layout.layer(*fai.METAL["Metal1"])).insert(strap)
                self.board.add("Metal1", strap, "VSS")

    def stack_at(self, net, shapes, high, towards):
        """A clear via stack from any of a net's metal shapes up to a routing metal, nearest to a point
        first; shapes are (metal, box) pairs"""
        half = STACK_BOX / 2
        order = fai.p.METAL_ORDER
        points = []
        for low, shape in shapes:
            if order.index(low) >= order.index(high):
                continue
            xs = [shape.center().x] if shape.width() < STACK_BOX + 0.1 else \
                [shape.left + half + k * ROUTE_STEP for k in range(int((shape.width() - STACK_BOX) / ROUTE_STEP) + 1)]
            ys = [shape.center().y] if shape.height() < STACK_BOX + 0.1 else \
                [shape.bottom + half + k * ROUTE_STEP for k in range(int((shape.height() - STACK_BOX) / ROUTE_STEP) + 1)]
            points += [(low, fai.snap(x), fai.snap(y)) for x in xs for y in ys]
        points.sort(key=lambda point: abs(point[1] - towards.x) + abs(point[2] - towards.y))
        for low, x, y in points:
            box = dbox(x - half, y - half, x + half, y + half)
            if self.board.clear(fai.stack_shapes(low, high, box), net):
                self.board.via(box, low, high, net)
                return db.DPoint(x, y)
        raise LayoutError(f"no clear via stack up to {high} for net {net}")

    def net_shapes(self, plan, trans, net, metals=("Metal1", "Metal2", "Metal3", "Metal4")):
        """Every metal shape of a part on a net, as placed"""
        found = [(layer, shape.transformed(trans)) for layer, shape, owner in part_metal(plan)
                 if owner == net and layer in metals]
        if not found:
            raise LayoutError(f"the {plan.plan.name} has no metal on net {net}")
        return found

    def route(self, net, a, b, layer="Metal5", channel=None, span=40.0):
        """Join two points on one metal by a horizontal, a vertical and a horizontal run. The vertical
        run lies nearest to the points, or from a channel's x outwards when one is given."""
        if channel is None:
            lowest, highest = min(a.x, b.x) - span, max(a.x, b.x) + span
            steps = int((highest - lowest) / ROUTE_STEP) + 1
            xs = sorted((fai.snap(lowest + k * ROUTE_STEP) for k in range(steps)),
                        key=lambda x: abs(x - a.x) + abs(x - b.x))
        else:
            side = 1 if channel >= 0 else -1
            xs = [fai.snap(channel + side * k * ROUTE_STEP) for k in range(int(span / ROUTE_STEP))]
        for x in xs:
            corner_a, corner_b = db.DPoint(x, a.y), db.DPoint(x, b.y)
            runs = [run_box(a, corner_a), run_box(corner_a, corner_b), run_box(corner_b, b)]
            if self.board.clear([(layer, run) for run in runs], net):
                for run in runs:
                    self.board.draw(layer, run, net)
                return runs
        raise LayoutError(f"no {layer} route joins net {net} from {a} to {b}")

    def route_outputs(self):
        """OUTP and OUTN from the pair's drains out to channels beside the core and up into the FAI's
        ports high above its capacitors, and straight down to the bank's trunks"""
        channel = fai.snap(max(self.core.top.dbbox().right, self.unit.outer.right) + 1.0)
        for net, port, side in (("OUTP", "P", -1), ("OUTN", "N", 1)):
            fai_shapes = self.net_shapes(self.fai, self.fai_trans, port)
            core_shapes = self.net_shapes(self.core, self.core_trans, net)
            trunk = self.unit.trunk if net == "OUTP" else bank_layout.mirrored(self.unit.trunk)
            bank_shapes = [("Metal3", trunk.transformed(self.unit_trans[-1]))]
            high = max(box.top for _, box in fai_shapes)
            at_core = self.stack_at(net, core_shapes, "Metal5", db.DPoint(side * channel, self.core_trans.disp.y))
            at_fai = self.stack_at(net, fai_shapes, "Metal5", db.DPoint(0.0, high))
            at_bank = self.stack_at(net, bank_shapes, "Metal5", at_core)
            self.entries[net] = at_fai
            runs = self.route(net, at_core, at_fai, channel=side * channel)
            self.route(net, at_core, at_bank)
            self.labels[net] = ("Metal5", max(runs, key=lambda run: run.height()))

    def route_bias(self):
        """IREF from the core's filter up the left into the FAI's bias input low on its column, and VDD
        from the core's band up the right inside the output channel to the FAI's lowest band"""
        for net, port, side in (("IREF", "IBIAS", -1), ("VDD", "VDD", 1)):
            core_shapes = self.net_shapes(self.core, self.core_trans, net)
            fai_shapes = self.net_shapes(self.fai, self.fai_trans, port)
            if net == "VDD":
                fai_shapes = [(layer, box) for layer, box in fai_shapes if box.top < self.entries["OUTN"].y - 1.0]
            far = side * self.core.top.dbbox().right * BIAS_REACH
            low = min(box.bottom for _, box in fai_shapes)
            at_core = self.stack_at(net, core_shapes, "Metal5", db.DPoint(far, self.core_trans.disp.y))
            at_fai = self.stack_at(net, fai_shapes, "Metal5", db.DPoint(far, low))
            runs = self.route(net, at_core, at_fai)
            if net == "IREF":
                self.labels[net] = ("Metal5", max(runs, key=lambda run: run.height()))

    def route_bank_bits(self):
        """One Metal3 bus a bit beside the column, with each unit's EN line carried out to it"""
        outer = self.unit.outer
        line = self.unit.en_line
        for bit in range(len(vco.bank_map(self.record))):
            x = fai.snap(outer.left - BUS_PITCH * (bit + 1))
            slots = [slot for slot, b in enumerate(self.column) if b == bit]
            ys = [line.center().y + self.unit_trans[slot].disp.y for slot in slots]
            low = min(ys + [self.unit_trans[0].disp.y + outer.bottom])
            bus = dbox(x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, max(ys) + BUS_WIDTH / 2)
            self.top.shapes(self.layout.layer(*fai.METAL["Metal3"])).insert(bus)
            self.board.add("Metal3", bus, f"F{bit}")
            for y in ys:
                jog = dbox(x - fai.VIA_BOX / 2, y - line.height() / 2, outer.left + fai.OVERLAP, y + line.height() / 2)
                self.top.shapes(self.layout.layer(*fai.METAL["Metal2"])).insert(jog)
                p.via_stack(self.top, "Metal2", "Metal3", dbox(x - fai.VIA_BOX / 2, y - fai.VIA_BOX / 2,
                                                                 x + fai.VIA_BOX / 2, y + fai.VIA_BOX / 2))
            self.labels[f"F{bit}"] = ("Metal3", dbox(bus.left, low, bus.right, low + 1.0))

    def draw_labels(self):
        fai_labels = {port: self.fai.labels[port] for port in vco.COARSE_PINS + ("VDD",)}
        for port, (metal, box) in fai_labels.items():
            self.labels[port] = (metal, box.transformed(self.fai_trans))
        metal, box = self.core.labels["EN"]
        self.labels["EN"] = (metal, box.transformed(self.core_trans))
        side = self.unit.ring["bottom"].box.transformed(self.unit_trans[0])
        self.labels["VSS"] = ("Metal1", dbox(-0.5, side.bottom, 0.5, side.top))
        missing = sorted(set(vco.PINS) - set(self.labels))
        if missing:
            raise LayoutError(f"the VCO has no place for the ports {', '.join(missing)}")
        for port in vco.PINS:
            metal, box = self.labels[port]
            p.label(self.top, metal, box, port)


def build(record, fai_record):
    """The VCO of a record around the FAI of a sizing record, drawn"""
    assembly = Assembly(record, fai_record)
    assembly.place()
    assembly.strap_rings()
    assembly.route_outputs()
    assembly.route_bias()
    assembly.board.flush()
    assembly.route_bank_bits()
    assembly.draw_labels()
    return assembly


def write(record, fai_record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    assembly = build(record, fai_record)
    assembly.layout.write(str(path))
    return assembly


def read(path, what):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"no {what} {path}: run make netlist first") from None
    except (OSError, ValueError) as error:
        raise LayoutError(f"{path} is not a readable {what} ({error})") from None
    if not isinstance(record, dict):
        raise LayoutError(f"{path} is not a readable {what} (it holds no JSON object)")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="draw the VCO around its FAI and its bank")
    parser.add_argument("--record", default=str(RECORD), help="the VCO record (build/sizing/vco.json)")
    parser.add_argument("--sizing", default=str(SIZING), help="the FAI's sizing record")
    parser.add_argument("--out", default=str(GDS))
    args = parser.parse_args(argv)
    try:
        record, fai_record = read(args.record, "VCO record"), read(args.sizing, "sizing record")
        assembly = write(record, fai_record, args.out)
    except (LayoutError, fai.LayoutError, bank_layout.LayoutError, vco.VcoError, KeyError) as error:
        print(f"vco layout: error: {error}", file=sys.stderr)
        return 1
    box = assembly.top.dbbox()
    print(f"vco_area_um2 = {box.width() * box.height():.0f}")
    print(f"vco layout: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
