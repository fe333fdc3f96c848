"""SG13G2 layout primitives"""

import math
from dataclasses import dataclass

import klayout.db as db

from rigyro.layout import layers

# Every value is in micrometres and comes from the kit's KLayout deck
# (sg13g2_tech_default.json and sg13g2_maximal.drc).
GRID = 0.005                       # grid

ACTIV_WIDTH = 0.15                 # Act.a
ACTIV_SPACE = 0.21                 # Act.b
ACTIV_EXTENSION = 0.23             # Act.c, Activ beyond the gate
ACTIV_AREA = 0.122                 # Act.d
GATE_LENGTH_MIN = 0.13             # Gat.a1 and Gat.a2, 1.2 V gates
GATE_SPACE = 0.18                  # Gat.b
GATE_ENDCAP = 0.18                 # Gat.c
GATE_ACTIV_SPACE = 0.07            # Gat.d
CONT_SIZE = 0.16                   # Cnt.a
CONT_SPACE = 0.18                  # Cnt.b
CONT_ARRAY_SPACE = 0.20            # Cnt.b1, over 4 x 4 contacts
CONT_ACTIV_ENCLOSURE = 0.07        # Cnt.c
CONT_POLY_ENCLOSURE = 0.07         # Cnt.d
CONT_POLY_ACTIV_SPACE = 0.14       # Cnt.e
CONT_GATE_SPACE = 0.11             # Cnt.f
PSD_WIDTH = 0.31                   # pSD.a
PSD_AREA = 0.25                    # pSD.k
PSD_PWELL_ENCLOSURE = 0.03         # pSD.c1, P+Activ in PWell
PSD_NWELL_ENCLOSURE = 0.18         # pSD.c, P+Activ in NWell
PSD_NACTIV_SPACE = 0.18            # pSD.d, unrelated N+Activ in PWell
PSD_PGATE_ENCLOSURE = 0.30         # pSD.i
PSD_NGATE_SPACE = 0.30             # pSD.j
NWELL_WIDTH = 0.62                 # NW.a
NWELL_SPACE = 0.62                 # NW.b
NWELL_PACTIV_ENCLOSURE = 0.31      # NW.c
NWELL_NACTIV_SPACE = 0.31          # NW.d
NWELL_TIE_ENCLOSURE = 0.24         # NW.e
NWELL_PTAP_SPACE = 0.24            # NW.f

METAL1_WIDTH = 0.16                # M1.a
METAL1_SPACE = 0.18                # M1.b
METAL1_WIDE_SPACE = 0.22           # M1.e, over 0.3 um wide and 1 um run
METAL1_ENDCAP = 0.05               # M1.c1
METAL1_AREA = 0.09                 # M1.d
METALN_WIDTH = 0.20                # Mn.a
METALN_SPACE = 0.21                # Mn.b
METALN_WIDE_SPACE = 0.24           # Mn.e, over 0.39 um wide and 1 um run
METALN_AREA = 0.144                # Mn.d
VIA_SIZE = 0.19                    # V1.a and Vn.a
VIA_SPACE = 0.22                   # V1.b and Vn.b
VIA_ARRAY_SPACE = 0.29             # V1.b1 and Vn.b1, over 3 x 3 vias
VIA_METAL1_ENCLOSURE = 0.01        # V1.c
VIA_ENDCAP = 0.05                  # V1.c1, Vn.c1 and Mn.c1
TOPVIA1_SIZE = 0.42                # TV1.a
TOPVIA1_SPACE = 0.42               # TV1.b
TOPVIA1_METAL5_ENCLOSURE = 0.10    # TV1.c
TOPVIA1_TOPMETAL1_ENCLOSURE = 0.42 # TV1.d
TOPMETAL1_WIDTH = 1.64             # TM1.a
TOPMETAL1_SPACE = 1.64             # TM1.b

MIM_WIDTH = 1.14                   # MIM.a
MIM_SPACE = 0.60                   # MIM.b
MIM_METAL5_ENCLOSURE = 0.60        # MIM.c
MIM_VIA_ENCLOSURE = 0.36           # MIM.d
MIM_TOPMETAL1_SPACE = 0.60         # MIM.e
MIM_AREA_MIN = 1.30                # MIM.f
MIM_AREA_MAX = 5625.0              # MIM.g
METAL5_WIDE_SPACE = 0.60           # Mn.f, over 10 um wide and 10 um run

RPPD_WIDTH_MIN = 0.50              # Rppd.a
RPPD_PSD_ENCLOSURE = 0.18          # Rppd.b
RPPD_CONT_SALBLOCK_SPACE = 0.20    # Rppd.c, an exact value
RPPD_EXTBLOCK_ENCLOSURE = 0.18     # Rppd.d
RPPD_LENGTH_MIN = 0.50             # Rppd.e
SALBLOCK_EXTENSION = 0.20          # Sal.c
SALBLOCK_SPACE = 0.20              # Sal.d, unrelated Activ or GatPoly

# Sizes derived from the rules
MOS_WIDTH_MIN = CONT_SIZE + 2 * CONT_ACTIV_ENCLOSURE
TAP_WIDTH = CONT_SIZE + 2 * CONT_ACTIV_ENCLOSURE
TAP_LENGTH_MIN = 0.70              # pSD.k with the 0.03 um pSD margin
VMIM_SPACE = 0.84                  # Vmim pitch of 1.26 um, as the kit's cmim is drawn
CMIM_SIDE_MIN = TOPMETAL1_WIDTH

# Drawn widths of rails, straps and bars
STRIP_WIDTH = 0.22
RAIL_WIDTH = 0.30
DRAIN_BAR_WIDTH = 0.30
POLY_PAD = CONT_SIZE + 2 * CONT_POLY_ENCLOSURE

METALS = {
    "Metal1": (layers.METAL1, layers.METAL1_PIN, layers.METAL1_TEXT),
    "Metal2": (layers.METAL2, layers.METAL2_PIN, layers.METAL2_TEXT),
    "Metal3": (layers.METAL3, layers.METAL3_PIN, layers.METAL3_TEXT),
    "Metal4": (layers.METAL4, layers.METAL4_PIN, layers.METAL4_TEXT),
    "Metal5": (layers.METAL5, layers.METAL5_PIN, layers.METAL5_TEXT),
    "TopMetal1": (layers.TOPMETAL1, layers.TOPMETAL1_PIN, layers.TOPMETAL1_TEXT),
}
METAL_ORDER = list(METALS)
CUTS = [layers.VIA1, layers.VIA2, layers.VIA3, layers.VIA4, layers.TOPVIA1]
METAL_WIDTH = {"Metal1": METAL1_WIDTH, "TopMetal1": TOPMETAL1_WIDTH}
METAL_AREA = {"Metal1": METAL1_AREA, "TopMetal1": 0.0}


@dataclass(frozen=True)
class Terminal:
    """A terminal: a box in micrometres on one layer."""

    layer: tuple
    box: db.DBox

    def moved(self, trans):
        return Terminal(self.layer, self.box.transformed(trans))


@dataclass
class Primitive:
    """A drawn cell and its terminals in the cell's own coordinates."""

    cell: db.Cell
    terminals: dict

    def placed(self, trans):
        return {name: t.moved(trans) for name, t in self.terminals.items()}


# Grid and size helpers

def _nm(value):
    return int(round(value * 1000.0))


def _on_grid(name, value):
    units = _nm(value)
    if abs(units - value * 1000.0) > 1e-6 or units % _nm(GRID):
        raise ValueError(f"{name} = {value} um is not on the {GRID} um grid")
    return units


def _size(name, value, minimum, reason="the kit's minimum"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number of micrometres, not {value!r}")
    if value <= 0:
        raise ValueError(f"{name} = {value} um must be positive")
    if value < minimum - 1e-9:
        raise ValueError(f"{name} = {value} um is under {reason} of {minimum:g} um")
    return _on_grid(name, value)


def _count(name, value, minimum):
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise ValueError(f"{name} = {value!r} must be a whole number of at least {minimum}")
    return value


def _snap(units):
    step = _nm(GRID)
    return (units // step) * step


def _ceil(units):
    step = _nm(GRID)
    return -((-units) // step) * step


def _name(*parts):
    text = "_".join(str(p) for p in parts if p != "")
    return text.replace(".", "p").replace("-", "m")


def _row(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + _snap((stop - start - used) // 2)
    return [first + i * (size + space) for i in range(count)]


class _Drawing:
    """Boxes in database units, gathered by layer before they go into a cell."""

    def __init__(self):
        self.shapes = {}
        self.terminals = {}

    def box(self, layer, left, bottom, right, top):
        self.shapes.setdefault(layer, []).append(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def region(self, layer, region):
        self.shapes.setdefault(layer, []).extend(region.each())

    def terminal(self, name, layer, box):
        self.terminals[name] = Terminal(layer, db.DBox(box.left / 1000.0, box.bottom / 1000.0,
                                                       box.right / 1000.0, box.top / 1000.0))

    def cuts(self, layer, xs, ys, size):
        for x in xs:
            for y in ys:
                self.box(layer, x, y, x + size, y + size)

    def emit(self, layout, name):
        if abs(layout.dbu - 0.001) > 1e-12:
            raise ValueError(f"the layout's dbu is {layout.dbu}; the primitives draw in 1 nm units")
        if layout.has_cell(name):
            return Primitive(layout.cell(name), self.terminals)
        cell = layout.create_cell(name)
        for (number, datatype), shapes in self.shapes.items():
            target = cell.shapes(layout.layer(number, datatype))
            for shape in shapes:
                target.insert(shape)
        return Primitive(cell, self.terminals)


def _ubox(box):
    return db.Box(_on_grid("box left", box.left), _on_grid("box bottom", box.bottom),
                  _on_grid("box right", box.right), _on_grid("box top", box.top))


# MOS finger rows

def mos_row(layout, kind, w, l, fingers, dummies=0, dummy_gate="S", name=None):
    """A row of gate fingers: sources on a Metal1 rail below, drains on a Metal2 bar
    across the Activ, gates on a poly strap above with a Metal1 bar over it."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be 'nmos' or 'pmos', not {kind!r}")
    width = _size("w", w, MOS_WIDTH_MIN, "the contacted finger width (Cnt.a and Cnt.c)")
    length = _size("l", l, GATE_LENGTH_MIN, "the kit's 1.2 V gate length (Gat.a1)")
    _count("fingers", fingers, 1)
    _count("dummies", dummies, 0)
    if not isinstance(dummy_gate, str) or not dummy_gate or dummy_gate in ("D", "G", "NW", "activ"):
        raise ValueError(f"dummy_gate must be 'S' or the name of another net, not {dummy_gate!r}")

    # A dummy next to a drain strip would join drain and source, and LVS keeps it.
    if dummies and fingers % 2:
        raise ValueError(f"dummies need an even number of fingers, so that both ends "
                         f"of the row are sources; fingers = {fingers}")

    cont = _nm(CONT_SIZE)
    cont_space = _nm(CONT_SPACE)
    enclosure = _nm(CONT_ACTIV_ENCLOSURE)
    to_gate = _nm(CONT_GATE_SPACE)
    endcap = _nm(METAL1_ENDCAP)
    strip_half = _nm(STRIP_WIDTH) // 2
    via = _nm(VIA_SIZE)
    via_endcap = _nm(VIA_ENDCAP)
    gap = _nm(METAL1_WIDE_SPACE)
    drawing = _Drawing()

    # lay out gates and strips along x
    gates = fingers + 2 * dummies
    outer = enclosure + cont + to_gate
    pitch = length + cont + 2 * to_gate
    activ_right = 2 * outer + gates * length + (gates - 1) * (cont + 2 * to_gate)
    gate_left = [outer + i * pitch for i in range(gates)]
    centres = [enclosure + cont // 2 + j * pitch for j in range(gates + 1)]
    first, last = dummies, dummies + fingers
    nets = []
    for j in range(gates + 1):
        k = min(max(j, first), last)
        nets.append("S" if (k - first) % 2 == 0 else "D")

    # draw the Activ and the implant
    drawing.box(layers.ACTIV, 0, 0, activ_right, width)
    if kind == "pmos":
        side = _nm(PSD_NWELL_ENCLOSURE)
        end = _nm(PSD_PGATE_ENCLOSURE)
        drawing.box(layers.PSD, -side, -end, activ_right + side, width + end)

    # contact every strip and cover it with Metal1
    rows = _row(enclosure, width - enclosure, cont, cont_space)
    middle = _snap(width // 2)
    strips = []
    for j, x in enumerate(centres):
        drawing.cuts(layers.CONT, [x - cont // 2], rows, cont)
        bottom, top = rows[0] - endcap, rows[-1] + cont + endcap
        # keep drain strips long enough for M1.d and the Via1 endcap
        if nets[j] == "D":
            least = -(-_nm(METAL1_AREA) * 1000 // (2 * strip_half))
            reach = max(via // 2 + via_endcap, _ceil(-(-least // 2)))
            bottom, top = min(bottom, middle - reach), max(top, middle + reach)
        strips.append([x, bottom, top])
    strip_top = max(s[2] for s in strips)
    drain_bottom = min(s[1] for s, net in zip(strips, nets) if net == "D")
    rail_top = _snap(min(drain_bottom, 0) - gap)
    rail_bottom = rail_top - _nm(RAIL_WIDTH)
    for (x, bottom, top), net in zip(strips, nets):
        if net == "S":
            bottom = rail_top
        drawing.box(layers.METAL1, x - strip_half, bottom, x + strip_half, top)

    # tie sources to the rail
    rail = drawing.box(layers.METAL1, 0, rail_bottom, activ_right, rail_top)
    drawing.terminal("S", layers.METAL1, rail)

    # tie drains to the Metal2 bar
    bar_half = _nm(DRAIN_BAR_WIDTH) // 2
    for (x, _, _), net in zip(strips, nets):
        if net == "D":
            drawing.box(layers.VIA1, x - via // 2, middle - via // 2,
                        x - via // 2 + via, middle - via // 2 + via)
    bar = drawing.box(layers.METAL2, 0, middle - bar_half, activ_right, middle + bar_half)
    drawing.terminal("D", layers.METAL2, bar)

    # strap the gates above the row
    strap_bottom = _ceil(max(strip_top, width) + gap)
    strap_top = strap_bottom + _nm(POLY_PAD)
    left, right = gate_left[first], gate_left[last - 1] + length
    if right - left < _nm(POLY_PAD):
        left = _snap((left + right - _nm(POLY_PAD)) // 2)
        right = left + _nm(POLY_PAD)
    drawing.box(layers.GATPOLY, left, strap_bottom, right, strap_top)
    poly_in = _nm(CONT_POLY_ENCLOSURE)
    drawing.cuts(layers.CONT, _row(left + poly_in, right - poly_in, cont, cont_space),
                 [strap_bottom + poly_in], cont)
    gate_bar = drawing.box(layers.METAL1, left, strap_bottom, right, strap_top)
    drawing.terminal("G", layers.METAL1, gate_bar)
    for i in range(first, last):
        drawing.box(layers.GATPOLY, gate_left[i], -_nm(GATE_ENDCAP), gate_left[i] + length, strap_bottom)

    # draw the dummy gates and their tie
    bottom_edge = rail_bottom
    dummy_gates = [i for i in range(gates) if i < first or i >= last]
    if dummy_gates:
        half = _nm(POLY_PAD) // 2
        if dummy_gate == "S":
            pad_centre = (rail_bottom + rail_top) // 2
        else:
            tie_top = rail_bottom - gap
            tie_bottom = tie_top - _nm(RAIL_WIDTH)
            pad_centre = (tie_bottom + tie_top) // 2
            tie = drawing.box(layers.METAL1, 0, tie_bottom, activ_right, tie_top)
            drawing.terminal(dummy_gate, layers.METAL1, tie)
            bottom_edge = tie_bottom
        for i in dummy_gates:
            centre = gate_left[i] + length // 2
            drawing.box(layers.GATPOLY, gate_left[i], pad_centre, gate_left[i] + length,
                        width + _nm(GATE_ENDCAP))
            drawing.box(layers.GATPOLY, centre - half, pad_centre - half,
                        centre + (_nm(POLY_PAD) - half), pad_centre + (_nm(POLY_PAD) - half))
            drawing.box(layers.CONT, centre - cont // 2, pad_centre - cont // 2,
                        centre - cont // 2 + cont, pad_centre - cont // 2 + cont)

    # wrap a PMOS row in its NWell
    if kind == "pmos":
        margin = _nm(NWELL_PACTIV_ENCLOSURE)
        well = drawing.box(layers.NWELL, -margin, bottom_edge - margin,
                           activ_right + margin, strap_top + margin)
        drawing.terminal("NW", layers.NWELL, well)

    drawing.terminal("activ", layers.ACTIV, db.Box(0, 0, activ_right, width))
    if name is None:
        name = _name(kind, f"w{w}", f"l{l}", f"nf{fingers}", f"d{dummies}",
                     "" if not dummies else dummy_gate)
    return drawing.emit(layout, name)


def nmos_row(layout, w, l, fingers, dummies=0, dummy_gate="S", name=None):
    """sg13_lv_nmos fingers of width w and length l."""
    return mos_row(layout, "nmos", w, l, fingers, dummies, dummy_gate, name)


def pmos_row(layout, w, l, fingers, dummies=0, dummy_gate="S", name=None):
    """sg13_lv_pmos fingers of width w and length l, in their own NWell."""
    return mos_row(layout, "pmos", w, l, fingers, dummies, dummy_gate, name)


# MIM capacitor

def cap_cmim(layout, w, l, plus_exit=None, name=None):
    """A cap_cmim of w by l: MIM over a Metal5 bottom plate (MINUS), TopMetal1 top plate
    (PLUS) on Vmim cuts. plus_exit brings PLUS out to a Metal5 pad on that side."""
    width = _size("w", w, CMIM_SIDE_MIN, "the TopMetal1 plate width (TM1.a)")
    length = _size("l", l, CMIM_SIDE_MIN, "the TopMetal1 plate width (TM1.a)")
    if w * l > MIM_AREA_MAX:
        raise ValueError(f"cap_cmim area {w * l:.1f} um2 is over the kit's maximum of {MIM_AREA_MAX} um2")
    if plus_exit not in (None, "left", "right", "bottom", "top"):
        raise ValueError(f"plus_exit must be None, 'left', 'right', 'bottom' or 'top', not {plus_exit!r}")
    drawing = _Drawing()

    # draw the MIM and its bottom plate
    drawing.box(layers.MIM, 0, 0, width, length)
    ring = _nm(MIM_METAL5_ENCLOSURE)
    plate = drawing.box(layers.METAL5, -ring, -ring, width + ring, length + ring)
    drawing.terminal("MINUS", layers.METAL5, plate)

    # place the Vmim cuts so the top plate can enclose them inside the MIM
    cut = _nm(TOPVIA1_SIZE)
    inset = _nm(TOPVIA1_TOPMETAL1_ENCLOSURE)
    xs = _row(inset, width - inset, cut, _nm(VMIM_SPACE))
    ys = _row(inset, length - inset, cut, _nm(VMIM_SPACE))
    if not xs or not ys:
        xs = xs or [_snap((width - cut) // 2)]
        ys = ys or [_snap((length - cut) // 2)]
    drawing.cuts(layers.VMIM, xs, ys, cut)

    # cover the cuts with the top plate, at least TM1.a wide
    top = db.Box(xs[0] - inset, ys[0] - inset, xs[-1] + cut + inset, ys[-1] + cut + inset)
    need = _nm(TOPMETAL1_WIDTH)
    grow_x = max(0, _ceil((need - top.width() + 1) // 2))
    grow_y = max(0, _ceil((need - top.height() + 1) // 2))
    top = db.Box(max(0, top.left - grow_x), max(0, top.bottom - grow_y),
                 min(width, top.right + grow_x), min(length, top.top + grow_y))
    drawing.box(layers.TOPMETAL1, top.left, top.bottom, top.right, top.top)
    drawing.terminal("PLUS", layers.TOPMETAL1, top)

    # bring the top plate out to a Metal5 pad
    if plus_exit:
        pad = need
        gap = _nm(METAL5_WIDE_SPACE)
        if plus_exit in ("left", "right"):
            y0 = _snap((length - pad) // 2)
            if plus_exit == "right":
                x0 = width + ring + gap
                strap = db.Box(top.right - pad, y0, x0 + pad, y0 + pad)
            else:
                x0 = -ring - gap - pad
                strap = db.Box(x0, y0, top.left + pad, y0 + pad)
        else:
            x0 = _snap((width - pad) // 2)
            if plus_exit == "top":
                y0 = length + ring + gap
                strap = db.Box(x0, top.top - pad, x0 + pad, y0 + pad)
            else:
                y0 = -ring - gap - pad
                strap = db.Box(x0, y0, x0 + pad, top.bottom + pad)
        drawing.box(layers.TOPMETAL1, strap.left, strap.bottom, strap.right, strap.top)
        island = drawing.box(layers.METAL5, x0, y0, x0 + pad, y0 + pad)
        drawing.cuts(layers.TOPVIA1, _row(x0 + inset, x0 + pad - inset, cut, _nm(TOPVIA1_SPACE)),
                     _row(y0 + inset, y0 + pad - inset, cut, _nm(TOPVIA1_SPACE)), cut)
        drawing.terminal("PLUS_M5", layers.METAL5, island)

    if name is None:
        name = _name("cmim", f"w{w}", f"l{l}", plus_exit or "")
    return drawing.emit(layout, name)


# Poly resistor

def rppd(layout, w, l, name=None):
    """A straight rppd of body width w and length l, with a contact head at each end
    (PLUS at the left, MINUS at the right). Its third terminal is the substrate."""
    width = _size("w", w, RPPD_WIDTH_MIN, "the kit's rppd width (Rppd.a)")
    length = _size("l", l, RPPD_LENGTH_MIN, "the kit's rppd length (Rppd.e)")
    drawing = _Drawing()
    cont = _nm(CONT_SIZE)
    to_body = _nm(RPPD_CONT_SALBLOCK_SPACE)
    poly_in = _nm(CONT_POLY_ENCLOSURE)
    head = poly_in + cont + to_body
    total = 2 * head + length

    # draw the heads on GatPoly and the body on PolyRes
    drawing.box(layers.GATPOLY, 0, 0, head, width)
    drawing.box(layers.GATPOLY, head + length, 0, total, width)
    drawing.box(layers.POLYRES, head, 0, head + length, width)

    # block the silicide over the body only
    extension = _nm(SALBLOCK_EXTENSION)
    drawing.box(layers.SALBLOCK, head, -extension, head + length, width + extension)

    # implant the resistor and block extraction
    margin = _nm(RPPD_PSD_ENCLOSURE)
    drawing.box(layers.PSD, -margin, -margin, total + margin, width + margin)
    margin = _nm(RPPD_EXTBLOCK_ENCLOSURE)
    drawing.box(layers.EXTBLOCK, -margin, -margin, total + margin, width + margin)

    # contact each head in one column, 0.2 um from the SalBlock
    rows = _row(poly_in, width - poly_in, cont, _nm(CONT_SPACE))
    pad_height = max(rows[-1] + cont - rows[0] + 2 * poly_in, _nm(0.32))
    pad_bottom = _snap((rows[0] + rows[-1] + cont - pad_height) // 2)
    for terminal, x in (("PLUS", poly_in), ("MINUS", head + length + to_body)):
        drawing.cuts(layers.CONT, [x], rows, cont)
        pad = drawing.box(layers.METAL1, x - poly_in, pad_bottom, x + cont + poly_in,
                          pad_bottom + pad_height)
        drawing.terminal(terminal, layers.METAL1, pad)

    if name is None:
        name = _name("rppd", f"w{w}", f"l{l}")
    return drawing.emit(layout, name)


RPPD_CHAIN_PITCH = 0.75            # strip pitch of a folded rppd, over Gat.b with merged SalBlock


def rppd_chain(layout, w, l, strips, pitch=RPPD_CHAIN_PITCH, name=None):
    """An rppd of body width w and total length l, folded into parallel strips stacked upwards
    and joined in series by Metal1 at alternate ends. PLUS is the left head of the lowest strip,
    MINUS the free head of the highest. Every strip is a resistor of its own to the extractor."""
    width = _size("w", w, RPPD_WIDTH_MIN, "the kit's rppd width (Rppd.a)")
    total = _size("l", l, RPPD_LENGTH_MIN, "the kit's rppd length (Rppd.e)")
    _count("strips", strips, 1)
    step = _size("pitch", pitch, w + GATE_SPACE, "the strip width plus the poly space (Gat.b)")

    # keep the SalBlock of neighbouring strips merged, so that no Sal.b gap opens between them
    if step - width > 2 * _nm(SALBLOCK_EXTENSION):
        raise ValueError(f"pitch = {pitch} um leaves a SalBlock gap between strips; use at most "
                         f"{w + 2 * SALBLOCK_EXTENSION:g} um")

    # share the length out on the grid, the first strips taking the odd steps
    grid = _nm(GRID)
    base = (total // strips) // grid * grid
    extra = (total - base * strips) // grid
    lengths = [base + (grid if k < extra else 0) for k in range(strips)]
    if base < _nm(RPPD_LENGTH_MIN):
        raise ValueError(f"l = {l} um in {strips} strips gives strips under the kit's rppd length (Rppd.e)")

    drawing = _Drawing()
    cont = _nm(CONT_SIZE)
    to_body = _nm(RPPD_CONT_SALBLOCK_SPACE)
    poly_in = _nm(CONT_POLY_ENCLOSURE)
    head = poly_in + cont + to_body
    extension = _nm(SALBLOCK_EXTENSION)
    rows = _row(poly_in, width - poly_in, cont, _nm(CONT_SPACE))
    pad_height = max(rows[-1] + cont - rows[0] + 2 * poly_in, _nm(0.32))
    pad_bottom = _snap((rows[0] + rows[-1] + cont - pad_height) // 2)

    # draw each strip with its heads, body and contacts
    pads = []
    for k, length in enumerate(lengths):
        y = k * step
        right = 2 * head + length
        drawing.box(layers.GATPOLY, 0, y, head, y + width)
        drawing.box(layers.GATPOLY, head + length, y, right, y + width)
        drawing.box(layers.POLYRES, head, y, head + length, y + width)
        drawing.box(layers.SALBLOCK, head, y - extension, head + length, y + width + extension)
        ends = []
        for x in (poly_in, head + length + to_body):
            drawing.cuts(layers.CONT, [x], [y + r for r in rows], cont)
            ends.append(db.Box(x - poly_in, y + pad_bottom, x + cont + poly_in, y + pad_bottom + pad_height))
        pads.append(ends)

    # join the strips in series, turning at the right end after an even strip
    for k in range(strips):
        drawing.box(layers.METAL1, *_edges(pads[k][0]))
        drawing.box(layers.METAL1, *_edges(pads[k][1]))
        if k + 1 < strips:
            side = 1 if k % 2 == 0 else 0
            joint = pads[k][side] + pads[k + 1][side]
            drawing.box(layers.METAL1, *_edges(joint))
    drawing.terminal("PLUS", layers.METAL1, pads[0][0])
    drawing.terminal("MINUS", layers.METAL1, pads[-1][1 if (strips - 1) % 2 == 0 else 0])

    # implant the strips and block extraction around them all
    longest = 2 * head + max(lengths)
    top = (strips - 1) * step + width
    margin = _nm(RPPD_PSD_ENCLOSURE)
    drawing.box(layers.PSD, -margin, -margin, longest + margin, top + margin)
    margin = _nm(RPPD_EXTBLOCK_ENCLOSURE)
    drawing.box(layers.EXTBLOCK, -margin, -margin, longest + margin, top + margin)

    if name is None:
        name = _name("rppd_chain", f"w{w}", f"l{l}", f"s{strips}", f"p{pitch}")
    return drawing.emit(layout, name)


def _edges(box):
    return box.left, box.bottom, box.right, box.top


# Substrate and NWell ties

def tap_row(layout, kind, length, width=TAP_WIDTH, name=None):
    """A straight ptap (pSD on substrate) or ntap (in its own NWell) of given length."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    size_x = _size("length", length, TAP_LENGTH_MIN, "the tap length that meets pSD.k")
    size_y = _size("width", width, TAP_WIDTH, "the contacted tap width (Cnt.a and Cnt.c)")
    drawing = _Drawing()
    cont = _nm(CONT_SIZE)
    enclosure = _nm(CONT_ACTIV_ENCLOSURE)

    # draw the Activ, its contacts and Metal1
    drawing.box(layers.ACTIV, 0, 0, size_x, size_y)
    xs = _row(enclosure, size_x - enclosure, cont, _nm(CONT_SPACE))
    ys = _row(enclosure, size_y - enclosure, cont, _nm(CONT_SPACE))
    if len(xs) > 4 and len(ys) > 4:
        ys = _row(enclosure, size_y - enclosure, cont, _nm(CONT_ARRAY_SPACE))
    drawing.cuts(layers.CONT, xs, ys, cont)
    metal = drawing.box(layers.METAL1, 0, 0, size_x, size_y)
    drawing.terminal("tap", layers.METAL1, metal)

    # add the implant or the well
    if kind == "ptap":
        margin = _nm(PSD_PWELL_ENCLOSURE)
        drawing.box(layers.PSD, -margin, -margin, size_x + margin, size_y + margin)
    else:
        margin = _nm(NWELL_TIE_ENCLOSURE)
        well = drawing.box(layers.NWELL, -margin, -margin, size_x + margin, size_y + margin)
        drawing.terminal("NW", layers.NWELL, well)

    if name is None:
        name = _name(kind, f"l{length}", f"w{width}")
    return drawing.emit(layout, name)


def ptap_row(layout, length, width=TAP_WIDTH, name=None):
    return tap_row(layout, "ptap", length, width, name)


def ntap_row(layout, length, width=TAP_WIDTH, name=None):
    return tap_row(layout, "ntap", length, width, name)


def guard_ring(layout, box, width=TAP_WIDTH, name=None):
    """A closed ring of substrate tie whose inner edge is the given box (um)."""
    inner = _ubox(box)
    ring_width = _size("width", width, TAP_WIDTH, "the contacted tap width (Cnt.a and Cnt.c)")
    if inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"the guard ring's inner box {box} is empty")
    outer = inner.enlarged(ring_width, ring_width)
    drawing = _Drawing()
    cont = _nm(CONT_SIZE)
    space = _nm(CONT_SPACE)
    enclosure = _nm(CONT_ACTIV_ENCLOSURE)

    # draw the ring on Activ and Metal1, pSD a little wider
    ring = db.Region(outer) - db.Region(inner)
    drawing.region(layers.ACTIV, ring)
    drawing.region(layers.METAL1, ring)
    margin = _nm(PSD_PWELL_ENCLOSURE)
    drawing.region(layers.PSD, db.Region(outer.enlarged(margin, margin))
                   - db.Region(inner.enlarged(-margin, -margin)))

    # contact the bottom and top sides end to end
    offset = _snap((ring_width - cont) // 2)
    along = _row(outer.left + enclosure, outer.right - enclosure, cont, space)
    drawing.cuts(layers.CONT, along, [outer.bottom + offset, inner.top + offset], cont)

    # contact the left and right sides between the corners
    low = outer.bottom + offset + cont + space
    high = inner.top + offset - space
    drawing.cuts(layers.CONT, [outer.left + offset, inner.right + offset],
                 _row(low, high, cont, space), cont)

    for side, piece in (("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom)),
                        ("top", db.Box(outer.left, inner.top, outer.right, outer.top)),
                        ("left", db.Box(outer.left, outer.bottom, inner.left, outer.top)),
                        ("right", db.Box(inner.right, outer.bottom, outer.right, outer.top))):
        drawing.terminal(side, layers.METAL1, piece)
    if name is None:
        name = _name("guard", f"x{box.left:g}", f"y{box.bottom:g}",
                     f"{box.width():g}x{box.height():g}", f"w{width}")
    return drawing.emit(layout, name)


# Routing helpers

def _metal(name):
    if name not in METALS:
        raise ValueError(f"unknown metal {name!r}; use one of {', '.join(METAL_ORDER)}")
    return METALS[name]


def _pad(box, metal):
    """Grow a box symmetrically to the metal's minimum width and area."""
    side = _ceil(math.ceil(math.sqrt(METAL_AREA.get(metal, METALN_AREA)) * 1000))
    side = max(side, _nm(METAL_WIDTH.get(metal, METALN_WIDTH)))
    grow_x = _ceil(-(-(side - box.width()) // 2)) if box.width() < side else 0
    grow_y = _ceil(-(-(side - box.height()) // 2)) if box.height() < side else 0
    return box.enlarged(grow_x, grow_y)


def via_stack(cell, bottom, top, box):
    """Vias and metal between two metals over a box (um); returns the box drawn."""
    _metal(bottom)
    _metal(top)
    low, high = METAL_ORDER.index(bottom), METAL_ORDER.index(top)
    if low >= high:
        raise ValueError(f"a via stack runs upwards; {bottom} is not below {top}")
    area = _ubox(box)
    layout = cell.layout()

    # draw each metal of the stack
    for level in range(low, high + 1):
        metal = METAL_ORDER[level]
        drawn = _pad(area, metal)
        cell.shapes(layout.layer(*METALS[metal][0])).insert(drawn)

    # fill each level with cuts
    for level in range(low, high):
        if METAL_ORDER[level + 1] == "TopMetal1":
            size, space, inset = _nm(TOPVIA1_SIZE), _nm(TOPVIA1_SPACE), _nm(TOPVIA1_TOPMETAL1_ENCLOSURE)
            if area.width() < _nm(TOPMETAL1_WIDTH) or area.height() < _nm(TOPMETAL1_WIDTH):
                raise ValueError(f"a TopVia1 needs a box of {TOPMETAL1_WIDTH} um or more on each side")
        else:
            size, space, inset = _nm(VIA_SIZE), _nm(VIA_SPACE), _nm(VIA_ENDCAP)
        xs = _row(area.left + inset, area.right - inset, size, space)
        ys = _row(area.bottom + inset, area.top - inset, size, space)
        if size == _nm(VIA_SIZE) and len(xs) > 3 and len(ys) > 3:
            ys = _row(area.bottom + inset, area.top - inset, size, _nm(VIA_ARRAY_SPACE))
        if not xs or not ys:
            raise ValueError(f"the box {box} is too small for a cut between "
                             f"{METAL_ORDER[level]} and {METAL_ORDER[level + 1]}")
        target = cell.shapes(layout.layer(*CUTS[level]))
        for x in xs:
            for y in ys:
                target.insert(db.Box(x, y, x + size, y + size))
    return box


def wire(cell, metal, start, end, width, extension=None):
    """A straight wire from start to end (um points), square ends by default."""
    layer = _metal(metal)[0]
    minimum = METAL_WIDTH.get(metal, METALN_WIDTH)
    thick = _size("width", width, minimum)
    x0, y0 = (_on_grid("x", start[0]), _on_grid("y", start[1]))
    x1, y1 = (_on_grid("x", end[0]), _on_grid("y", end[1]))
    if x0 != x1 and y0 != y1:
        raise ValueError("a wire runs horizontally or vertically")
    reach = thick // 2 if extension is None else _on_grid("extension", extension)
    half = thick // 2
    if y0 == y1:
        box = db.Box(min(x0, x1) - reach, y0 - half, max(x0, x1) + reach, y0 - half + thick)
    else:
        box = db.Box(x0 - half, min(y0, y1) - reach, x0 - half + thick, max(y0, y1) + reach)
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(box)
    return db.DBox(box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0)


def label(cell, metal, box, text):
    """A port: metal, pin shape and text over a box (um) in the given cell."""
    drawing_layer, pin_layer, text_layer = _metal(metal)
    if not text or any(c.isspace() for c in text):
        raise ValueError(f"a port name needs letters and no spaces, not {text!r}")
    area = _ubox(box)
    layout = cell.layout()
    cell.shapes(layout.layer(*drawing_layer)).insert(area)
    cell.shapes(layout.layer(*pin_layer)).insert(area)
    cell.shapes(layout.layer(*text_layer)).insert(db.Text(text, db.Trans(area.center())))
    return box


def place(parent, primitive, x=0.0, y=0.0, rotation=0, mirror=False):
    """An instance of a primitive in parent; returns its terminals there."""
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(primitive.cell.cell_index(), trans))
    return primitive.placed(trans)
