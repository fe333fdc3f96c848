"""Inverter-based (Nauta) FAI"""

import math
from pathlib import Path

import numpy as np

from .. import equations, tables
from . import Ladder
from ..blocks import CMIM, NMOS, PMOS, Block, Device, Stage
from ..sizing import Corrections, SizingError, mim_side, bisect, table_point as point

NAME = "nauta"
TITLE = "inverter-based (Nauta) transconductor"

PINS = ("P", "N", "XP", "XN", "VDD", "VSS", "IBIAS", "C0", "C1", "C2")

# the DAC's slices in units of the reference: a base that is always on, and C0 to C2 adding 3, 6 and 12
# units, so that C = 111 carries exactly 1.75 times C = 000
REFERENCE_UNITS = 28
BASE_UNITS = 28
BIT_UNITS = (3, 6, 12)
MIDDLE_CODE = 4
IBIAS_UA = 50.0

# inverter lengths: the NMOS at 0.18 um has a lower threshold than at 0.13 um, which the stack needs more
# than the last fF per mS; the PMOS is fastest at the shortest length
INVERTER_N_L = 0.18
INVERTER_P_L = 0.13
FINGER_UM = 2.0

# the NMOS runs at this multiple of the PMOS current density; the stack sets the scale of both
DENSITY_RATIO = 1.5
DENSITY_LIMITS = (0.5e-6, 60e-6)

# the header runs wide and weakly inverted, at this current density at C = 100 at tt, so that its
# saturation voltage stays near the floor of the kit's model
HEADER_L = 0.3
HEADER_DENSITY = 1.2e-6
HEADER_FINGER_UM = 8.0
DIODE_FINGERS = 8

# the header is aimed this far above its saturation voltage at slow_hot and C = 111, plus the rail's
# movement at the design swing; the inverters themselves have room to spare
MARGIN_AIM_V = 0.06
RAIL_RIPPLE_V = 0.02

# common-mode loop gain aimed at tt, inside the window where the closing loop settles
CM_LOOP_AIM = 0.27

# the cross-coupled inverters are wider than the self-loaded ones by enough to cancel this share of the
# node's gds; the rest is left so that go1 stays positive at every corner
GDS_CANCEL = 0.5

# the cell's own resonance (L with C2 / 2) must lie above this share of the target frequency; under it
# fai_ac finds no inductive band to fit
FSR_FLOOR = 1 / 3

# C1 keeps the internal swing per side under this peak at the design swing
INTERNAL_PEAK_V = 0.15
DEFAULT_SWING_MVPP = 500.0

# the DAC and its mirrors
DAC_L = 1.0
DAC_FINGER_UM = 1.0

# PMOS sources on P and N carry the VCO pair's DC current, mirrored from IBIAS
SOURCE_L = 0.5
SOURCE_GM_ID = 8.0
SOURCE_FINGER_UM = 2.0
SOURCE_REFERENCE_UNITS = 28

# steering switches, one finger a DAC unit; the base slice has an always-on copy, so that every slice
# sees the same drop
SWITCH_W = 1.0
SWITCH_L = 0.13

# the coarse path's units a code
LADDER = Ladder(BASE_UNITS, BIT_UNITS)
units, codes, slices = LADDER.units, LADDER.codes, LADDER.slices


def vgs_at(table, l_um, density, vds=None, finger=FINGER_UM, what="device"):
    """Vgs of a device at a current per um of width, with Vds fixed or (None) equal to Vgs"""
    low, high = max(table.vgs[0], table.vds[0]), min(table.vgs[-1], table.vds[-1])
    finger = min(max(finger, table.fingers[0]), table.fingers[-1])
    try:
        table.inside(l_um, low, high if vds is None else vds, finger)
    except tables.TableError as error:
        raise SizingError(f"the {what} lies outside the tables ({error})") from None

    # sample and invert the current
    grid = np.linspace(low, high, 1101)
    drain = grid if vds is None else np.full_like(grid, vds)
    points = np.column_stack([np.full_like(grid, finger), np.full_like(grid, l_um), drain, grid])
    log_current = table.columns["id_a_per_um"](points)
    if not log_current[0] <= math.log(density) <= log_current[-1]:
        raise SizingError(f"the {what} cannot carry {density * 1e6:.3g} uA/um at L = {l_um} um inside the tables")
    return float(np.interp(math.log(density), log_current, grid))


def gm_id_vgs(table, l_um, gm_id, vds, what):
    try:
        return table.vgs_for(l_um, gm_id, vds, SOURCE_FINGER_UM)
    except tables.TableError as error:
        raise SizingError(f"the {what} finds no bias at gm/ID {gm_id:g} ({error})") from None


def corner_kit(tab, corner):
    """The tables of another corner from the folder of the given ones"""
    if tab.corner == corner:
        return tab
    try:
        return tables.load(Path(tab.nmos.path).parent, corner)
    except tables.TableError as error:
        raise SizingError(f"the stack is checked at {corner}, whose tables are missing ({error})") from None


def stack(kit, density_n, density_p, density_h, vdd):
    """Operating point of a self-biased inverter on its rail under the header, at given current densities"""
    vm = vgs_at(kit.nmos, INVERTER_N_L, density_n, what="inverter NMOS")
    vsg = vgs_at(kit.pmos, INVERTER_P_L, density_p, what="inverter PMOS")
    rail = vm + vsg
    vsd_h = vdd - rail
    if vsd_h <= kit.pmos.vds[0]:
        return dict(vm=vm, vsg=vsg, rail=rail, vsd_h=vsd_h, vsg_h=math.nan, vdsat_h=math.nan, margin_h=-math.inf)
    vsg_h = vgs_at(kit.pmos, HEADER_L, density_h, vsd_h, HEADER_FINGER_UM, "header")
    header = point(kit.pmos, HEADER_L, vsg_h, vsd_h, HEADER_FINGER_UM, "header")
    return dict(vm=vm, vsg=vsg, rail=rail, vsd_h=vsd_h, vsg_h=vsg_h, vdsat_h=header["vdsat"],
                margin_h=vsd_h - header["vdsat"])


def densest_stack(slow, vdd):
    """The largest inverter current density whose stack leaves the header its margin at slow_hot and C = 111"""
    top = units(2 ** len(BIT_UNITS) - 1) / units(MIDDLE_CODE)
    need = MARGIN_AIM_V + RAIL_RIPPLE_V

    def margin(density_n):
        s = stack(slow, top * density_n, top * density_n / DENSITY_RATIO, top * HEADER_DENSITY, vdd)
        return s["margin_h"]

    low, high = DENSITY_LIMITS
    if margin(low) < need:
        s = stack(slow, top * low, top * low / DENSITY_RATIO, top * HEADER_DENSITY, vdd)
        raise SizingError(f"at {vdd:g} V the inverter stack needs {s['rail']:.3f} V at slow_hot and C = 111 even at "
                          f"{low * 1e6:g} uA/um, which leaves the header {s['vsd_h'] * 1e3:.0f} mV, not its "
                          f"saturation voltage plus the {need * 1e3:.0f} mV it is aimed at")
    if margin(high) >= need:
        return high
    return bisect(lambda d: need - margin(d), low, high)


def inverter(n, p, vm, vsg, density_n, density_p):
    """Table points and per-A figures of one inverter at its trip point"""
    a = point(n, INVERTER_N_L, vm, vm, FINGER_UM, "inverter NMOS")
    b = point(p, INVERTER_P_L, vsg, vsg, FINGER_UM, "inverter PMOS")

    # express capacitances per A
    def per_a(key):
        return (a[key] / density_n + b[key] / density_p) * 1e-15

    return dict(n=a, p=b, gm=a["gm_id"] + b["gm_id"], gm_n=a["gm_id"], gds=a["gds_id"] + b["gds_id"],
                gds_n=a["gds_id"], cgg=per_a("cgg_ff_per_um"), cdd=per_a("cdd_ff_per_um"),
                cgd=per_a("cgd_ff_per_um"))


def common_mode_share(inv, loop_aim):
    """Width of the self-loaded plus cross-coupled inverters of a node, over a main inverter's width, for
    a loop gain aim: each stage's common-mode gm is its NMOS gm alone, because the header holds the sum
    of the PMOS currents, and the node's common-mode load is the NMOS of its two extra inverters"""
    stage = math.sqrt(loop_aim)
    return (inv["gm_n"] / stage - inv["gds_n"]) / (inv["gm_n"] + inv["gds_n"])


def design(target, tab, corrections=None, progress=None):
    """One sizing of the cell from the tables; returns the record"""
    c = corrections or Corrections()
    n, p = tab.nmos, tab.pmos
    vdd = target.vdd
    swing = target.swing_mvpp or DEFAULT_SWING_MVPP
    v_port = swing * 0.25e-3
    omega = 2 * math.pi * target.f_ghz * 1e9
    c_tank = target.load_ff * 1e-15
    sink = target.port_sink_ma * 1e-3
    mid, top, low = units(MIDDLE_CODE), units(2 ** len(BIT_UNITS) - 1), units(0)

    # fit the stack at slow_hot
    slow = corner_kit(tab, "slow_hot")
    density_n = densest_stack(slow, vdd)
    density_p = density_n / DENSITY_RATIO
    s = stack(tab, density_n, density_p, HEADER_DENSITY, vdd)
    s_slow = stack(slow, density_n * top / mid, density_p * top / mid, HEADER_DENSITY * top / mid, vdd)
    inv = inverter(n, p, s["vm"], s["vsg"], density_n, density_p)

    # split the common-mode inverters
    loop_aim = CM_LOOP_AIM / c.cm_loop
    share = common_mode_share(inv, loop_aim)
    skew = GDS_CANCEL * (1 + share) * inv["gds"] / inv["gm"]
    self_scale, cross_scale = (share - skew) / 2, (share + skew) / 2
    if self_scale <= 0:
        raise SizingError(f"a loop gain aim of {loop_aim:.3f} leaves no self-loaded inverter")

    # size until C1 and go1 settle
    c1_floor = c_tank * (v_port / INTERNAL_PEAK_V) ** 2
    c1, go1 = max(c1_floor, target.c1_ff * 1e-15), 0.0
    for _ in range(80):
        l_aim = equations.inductance_for_resonance(omega, c_tank * 0.5, go1, c1) if target.resonate \
            else target.l_nh * 1e-9
        g = equations.stage_gm_for(l_aim / c.l_equation, c1) / c.gm
        i = 2 * g / inv["gm"]

        # add up one internal node
        cgd2 = 2 * inv["cgd"]
        parts = dict(main_drain=inv["cdd"] * i, main_gate=inv["cgg"] * i,
                     self_loaded=(inv["cgg"] + inv["cdd"] - cgd2) * self_scale * i,
                     cross=(inv["cgg"] + inv["cdd"] + cgd2) * cross_scale * i)
        c_parasitic = sum(parts.values()) * c.c_parasitic
        c1_next = max(c1_floor, c_parasitic)
        go = (inv["gds"] * (1 + share) - inv["gm"] * (cross_scale - self_scale)) * i * c.go
        done = abs(c1_next / c1 - 1) < 1e-6 and abs(go - go1) <= 1e-6 * abs(go)
        c1, go1 = c1_next, go
        if done:
            break
    else:
        raise SizingError(f"C1 did not settle: it reached {c1 * 1e15:.0f} fF against {target.c1_ff:g} fF")
    if go1 <= 0:
        raise SizingError(f"the cross-coupled inverters leave go1 at {go1 * 1e3:.3f} mS, so the node would latch")

    # draw the inverters
    w_n, w_p = i / density_n, i / density_p
    ng_n, ng_p = max(1, round(w_n / FINGER_UM)), max(1, round(w_p / FINGER_UM))
    rail_current = 2 * (1 + share) * i

    # mirror IBIAS into the slices
    reference = IBIAS_UA * 1e-6 / (REFERENCE_UNITS * DAC_FINGER_UM)
    vgs_r = vgs_at(n, DAC_L, reference, None, DAC_FINGER_UM, "DAC reference")
    vsg_d = vgs_at(p, HEADER_L, HEADER_DENSITY, None, HEADER_FINGER_UM, "header diode")

    def slice_gain(vds):
        return point(n, DAC_L, vgs_r, vds, DAC_FINGER_UM, "DAC slice")["id_a_per_um"] / reference

    # find the slices' drain voltage
    bp = vdd - vsg_d
    unit = reference * DAC_FINGER_UM

    def switch_excess(vd):
        return point(n, SWITCH_L, vdd - vd, bp - vd, SWITCH_W, "switch")["id_a_per_um"] * SWITCH_W \
            - unit * slice_gain(vd)

    v_slice = bisect(lambda vd: -switch_excess(vd), 0.2, bp - n.vds[0])

    # mirror the DAC into the headers
    i_dac = IBIAS_UA * 1e-6 * mid / REFERENCE_UNITS * slice_gain(v_slice)
    diode_w = i_dac / HEADER_DENSITY
    header = point(p, HEADER_L, vsg_d, s["vsd_h"], HEADER_FINGER_UM, "header")
    diode = point(p, HEADER_L, vsg_d, vsg_d, HEADER_FINGER_UM, "header diode")
    ratio = rail_current / i_dac * diode["id_a_per_um"] / header["id_a_per_um"]
    header_ng = max(1, round(ratio * DIODE_FINGERS))
    header_w = diode_w * ratio

    # mirror IBIAS into the port sources
    vsd_source = vdd - s["vm"]
    vsg_source = gm_id_vgs(p, SOURCE_L, SOURCE_GM_ID, vsd_source, "port source")
    source = point(p, SOURCE_L, vsg_source, vsd_source, SOURCE_FINGER_UM, "port source")
    source_diode = point(p, SOURCE_L, vsg_source, vsg_source, SOURCE_FINGER_UM, "port source diode")
    i_source_ref = IBIAS_UA * 1e-6 * SOURCE_REFERENCE_UNITS / REFERENCE_UNITS * slice_gain(vdd - vsg_source)
    source_ratio = sink / i_source_ref * source_diode["id_a_per_um"] / source["id_a_per_um"] if sink > 0 else 0.0
    w_source_diode = i_source_ref / source_diode["id_a_per_um"]
    source_diode_ng = max(1, round(w_source_diode / SOURCE_FINGER_UM))
    w_source = w_source_diode * source_ratio
    source_ng = max(1, round(source_diode_ng * source_ratio))

    # add the port sources
    c2 = c_parasitic + source["cdd_ff_per_um"] * w_source * 1e-15
    go2 = go1 + source["gds_id"] * sink
    mim = mim_side((c1 - c_parasitic) * 1e15, tab)

    # refuse a cell resonating too low
    l_model = equations.inductance(c1, g * c.gm, g * c.gm)
    fsr = 1 / (2 * math.pi * math.sqrt(l_model * c2 / 2))
    if fsr < FSR_FLOOR * target.f_ghz * 1e9:
        raise SizingError(f"the inverters put {c2 * 1e15:.0f} fF on each port, which resonates the "
                          f"{l_model * 1e9:.3g} nH at {fsr * 1e-9:.2f} GHz, under {FSR_FLOOR:.2g} of the "
                          f"{target.f_ghz:g} GHz target, so the port is no inductor there")

    # predict the codes and headroom
    levels = [2 * i * units(k) / mid * 1e3 for k in codes()]
    v_internal = v_port * math.sqrt(c_tank / c1)
    headroom = dict(header=s["margin_h"], header_slow_111=s_slow["margin_h"],
                    inverter_n=s["vm"] - v_internal - inv["n"]["vdsat"],
                    inverter_p=s["vsg"] - v_internal - inv["p"]["vdsat"],
                    port_source=vsd_source - v_port - source["vdsat"])
    dac_ua = IBIAS_UA * (REFERENCE_UNITS + sum(w for _, w in slices()) + SOURCE_REFERENCE_UNITS) / REFERENCE_UNITS
    idd = rail_current * 2 + 2 * sink + dac_ua * 1e-6

    devices = dict(topology=NAME, inverter_n_l=INVERTER_N_L, inverter_p_l=INVERTER_P_L,
                   main_n_w=round(w_n, 3), main_n_ng=ng_n, main_p_w=round(w_p, 3), main_p_ng=ng_p,
                   self_scale=round(self_scale, 4), cross_scale=round(cross_scale, 4),
                   header_w=round(header_w, 3), header_ng=header_ng, header_l=HEADER_L,
                   diode_w=round(diode_w, 3), diode_ng=DIODE_FINGERS,
                   dac_l=DAC_L, dac_finger_w=DAC_FINGER_UM, reference_units=REFERENCE_UNITS,
                   base_units=BASE_UNITS, bit_units=list(BIT_UNITS),
                   source_w=round(w_source, 3), source_ng=source_ng, source_diode_w=round(w_source_diode, 3),
                   source_diode_ng=source_diode_ng, source_l=SOURCE_L, source_reference_units=SOURCE_REFERENCE_UNITS,
                   switch_w=SWITCH_W, switch_l=SWITCH_L, c1_w=mim, c1_l=mim)
    predicted = dict(l_nh=l_model * 1e9, l_aim_nh=l_aim * 1e9, gm1_ms=g * c.gm * 1e3, gm2_ms=g * c.gm * 1e3,
                     c1_ff=c1 * 1e15, c1_parasitic_ff=c_parasitic * 1e15, c2_ff=c2 * 1e15, go1_ms=go1 * 1e3,
                     go2_ms=go2 * 1e3, q=omega * c1 / go1, fsr_ghz=fsr * 1e-9, cm_loop_aim=loop_aim,
                     inverter_current_ma=i * 1e3, rail_current_ma=rail_current * 1e3,
                     stage_current_ma=levels[MIDDLE_CODE], stage_current_000_ma=levels[0],
                     stage_current_111_ma=levels[-1], idd_ma=idd * 1e3, idd_111_ma=(idd + 2 * rail_current
                                                                                   * (top / mid - 1)) * 1e3,
                     density_n_ua_per_um=density_n * 1e6, density_p_ua_per_um=density_p * 1e6,
                     gm_id_n=inv["n"]["gm_id"], gm_id_p=inv["p"]["gm_id"], vnode_v=s["vm"], vsg_v=s["vsg"],
                     vrail_v=s["rail"], vrail_slow_111_v=s_slow["rail"], vsg_header_v=s["vsg_h"],
                     internal_peak_v=v_internal, common_mode_share=share,
                     **{f"c_{k}_ff": v * c.c_parasitic * 1e15 for k, v in parts.items()},
                     **{f"headroom_{k}_v": v for k, v in headroom.items()})
    predicted = {k: float(v) for k, v in predicted.items()}
    if progress:
        progress(f"  tables: stage gm {g * c.gm * 1e3:.3f} mS, inverter {i * 1e3:.3f} mA at "
                 f"{density_n * 1e6:.2f}/{density_p * 1e6:.2f} uA/um, nodes {s['vm']:.3f} V, rail {s['rail']:.3f} V "
                 f"({s_slow['rail']:.3f} V at slow_hot C = 111), C1 {c1 * 1e15:.1f} fF, common-mode inverters "
                 f"{self_scale:.3f} + {cross_scale:.3f}, go1 {go1 * 1e3:.3f} mS")
    return dict(devices=devices, bias=dict(ibias_ua=IBIAS_UA),
                code=dict(span=top / low, levels=levels), predicted=predicted)


def block(record):
    """The cell of a record"""
    s = record["devices"]
    cell = Block("fai", PINS, source=record.get("source", ""))
    add = cell.devices.append

    # place the main inverters, gm1 crossed
    wiring = [("1A", "XN", "P", "S1"), ("1B", "XP", "N", "S1"), ("2A", "P", "XP", "S2"), ("2B", "N", "XN", "S2")]
    for tag, out, gate, rail in wiring:
        add(Device(f"M{tag}", NMOS, dict(d=out, g=gate, s="VSS", b="VSS"), w=s["main_n_w"], l=s["inverter_n_l"],
                   ng=s["main_n_ng"], group=f"gm{tag[0]}"))
        add(Device(f"MP{tag}", PMOS, dict(d=out, g=gate, s=rail, b=rail), w=s["main_p_w"], l=s["inverter_p_l"],
                   ng=s["main_p_ng"], group=f"gm{tag[0]}"))
    cell.stages = [Stage("gm1", ("P", "N"), ("XP", "XN"), ("M1A", "M1B")),
                   Stage("gm2", ("XP", "XN"), ("P", "N"), ("M2A", "M2B"))]

    # load each node pair
    # Sharing the rail makes the self-loaded inverters the diode side of the next stage's NMOS, so every
    # NMOS current follows the header and the code, and the header holds the sum of the PMOS currents, so
    # only the NMOS carry common-mode current.
    for rail, nodes in (("S1", ("XP", "XN")), ("S2", ("P", "N"))):
        for node, other in (nodes, nodes[::-1]):
            for kind, gate, scale in (("S", node, s["self_scale"]), ("X", other, s["cross_scale"])):
                add(Device(f"MN{kind}{node}", NMOS, dict(d=node, g=gate, s="VSS", b="VSS"),
                           w=round(s["main_n_w"] * scale, 3), l=s["inverter_n_l"],
                           ng=max(1, round(s["main_n_ng"] * scale)), group="cm"))
                add(Device(f"MP{kind}{node}", PMOS, dict(d=node, g=gate, s=rail, b=rail),
                           w=round(s["main_p_w"] * scale, 3), l=s["inverter_p_l"],
                           ng=max(1, round(s["main_p_ng"] * scale)), group="cm"))

    # starve each rail
    for rail in ("S1", "S2"):
        add(Device(f"MH{rail[1]}", PMOS, dict(d=rail, g="BP", s="VDD", b="VDD"), w=s["header_w"], l=s["header_l"],
                   ng=s["header_ng"], group="header"))
    add(Device("MHD", PMOS, dict(d="BP", g="BP", s="VDD", b="VDD"), w=s["diode_w"], l=s["header_l"],
               ng=s["diode_ng"], group="header"))

    # fill C1 on the internal nodes
    if s["c1_w"] > 0:
        for node in ("XP", "XN"):
            add(Device(f"CM{node}", CMIM, dict(plus=node, minus="VSS"), w=s["c1_w"], l=s["c1_l"], group="c1"))

    # steer the DAC slices
    # Steering keeps every slice in saturation at every code. The NMOS switch passes a slice to the diode
    # while its bit is high and the PMOS switch dumps it into VDD while it is low, so no inverted bits are
    # needed; only the switches sit in triode.
    finger = s["dac_finger_w"]
    add(Device("MR", NMOS, dict(d="IBIAS", g="IBIAS", s="VSS", b="VSS"), w=round(finger * s["reference_units"], 3),
               l=s["dac_l"], ng=s["reference_units"], group="dac"))
    for tag, weight in [("B", s["base_units"])] + [(str(k), w) for k, w in enumerate(s["bit_units"])]:
        add(Device(f"MD{tag}", NMOS, dict(d=f"D{tag}", g="IBIAS", s="VSS", b="VSS"), w=round(finger * weight, 3),
                   l=s["dac_l"], ng=weight, group="dac"))
        gate = "VDD" if tag == "B" else f"C{tag}"
        add(Device(f"MSN{tag}", NMOS, dict(d="BP", g=gate, s=f"D{tag}", b="VSS"),
                   w=round(s["switch_w"] * weight, 3), l=s["switch_l"], ng=weight, group="switch"))
        if tag != "B":
            add(Device(f"MSP{tag}", PMOS, dict(d=f"D{tag}", g=gate, s="VDD", b="VDD"),
                       w=round(s["switch_w"] * weight, 3), l=s["switch_l"], ng=weight, group="switch"))

    # mirror IBIAS into the port sources
    # The VCO pair's current comes from these sources and not through the headers, which keeps both rails
    # equal and the headers' Vsd at its full value.
    if s["source_w"] > 0:
        add(Device("MRS", NMOS, dict(d="BS", g="IBIAS", s="VSS", b="VSS"),
                   w=round(finger * s["source_reference_units"], 3), l=s["dac_l"], ng=s["source_reference_units"],
                   group="bias"))
        add(Device("MSD", PMOS, dict(d="BS", g="BS", s="VDD", b="VDD"), w=s["source_diode_w"], l=s["source_l"],
                   ng=s["source_diode_ng"], group="bias"))
        for node in ("P", "N"):
            add(Device(f"ML{node}", PMOS, dict(d=node, g="BS", s="VDD", b="VDD"), w=s["source_w"], l=s["source_l"],
                       ng=s["source_ng"], group="bias"))
    return cell
