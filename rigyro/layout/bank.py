"""Fine-bank unit layout"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rigyro import bank, blocks
from rigyro.vco import shown
from rigyro.layout import layers
from rigyro.layout.fai import dbox, snap
from rigyro.layout import primitives as p

ROOT = Path(__file__).resolve().parent.parent.parent
RECORD = ROOT / "build" / "sizing" / "vco.json"
GDS = ROOT / "build" / "gds" / "bank_unit.gds"
NETLIST = ROOT / "build" / "spice" / "bank_unit.spice"
COMMAND = "python3 -m rigyro.layout.bank"

# The P half is drawn once in its own cell and placed again mirrored about x = 0 for the N half, so both
# ports see the same wiring. HALVES pairs each P-side device with its image, and WIRING holds the nets
# that the drawing joins, terminal by terminal.
HALVES = (("CP", "CN"), ("MDP", "MDN"), ("RHP", "RHN"))
WIRING = {
    "CP": dict(plus="P", minus="SP"), "CN": dict(plus="N", minus="SN"),
    "MS": dict(d="SP", g="EN", s="SN", b="VSS"),
    "MDP": dict(d="SP", g="EN", s="VSS", b="VSS"), "MDN": dict(d="SN", g="EN", s="VSS", b="VSS"),
    "RHP": {"1": "SP", "2": "VSS", "bn": "VSS"}, "RHN": {"1": "SN", "2": "VSS", "bn": "VSS"},
}
MODELS = {"CP": blocks.CMIM, "CN": blocks.CMIM, "MS": blocks.NMOS, "MDP": blocks.NMOS, "MDN": blocks.NMOS,
          "RHP": blocks.RPPD, "RHN": blocks.RPPD}

# Spacings and sizes, in micrometres
MOS_GAP = 0.5           # Activ to Activ in the switch row
RES_MOS_GAP = 0.5       # hold resistor poly to pull-down Activ, over pSD.d and pSD.j
CAP_OVERHANG = 0.4      # bottom plate beyond the centre of its via stack
RING_MOS_GAP = 0.22     # switch source rail to the ring, Metal1
TRUNK_WIDTH = 0.6
EN_WIDTH = 0.4
VIA_BOX = 0.29
OVERLAP = 0.05
STRIPS_MAX = 99

# Keep the resistor poly 0.55 um inside the ring. Its EXTBlock reaches 0.18 um beyond the poly and the ring's
# pSD 0.03 um inside the ring, and the two must stay 0.31 um apart (EXTB.c), which keeps the pSD apart too (pSD.b).
RING_RES_GAP = 0.55

# Drawn widths may move this far on the 5 nm grid; LVS compares widths to 1%
WIDTH_TOLERANCE = 0.008


class LayoutError(ValueError):
    """A unit description that the bank floorplan cannot draw"""


def mirrored(box):
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def centred(x, y, width, height=None):
    height = width if height is None else height
    return dbox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def on_grid(device, name, value):
    snapped = snap(value)
    if abs(snapped - value) > WIDTH_TOLERANCE * value:
        raise LayoutError(f"{device}: {name} = {value:.4f} um moves more than {WIDTH_TOLERANCE * 100:g}% "
                          f"on the 5 nm grid")
    return snapped


# Description checks

def check(block):
    """Refuse a unit whose devices, nets or sizes this floorplan does not draw."""
    if tuple(block.pins) != bank.PINS:
        raise LayoutError(f"the bank unit's pins are {' '.join(bank.PINS)}, not {' '.join(block.pins)}")
    names = [d.name for d in block.devices]
    missing = sorted(set(WIRING) - set(names))
    if missing:
        raise LayoutError(f"the bank floorplan needs {', '.join(missing)}, which the block does not hold")
    left_over = sorted(set(names) - set(WIRING))
    if left_over:
        raise LayoutError(f"the bank floorplan has no place for {', '.join(left_over)}")

    # compare every terminal with the drawn wiring
    for name, nets in WIRING.items():
        device = block.device(name)
        if device.model != MODELS[name]:
            raise LayoutError(f"{name} is drawn as {MODELS[name]}, not {device.model}")
        for terminal, net in nets.items():
            if device.nets.get(terminal) != net:
                raise LayoutError(f"{name}: the layout ties {terminal} to {net}, not {device.nets.get(terminal)}")
        if device.model == blocks.NMOS and device.ng != 1:
            raise LayoutError(f"{name}: the layout draws one finger, not ng = {device.ng}")

    # give mirror images one size
    for name, mate in HALVES:
        one, other = block.device(name), block.device(mate)
        if (one.w, one.l, one.ng) != (other.w, other.l, other.ng):
            raise LayoutError(f"{name} and {mate} mirror each other, so they need one size")
    cap = block.device("CP")
    if abs(cap.w - cap.l) > 1e-9:
        raise LayoutError(f"CP is drawn square, not {cap.w} x {cap.l} um")

    # centre the switch on the axis, which needs its Activ width on an even grid step
    switch = block.device("MS")
    if round(switch.l * 1000) % (2 * round(p.GRID * 1000)):
        raise LayoutError(f"MS: l = {switch.l} um puts the switch's Activ off the grid about the axis; "
                          f"use a multiple of {2 * p.GRID:g} um")


# Primitive geometry

def strips(prim):
    """The Metal1 source and drain strips of a one-finger row by terminal, in the cell's own coordinates."""
    activ = prim.terminals["activ"].box
    layout = prim.cell.layout()
    found = []
    for shape in prim.cell.shapes(layout.layer(*layers.METAL1)).each():
        box = shape.dbox
        if box.width() < activ.width() - 1e-6 and box.bottom < activ.top and box.top > activ.bottom:
            found.append(box)
    if len(found) != 2:
        raise LayoutError(f"{prim.cell.name} has {len(found)} contacted strips, not 2")
    return dict(zip("SD", sorted(found, key=lambda b: b.left)))


def poly_box(prim):
    layout = prim.cell.layout()
    region = db.Region(prim.cell.begin_shapes_rec(layout.layer(*layers.GATPOLY)))
    box = region.bbox()
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def x_mirror(x, y):
    """Mirror about the vertical line through the cell's origin, then move to (x, y)."""
    return db.DCplxTrans(1.0, 180, True, x, y)


@dataclass
class Sizes:
    mim_side: float
    switch_w: float
    switch_l: float
    pulldown_w: float
    pulldown_l: float
    hold_w: float
    hold_l: float


def sizes_of(block):
    device = block.device
    return Sizes(mim_side=on_grid("CP", "w", device("CP").w), switch_w=on_grid("MS", "w", device("MS").w),
                 switch_l=on_grid("MS", "l", device("MS").l), pulldown_w=on_grid("MDP", "w", device("MDP").w),
                 pulldown_l=on_grid("MDP", "l", device("MDP").l), hold_w=on_grid("RHP", "w", device("RHP").w),
                 hold_l=on_grid("RHP", "l", device("RHP").l))


# The drawing

class Unit:
    """The unit cell: the P half in a cell of its own, placed twice about the axis, and the switch,
    the EN line and the ring in the top cell."""

    def __init__(self, block):
        check(block)
        self.block = block
        self.sizes = sizes_of(block)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(block.name)
        self.half = self.layout.create_cell(f"{block.name}_half")

    def plan(self):
        """Place every device of the P half and the switch, in micrometres about the axis."""
        s = self.sizes
        layout = self.layout
        try:
            self.switch = p.nmos_row(layout, s.switch_w, s.switch_l, 1)
            self.pulldown = p.nmos_row(layout, s.pulldown_w, s.pulldown_l, 1)
            self.cap = p.cap_cmim(layout, s.mim_side, s.mim_side, plus_exit="top")
        except ValueError as error:
            raise LayoutError(f"a bank device cannot be drawn: {error}") from None

        # centre the switch, its drain on the P side
        switch_activ = self.switch.terminals["activ"].box
        self.switch_trans = x_mirror(snap(switch_activ.width() / 2), 0.0)
        self.switch_pins = self.switch.placed(self.switch_trans)
        self.switch_drain = strips(self.switch)["D"].transformed(self.switch_trans)

        # set the pull-down beside it, drains facing
        pull_activ = self.pulldown.terminals["activ"].box
        left = snap(-switch_activ.width() / 2 - MOS_GAP - pull_activ.width())
        self.pull_trans = db.DCplxTrans(1.0, 0, False, left, 0.0)
        self.pull_pins = self.pulldown.placed(self.pull_trans)
        self.pull_drain = strips(self.pulldown)["D"].transformed(self.pull_trans)
        self.pull_activ = pull_activ.transformed(self.pull_trans)

        # stack the switch node at the drain bar's height, where the resistor's inner head lands
        bar = self.pull_pins["D"].box
        self.node_y = snap(bar.center().y)
        self.en_y = snap(self.switch_pins["G"].box.center().y)

        # hang the bottom plate just below the stack, its exit pad above
        plate = self.cap.terminals["MINUS"].box
        cap_y = snap(self.node_y - CAP_OVERHANG - plate.bottom)
        cap_top = cap_y + self.cap.cell.dbbox().top

        # fold the hold resistor into the fewest odd strips that reach over the capacitor
        self.chain = None
        for count in range(1, STRIPS_MAX + 1, 2):
            try:
                chain = p.rppd_chain(layout, s.hold_w, s.hold_l, count)
            except ValueError as error:
                raise LayoutError(f"RHP cannot be folded into {count} strips: {error}") from None
            base = snap(self.node_y - chain.terminals["PLUS"].box.center().y)
            if base + poly_box(chain).top >= cap_top:
                self.chain = chain
                break
            layout.delete_cell(chain.cell.cell_index())
        if self.chain is None:
            raise LayoutError(f"RHP does not fit beside the capacitor in {STRIPS_MAX} strips")
        self.strips = count

        # mirror the chain so its first head faces the pull-down
        poly = poly_box(self.chain)
        chain_right = snap(self.pull_activ.left - RES_MOS_GAP)
        self.chain_trans = x_mirror(chain_right + poly.left, base)
        self.chain_pins = self.chain.placed(self.chain_trans)
        self.chain_poly = poly.transformed(self.chain_trans)
        head = self.chain_pins["PLUS"].box
        self.node_x = snap(head.center().x)
        if abs(head.center().y - self.node_y) > 1e-6:
            raise LayoutError("the resistor's first head does not line up with the pull-down's drain")

        # put the plate's inner corner over the stack
        self.cap_trans = db.DCplxTrans(1.0, 0, False, snap(self.node_x + CAP_OVERHANG - plate.right), cap_y)
        self.cap_pins = self.cap.placed(self.cap_trans)
        self.cap_box = self.cap.cell.dbbox().transformed(self.cap_trans)

        # ring it all, clear of the resistor's implant and the switch's source rail
        side = snap(-self.chain_poly.left + RING_RES_GAP)
        rail = self.switch_pins["S"].box
        bottom = snap(min(rail.bottom - RING_MOS_GAP, self.chain_poly.bottom - RING_RES_GAP))
        top = snap(max(self.chain_poly.top + RING_RES_GAP, self.cap_box.top + OVERLAP))
        self.inner = dbox(-side, bottom, side, top)
        self.outer = self.inner.enlarged(p.TAP_WIDTH, p.TAP_WIDTH)

    # the P half

    def draw_half(self):
        cell = self.half
        for prim, trans in ((self.pulldown, self.pull_trans), (self.cap, self.cap_trans),
                            (self.chain, self.chain_trans)):
            cell.insert(db.DCellInstArray(prim.cell.cell_index(), trans))
        metal1 = self.layout.layer(*layers.METAL1)
        metal2 = self.layout.layer(*layers.METAL2)

        # join the pull-down's drain to the switch's
        pull_drain, switch_drain = self.pull_drain, self.switch_drain
        low, high = max(pull_drain.bottom, switch_drain.bottom), min(pull_drain.top, switch_drain.top)
        if high - low < p.METAL1_WIDTH:
            raise LayoutError("the pull-down's drain strip does not face the switch's")
        cell.shapes(metal1).insert(dbox(min(pull_drain.left, switch_drain.left), low,
                                        max(pull_drain.right, switch_drain.right), high))

        # run the switch node from the drain bar to the resistor head
        bar = self.pull_pins["D"].box
        cell.shapes(metal2).insert(dbox(self.node_x - VIA_BOX / 2, bar.bottom, bar.left + OVERLAP, bar.top))

        # drop the bottom plate onto the resistor head
        p.via_stack(cell, "Metal1", "Metal5", centred(self.node_x, self.node_y, VIA_BOX))

        # raise the pull-down gate to the EN line
        gate = self.pull_pins["G"].box
        cell.shapes(metal1).insert(dbox(gate.left, gate.bottom, gate.right, self.en_y + p.POLY_PAD / 2))
        p.via_stack(cell, "Metal1", "Metal2", centred(gate.center().x, self.en_y, VIA_BOX))

        # tie the pull-down source to the ring
        rail = self.pull_pins["S"].box
        cell.shapes(metal1).insert(dbox(rail.left, self.inner.bottom - OVERLAP, rail.right, rail.bottom + OVERLAP))

        # tie the resistor's far head to the ring
        head = self.chain_pins["MINUS"].box
        if head.center().x > self.chain_poly.center().x:
            raise LayoutError(f"RHP in {self.strips} strips ends at its inner head, away from the ring")
        cell.shapes(metal1).insert(dbox(self.inner.left - OVERLAP, head.bottom, head.left + OVERLAP, head.top))

        # bring the top plate down to the port trunk
        pad = self.cap_pins["PLUS_M5"].box
        p.via_stack(cell, "Metal3", "Metal5", centred(pad.center().x, pad.center().y, TRUNK_WIDTH))
        self.trunk = dbox(pad.center().x - TRUNK_WIDTH / 2, self.outer.bottom,
                          pad.center().x + TRUNK_WIDTH / 2, self.outer.top)
        cell.shapes(self.layout.layer(*layers.METAL3)).insert(self.trunk)

    # the top cell

    def draw_top(self):
        top = self.top
        top.insert(db.DCellInstArray(self.half.cell_index(), db.DCplxTrans()))
        top.insert(db.DCellInstArray(self.half.cell_index(), x_mirror(0.0, 0.0)))
        top.insert(db.DCellInstArray(self.switch.cell.cell_index(), self.switch_trans))

        # run EN across the cell and down onto the switch gate
        self.en_line = dbox(self.outer.left, self.en_y - EN_WIDTH / 2, self.outer.right, self.en_y + EN_WIDTH / 2)
        top.shapes(self.layout.layer(*layers.METAL2)).insert(self.en_line)
        p.via_stack(top, "Metal1", "Metal2", centred(0.0, self.en_y, VIA_BOX))

        # ring the cell with substrate tie and mark its outline
        self.ring = p.place(top, p.guard_ring(self.layout, self.inner, p.TAP_WIDTH))
        top.shapes(self.layout.layer(*layers.PRBOUNDARY)).insert(self.outer)

    def draw_labels(self):
        side = self.ring["bottom"].box
        for port, metal, box in (("P", "Metal3", self.trunk), ("N", "Metal3", mirrored(self.trunk)),
                                 ("EN", "Metal2", self.en_line),
                                 ("VSS", "Metal1", dbox(-0.5, side.bottom, 0.5, side.top))):
            p.label(self.top, metal, box, port)


def build(block):
    """The unit cell of a block description, drawn."""
    unit = Unit(block)
    unit.plan()
    unit.draw_half()
    unit.draw_top()
    unit.draw_labels()
    return unit


def write(block, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    unit = build(block)
    unit.layout.write(str(path))
    return unit


# The command

def read_record(path):
    """The bank unit's block from a VCO record, or a LayoutError that says what is wrong with the record."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"no VCO record {path}: run python3 -m rigyro.vco first") from None
    except (OSError, ValueError) as error:
        raise LayoutError(f"{path} is not a readable VCO record ({error})") from None
    sizes = record.get("unit") if isinstance(record, dict) else None
    if not isinstance(sizes, dict):
        raise LayoutError(f"{path} is not a readable VCO record (it holds no unit sizes)")
    for key in ("mim_side", "switch_w", "switch_l", "pulldown_w", "pulldown_l", "hold_w", "hold_l"):
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{path} is not a readable VCO record (unit {key} is {value!r})")
    return bank.unit(sizes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="draw the fine bank's unit cell and write its netlist")
    parser.add_argument("--record", default=str(RECORD), help="the VCO record (build/sizing/vco.json)")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--spice", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        block = read_record(args.record)
        unit = write(block, args.gds)
    except LayoutError as error:
        print(f"bank layout: error: {error}", file=sys.stderr)
        return 1
    netlist = Path(args.spice)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(block.spice())
    outer = unit.outer
    print(f"hold_strips = {unit.strips}")
    print(f"cell_um = {outer.width():.2f} x {outer.height():.2f}")
    print(f"bank layout: wrote {shown(args.gds)} and {shown(args.spice)} ({len(block.devices)} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
