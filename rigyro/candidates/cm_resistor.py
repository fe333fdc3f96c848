"""Common-mode resistor FAI"""

import math

from .. import equations, tables
from ..blocks import CMIM, NMOS, PMOS, RPPD, Block, Device, Stage
from ..sizing import Corrections, SizingError

NAME = "cm_resistor"
TITLE = "pseudo-differential with a common-mode tail resistor"

PINS = ("P", "N", "XP", "XN", "VDD", "VSS", "IBIAS", "C0", "C1", "C2")

# each stage is cut into unit slices: a base of 9 units that is always on, and C0 to C2 switching 1, 2 and
# 4 units, so that C = 111 carries 16/9 of C = 000
BASE_UNITS = 9
BIT_UNITS = (1, 2, 4)
MIDDLE_CODE = 4

# pairs and loads at the shortest length, where gate and drain bring the least capacitance per mS
PAIR_L = 0.13
LOAD_L = 0.13

# a lower pair gm/ID keeps L from the fundamental nearer the fit at the design swing, a higher one leaves the
# resistor more drop and so needs a lighter, less capacitive diode
PAIR_GM_ID = 10.75

# The diode runs at the lowest gm/ID whose stack leaves the resistor enough drop for the loop gain aim. A
# higher gm/ID lowers its Vsg and raises its conductance per mA, at a cost in capacitance per mS.
LOAD_GM_ID_RANGE = (9.0, 16.0)

# the cross device is wider than the diode, so that it cancels the node's gds as well
CROSS_TO_DIODE = 1.12

# common-mode loop gain aimed at tt and C = 100, inside the window where the closing loop settles
CM_LOOP_AIM = 0.27

# drop across the PMOS slice switches, and the NMOS switch's share of each slice's source resistance; every
# slice has both switches, the base's tied on, so that all slices run at one current density
LOAD_SWITCH_V = 0.004
SOURCE_SWITCH_SHARE = 0.1
SWITCH_L = 0.13

# a slice's rppd is as many of these widths wide as the slice has units
RPPD_UNIT_W = 0.5
RPPD_MIN_L = 0.5

# PMOS sources on P and N supply the VCO pair's DC current, mirrored from IBIAS, so that the diode loads
# carry the stages' current alone at every code
IBIAS_UA = 50.0
SOURCE_L = 0.13
SOURCE_GM_ID = 5.0
BIAS_L = 0.5
BIAS_GM_ID = 8.0
MIRROR_FINGER_UM = 2.0
SATURATION_MARGIN_V = 0.05

# inverters for the PMOS switches, and keepers that park a switched-out slice: its pair sources at VDD and
# its load supply at VSS, so that every one of its devices is off with its full Vds; both work in triode
# by design and belong to the switch group
LOGIC_W = 0.5
LOGIC_L = 0.13

# A switched-out slice keeps most of its capacitance on the nodes (overlap and fringe dominate at
# 0.13 um), so the sizer counts it at this Vgs.
OFF_VGS = 0.3

DEFAULT_SWING_MVPP = 500.0


def units(code):
    """Units of a stage that are on at a code"""
    return BASE_UNITS + sum(w for k, w in enumerate(BIT_UNITS) if (code >> k) & 1)


def codes():
    return range(2 ** len(BIT_UNITS))


def slices():
    """Slice tags and their units: the base, then one slice a code bit"""
    return [("B", BASE_UNITS)] + [(str(k), w) for k, w in enumerate(BIT_UNITS)]


def point(table, l_um, vgs, vds, finger, what):
    finger = min(max(finger, table.fingers[0]), table.fingers[-1])
    try:
        return table.at(l_um, vgs, vds, finger)
    except tables.TableError as error:
        raise SizingError(f"the {what} lies outside the tables ({error})") from None


def gm_id_vgs(table, l_um, gm_id, finger, what, vds=None):
    finger = min(max(finger, table.fingers[0]), table.fingers[-1])
    try:
        return table.vgs_for(l_um, gm_id, vds, finger)
    except tables.TableError as error:
        raise SizingError(f"the {what} finds no bias at gm/ID {gm_id:g} ({error})") from None


def bisect(function, low, high, count=50):
    """The root of a function that rises from low to high"""
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def diode_vgs(table, l_um, density, finger):
    """Vgs of a diode that carries density (A per um of width)"""
    low, high = max(table.vgs[0], table.vds[0]), min(table.vgs[-1], table.vds[-1])
    return bisect(lambda v: point(table, l_um, v, v, finger, "diode")["id_a_per_um"] - density, low, high)


def triode_ohm_um(table, vdd):
    """On-resistance times width of a switch with its gate at the rail"""
    on = point(table, SWITCH_L, vdd, table.vds[0], 2.0, "switch")
    return table.vds[0] / on["id_a_per_um"]


def stack(tab, vdd, load_gm_id, finger_n=1.0, finger_p=1.0):
    """Operating point of one slice at the common mode: diode and cross loads at load_gm_id over a pair at
    PAIR_GM_ID, with the resistor taking what is left of the supply"""
    n, p = tab.nmos, tab.pmos
    vsg = gm_id_vgs(p, LOAD_L, load_gm_id, finger_p, "diode load")
    vnode = vdd - LOAD_SWITCH_V - vsg

    # raise the pair's Vgs by the body effect of its source
    vgs0 = gm_id_vgs(n, PAIR_L, PAIR_GM_ID, finger_n, "pair")
    pair = point(n, PAIR_L, vgs0, vgs0, finger_n, "pair")
    vsource = (vnode - vgs0) / (1 + pair["gmb_id"] / pair["gm_id"])
    vgs = vnode - vsource
    pair = point(n, PAIR_L, vgs0, max(vgs, n.vds[0]), finger_n, "pair")
    load = point(p, LOAD_L, vsg, vsg, finger_p, "diode load")
    return dict(load_gm_id=load_gm_id, vsg=vsg, vnode=vnode, vgs=vgs, vsource=vsource, pair=pair, load=load)


def loop_gain(s):
    """Common-mode loop gain of the two stages: the pair's common-mode gm, degenerated by the shared
    resistor, over the node's diode-like conductance, squared"""
    pair, load = s["pair"], s["load"]
    if s["vsource"] <= 0:
        return math.inf

    # x = (gm + gmb) R per device, with 2 I R the resistor's drop
    x = (pair["gm_id"] + pair["gmb_id"]) * s["vsource"] / 2
    gm_common = pair["gm_id"] / (1 + 2 * x)

    # The slice switch degenerates the loads' common mode by b times its drop.
    y_load = (load["gm_id"] + load["gds_id"]) / (1 + s["load_gm_id"] * LOAD_SWITCH_V) + pair["gds_id"] / (1 + 2 * x)
    return (gm_common / y_load) ** 2


def lightest_load(tab, vdd, aim, finger_n=1.0, finger_p=1.0):
    """The stack whose diode has the lowest gm/ID that meets the loop gain aim"""
    low, high = LOAD_GM_ID_RANGE
    top = stack(tab, vdd, high, finger_n, finger_p)
    if loop_gain(top) > aim:
        raise SizingError(
            f"at {vdd:g} V the diode's Vsg of {top['vsg']:.3f} V (gm/ID {high:g}) and the pair's Vgs of "
            f"{top['vgs']:.3f} V leave {top['vsource'] * 1e3:.0f} mV for the resistor's drop, so the common-mode "
            f"loop gain is {loop_gain(top):.2f} against an aim of {aim:.2f}; a lighter diode leaves less room still")
    if loop_gain(stack(tab, vdd, low, finger_n, finger_p)) <= aim:
        return stack(tab, vdd, low, finger_n, finger_p)
    b = bisect(lambda b: aim - loop_gain(stack(tab, vdd, b, finger_n, finger_p)), low, high, 30)
    return stack(tab, vdd, b, finger_n, finger_p)


def node_parts(s, off_n, off_p, w_pair, w_diode, w_cross):
    """Differential capacitance of one node in fF, per unit switched in and per unit switched out: the
    diode shorts its Cgd, the cross device doubles it"""
    pair, load = s["pair"], s["load"]
    on = dict(pair_drain=pair["cdd_ff_per_um"] * w_pair, pair_gate=pair["cgg_ff_per_um"] * w_pair,
              diode=(load["cgg_ff_per_um"] + load["cdd_ff_per_um"] - 2 * load["cgd_ff_per_um"]) * w_diode,
              cross=(load["cgg_ff_per_um"] + load["cdd_ff_per_um"] + 2 * load["cgd_ff_per_um"]) * w_cross)
    off = dict(pair_drain=off_n["cdd_ff_per_um"] * w_pair, pair_gate=off_n["cgg_ff_per_um"] * w_pair,
               diode=(off_p["cgg_ff_per_um"] + off_p["cdd_ff_per_um"]) * w_diode,
               cross=(off_p["cgg_ff_per_um"] + off_p["cdd_ff_per_um"] + 2 * off_p["cgd_ff_per_um"]) * w_cross)
    return on, off


def node_capacitance(on, off, code):
    every = units(len(codes()) - 1)
    return sum(on.values()) * units(code) + sum(off.values()) * (every - units(code))


def port_sources(tab, vdd, vnode, sink_a, vpk):
    """Mirror from IBIAS to the PMOS sources on P and N, each device sized at its own Vds"""
    n, p = tab.nmos, tab.pmos
    vgs_bias = gm_id_vgs(n, BIAS_L, BIAS_GM_ID, MIRROR_FINGER_UM, "bias diode")
    diode = point(n, BIAS_L, vgs_bias, vgs_bias, MIRROR_FINGER_UM, "bias diode")
    bias_ng = max(1, round(IBIAS_UA * 1e-6 / diode["id_a_per_um"] / MIRROR_FINGER_UM))
    if not sink_a:
        return dict(bias_ng=bias_ng, source_ng=0, mirror_ng=0, source_finger=0.0, cdd_ff=0.0, headroom=math.inf,
                    gds_s=0.0)

    # copy IBIAS into the PMOS diode, whose Vsg sets the copy's Vds
    ratio = max(1, round(sink_a / (IBIAS_UA * 1e-6)))
    vsg = gm_id_vgs(p, SOURCE_L, SOURCE_GM_ID, MIRROR_FINGER_UM, "port source diode")
    for _ in range(4):
        copy = point(n, BIAS_L, vgs_bias, vdd - vsg, MIRROR_FINGER_UM, "bias mirror")
        current = IBIAS_UA * 1e-6 * copy["id_a_per_um"] / diode["id_a_per_um"]
        mirror = point(p, SOURCE_L, vsg, vsg, MIRROR_FINGER_UM, "port source diode")
        mirror_ng = max(1, round(current / mirror["id_a_per_um"] / MIRROR_FINGER_UM))
        vsg = diode_vgs(p, SOURCE_L, current / (mirror_ng * MIRROR_FINGER_UM), MIRROR_FINGER_UM)

    # size the sources at the node's Vsd
    vsd = vdd - vnode
    source = point(p, SOURCE_L, vsg, vsd, MIRROR_FINGER_UM, "port source")
    width = sink_a / source["id_a_per_um"]
    headroom = vsd - vpk - source["vdsat"]
    if headroom < SATURATION_MARGIN_V:
        raise SizingError(f"the port sources keep {headroom * 1e3:.0f} mV above Vdsat at the swing peak, under "
                          f"{SATURATION_MARGIN_V * 1e3:.0f} mV")
    source_ng = mirror_ng * ratio
    return dict(bias_ng=bias_ng, source_ng=source_ng, mirror_ng=mirror_ng, source_finger=round(width / source_ng, 3),
                cdd_ff=source["cdd_ff_per_um"] * width, headroom=headroom, gds_s=source["gds_id"] * sink_a)


def design(target, tab, corrections=None, progress=None):
    """One sizing of the cell from the tables; returns the record"""
    c = corrections or Corrections()
    n, p = tab.nmos, tab.pmos
    vdd = target.vdd
    vpk = (target.swing_mvpp or DEFAULT_SWING_MVPP) * 0.25e-3
    omega = 2 * math.pi * target.f_ghz * 1e9
    sink = target.port_sink_ma * 1e-3
    mid = units(MIDDLE_CODE)

    # size until C1, go1 and the finger widths settle
    finger_n, finger_p = 1.0, 1.0
    c1, go1 = 0.0, 0.0
    looked_up = None
    for _ in range(60):
        if looked_up is None or max(abs(finger_n / looked_up[0] - 1), abs(finger_p / looked_up[1] - 1)) > 0.005:
            s = lightest_load(tab, vdd, CM_LOOP_AIM, finger_n, finger_p)
            looked_up = (finger_n, finger_p)
        pair, load = s["pair"], s["load"]

        # aim L at the lossy resonance, from a first C1 of 60 fF
        l_aim = equations.inductance_for_resonance(omega, target.load_ff * 0.5e-15, go1, c1) \
            if target.resonate and c1 > 0 else target.l_nh * 1e-9
        g = equations.stage_gm_for(l_aim / c.l_equation, c1 or 60e-15) / c.gm

        # size one unit slice
        i_device = 2 * g / PAIR_GM_ID
        i_unit = i_device / mid
        w_pair = i_unit / pair["id_a_per_um"]
        w_load = i_unit / load["id_a_per_um"]
        w_diode = w_load / (1 + CROSS_TO_DIODE)
        w_cross = w_load - w_diode

        # split the unit's source resistance between rppd and switch
        r_unit = s["vsource"] / (2 * i_unit)
        w_switch_n = triode_ohm_um(n, vdd) / (SOURCE_SWITCH_SHARE * r_unit)
        w_switch_p = triode_ohm_um(p, vdd) / (LOAD_SWITCH_V / (2 * i_unit))

        # add up one internal node at the middle code
        off_n = point(n, PAIR_L, OFF_VGS, s["vgs"], w_pair, "switched-out pair")
        off_p = point(p, LOAD_L, OFF_VGS, s["vsg"], w_diode, "switched-out load")
        on, off = node_parts(s, off_n, off_p, w_pair, w_diode, w_cross)
        c_internal = node_capacitance(on, off, MIDDLE_CODE) * 1e-15 * c.c_parasitic
        go = (pair["gds_id"] + load["gds_id"] + load["gm_id"] * (1 - CROSS_TO_DIODE) / (1 + CROSS_TO_DIODE)) \
            * i_device * c.go
        settled = c1 > 0 and abs(c_internal / c1 - 1) < 1e-5 and abs(go - go1) <= 1e-5 * abs(go)
        c1, go1 = c_internal, go
        finger_n, finger_p = w_pair, w_diode
        if settled:
            break
    else:
        raise SizingError(f"C1 did not settle: it reached {c1 * 1e15:.0f} fF")

    # draw each slice's rppd
    r_body = r_unit * (1 - SOURCE_SWITCH_SHARE)
    rppd = {}
    for tag, weight in slices():
        width = RPPD_UNIT_W * weight
        length = tab.rppd_length(width, r_body / weight)
        if length < RPPD_MIN_L:
            raise SizingError(f"slice {tag} needs {r_body / weight:.0f} Ohm, less than {RPPD_MIN_L} um of rppd "
                              f"{width:g} um wide gives")
        rppd[tag] = dict(w=round(width, 2), l=round(length, 2))

    # mirror IBIAS into the port sources
    sources = port_sources(tab, vdd, s["vnode"], sink, vpk)
    c_port = c1 + sources["cdd_ff"] * 1e-15

    # predict the swing peaks and the lowest code
    internal_pk = vpk * 2 * g * c.gm / (omega * c1)
    cross_peak = point(p, LOAD_L, s["vsg"] + internal_pk, s["vsg"] - internal_pk, w_diode, "cross load at the peak")
    pair_peak = point(n, PAIR_L, s["vgs"] + vpk, s["vgs"] - internal_pk, w_pair, "pair at the peak")
    g_low = g * c.gm * units(0) / mid
    c_low = node_capacitance(on, off, 0) * 1e-15 * c.c_parasitic
    l_low = equations.inductance(c_low, g_low, g_low)
    fsr_low = 1 / (2 * math.pi * math.sqrt(l_low * (c_low + sources["cdd_ff"] * 1e-15) / 2))
    levels = [2 * i_unit * units(code) * 1e3 for code in codes()]
    headroom = dict(pair=s["vgs"] - pair["vdsat"], load=s["vsg"] - load["vdsat"], resistor=s["vsource"],
                    pair_peak=s["vgs"] - internal_pk - pair_peak["vdsat"],
                    cross_peak=s["vsg"] - internal_pk - cross_peak["vdsat"], source_peak=sources["headroom"])

    devices = dict(topology=NAME, base_units=BASE_UNITS, bit_units=list(BIT_UNITS),
                   pair_w=round(w_pair, 3), pair_l=PAIR_L, diode_w=round(w_diode, 3), cross_w=round(w_cross, 3),
                   load_l=LOAD_L, switch_n_w=round(w_switch_n, 3), switch_p_w=round(w_switch_p, 3), switch_l=SWITCH_L,
                   rppd=rppd, source_finger_w=sources["source_finger"], source_ng=sources["source_ng"],
                   mirror_finger_w=MIRROR_FINGER_UM, mirror_ng=sources["mirror_ng"], source_l=SOURCE_L,
                   bias_finger_w=MIRROR_FINGER_UM, bias_ng=sources["bias_ng"], bias_l=BIAS_L,
                   logic_w=LOGIC_W, logic_l=LOGIC_L, c1_w=0.0, c1_l=0.0)
    predicted = dict(l_nh=equations.inductance(c1, g * c.gm, g * c.gm) * 1e9, l_aim_nh=l_aim * 1e9,
                     gm1_ms=g * c.gm * 1e3, c1_ff=c1 * 1e15, c1_parasitic_ff=c1 * 1e15, c2_ff=c_port * 1e15,
                     go1_ms=go1 * 1e3, go2_ms=(go1 + sources["gds_s"]) * 1e3, device_current_ma=i_device * 1e3,
                     stage_current_000_ma=levels[0], stage_current_ma=levels[MIDDLE_CODE],
                     stage_current_111_ma=levels[-1],
                     idd_ma=2 * levels[MIDDLE_CODE] + 2 * sink * 1e3 + (2 if sink else 1) * IBIAS_UA * 1e-3,
                     idd_111_ma=2 * levels[-1] + 2 * sink * 1e3 + (2 if sink else 1) * IBIAS_UA * 1e-3,
                     fsr_000_ghz=fsr_low * 1e-9, l_000_nh=l_low * 1e9, internal_peak_v=internal_pk,
                     vnode_v=s["vnode"], vsource_v=s["vsource"], vgs_pair_v=s["vgs"], vsg_load_v=s["vsg"],
                     gm_id_pair=PAIR_GM_ID, gm_id_load=s["load_gm_id"], r_unit_ohm=r_unit, cm_loop_table=loop_gain(s),
                     **{f"c_{k}_ff": v * mid * c.c_parasitic for k, v in on.items()},
                     **{f"headroom_{k}_v": v for k, v in headroom.items()})
    predicted = {k: float(v) for k, v in predicted.items()}
    if progress:
        progress(f"  tables: stage gm {g * c.gm * 1e3:.3f} mS, device {i_device * 1e3:.3f} mA at C = 100, diode "
                 f"gm/ID {s['load_gm_id']:.2f}, nodes {s['vnode']:.3f} V, sources {s['vsource'] * 1e3:.0f} mV, "
                 f"C1 {c1 * 1e15:.1f} fF (devices only), CM loop {loop_gain(s):.3f}")
    return dict(devices=devices, bias=dict(ibias_ua=IBIAS_UA),
                code=dict(span=units(len(codes()) - 1) / units(0), levels=levels), predicted=predicted)


def block(record):
    """The cell of a record"""
    s = record["devices"]
    cell = Block("fai", PINS, source=record.get("source", ""))
    add = cell.devices.append
    weight = dict(slices())
    tags = list(weight)

    # invert the code bits
    small = dict(w=s["logic_w"], l=s["logic_l"], group="switch")
    for k in range(len(BIT_UNITS)):
        add(Device(f"MIP{k}", PMOS, dict(d=f"CN{k}", g=f"C{k}", s="VDD", b="VDD"), **small))
        add(Device(f"MIN{k}", NMOS, dict(d=f"CN{k}", g=f"C{k}", s="VSS", b="VSS"), **small))
    on_n = {tag: "VDD" if tag == "B" else f"C{tag}" for tag in tags}
    on_p = {tag: "VSS" if tag == "B" else f"CN{tag}" for tag in tags}

    # place the pair slices on their switched resistors
    wiring = [("1", "A", "XN", "P"), ("1", "B", "XP", "N"), ("2", "A", "P", "XP"), ("2", "B", "N", "XN")]
    for tag in tags:
        k = weight[tag]
        suffix = "" if tag == "B" else tag
        for stage, side, drain, gate in wiring:
            add(Device(f"M{stage}{side}{suffix}", NMOS, dict(d=drain, g=gate, s=f"S{stage}{tag}", b="VSS"),
                       w=round(s["pair_w"] * k, 3), l=s["pair_l"], ng=k, group=f"gm{stage}"))
        for stage in ("1", "2"):
            r = s["rppd"][tag]
            add(Device(f"R{stage}{tag}", RPPD, {"1": f"S{stage}{tag}", "2": f"Q{stage}{tag}", "bn": "VSS"},
                       w=r["w"], l=r["l"], group=f"gm{stage}"))
            add(Device(f"MS{stage}{tag}", NMOS, dict(d=f"Q{stage}{tag}", g=on_n[tag], s="VSS", b="VSS"),
                       w=round(s["switch_n_w"] * k, 3), l=s["switch_l"], ng=k, group="switch"))
            if tag != "B":
                add(Device(f"MK{stage}{tag}", PMOS, dict(d=f"S{stage}{tag}", g=f"C{tag}", s="VDD", b="VDD"), **small))
    cell.stages = [Stage(f"gm{stage}", inputs, outputs,
                         tuple(f"M{stage}{side}{'' if tag == 'B' else tag}" for tag in tags for side in "AB"))
                   for stage, inputs, outputs in (("1", ("P", "N"), ("XP", "XN")), ("2", ("XP", "XN"), ("P", "N")))]

    # load each node pair with diode and cross slices on switched supplies
    for tag in tags:
        k = weight[tag]
        suffix = "" if tag == "B" else tag
        for stage, nodes in (("1", ("XP", "XN")), ("2", ("P", "N"))):
            supply = f"V{stage}{tag}"
            add(Device(f"MW{stage}{tag}", PMOS, dict(d=supply, g=on_p[tag], s="VDD", b="VDD"),
                       w=round(s["switch_p_w"] * k, 3), l=s["switch_l"], ng=k, group="switch"))
            if tag != "B":
                add(Device(f"MZ{stage}{tag}", NMOS, dict(d=supply, g=f"CN{tag}", s="VSS", b="VSS"), **small))
            for node, other in (nodes, nodes[::-1]):
                add(Device(f"MD{node}{suffix}", PMOS, dict(d=node, g=node, s=supply, b="VDD"),
                           w=round(s["diode_w"] * k, 3), l=s["load_l"], ng=k, group="cm"))
                add(Device(f"MX{node}{suffix}", PMOS, dict(d=node, g=other, s=supply, b="VDD"),
                           w=round(s["cross_w"] * k, 3), l=s["load_l"], ng=k, group="cm"))

    # fill C1 on the internal nodes
    if s["c1_w"] > 0:
        for node in ("XP", "XN"):
            add(Device(f"C1{node[1]}", CMIM, dict(plus=node, minus="VSS"), w=s["c1_w"], l=s["c1_l"], group="c1"))

    # mirror IBIAS into the port sources
    bias = dict(w=round(s["bias_finger_w"] * s["bias_ng"], 3), l=s["bias_l"], ng=s["bias_ng"], group="bias")
    add(Device("MR", NMOS, dict(d="IBIAS", g="IBIAS", s="VSS", b="VSS"), **bias))
    if s["source_ng"]:
        add(Device("MR2", NMOS, dict(d="VBP", g="IBIAS", s="VSS", b="VSS"), **bias))
        add(Device("MPM", PMOS, dict(d="VBP", g="VBP", s="VDD", b="VDD"),
                   w=round(s["mirror_finger_w"] * s["mirror_ng"], 3), l=s["source_l"], ng=s["mirror_ng"], group="bias"))
        for node in ("P", "N"):
            add(Device(f"ML{node}", PMOS, dict(d=node, g="VBP", s="VDD", b="VDD"),
                       w=round(s["source_finger_w"] * s["source_ng"], 3), l=s["source_l"], ng=s["source_ng"],
                       group="loads"))
    return cell

