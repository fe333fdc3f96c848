"""Tailed-pair FAI sizer"""

import math

from . import equations, sizing, tables
from .sizing import C1_GROWTH_LIMIT, Corrections, SizingError, bisect, mim_side

TOPOLOGY = "tailed"

# the pairs run at the shortest length, where gate and drain bring the least capacitance per mS
PAIR_L = 0.13
PAIR_GM_ID = 9.0

# a long tail has the low gds and Cgd/Cgg that keep the common-mode loop of the two stages under 0.3
TAIL_L = 0.5
TAIL_GM_ID = 12.0

LOAD_L = 0.13

# every device is aimed this far above its saturation voltage, so that 50 mV hold on the netlist
MARGIN_AIM_V = 0.06
SATURATION_MARGIN_V = 0.05

# one pair device must carry 1.5 times its peak signal current at the design swing
CURRENT_MARGIN = 1.5

# sense resistors from each node to the sense node, and a divider from there to VSS whose tap is the
# tail's gate; they are low so that the tap's pole on the tail's large gate stays near 40 MHz, where the
# bias lines take over, and the sense resistors load the difference by 1/SENSE_OHM
SENSE_OHM = 2.5e3
DIVIDER_OHM = 5e3

# an rppd between each PMOS diode and its bias line lets the line follow the common mode of its node
# pair through the sources' Cgd, which loads the common mode above the tap's pole and leaves the
# difference alone
LINE_OHM = 5e3

RPPD_W = 0.5
RPPD_MIN_L = 0.5

# the rppd model's own capacitance to the substrate, half at each end, and its head length
RPPD_AREA_FF_PER_UM2 = 0.09
RPPD_EDGE_FF_PER_UM = 0.025
RPPD_HEAD_UM = 0.86

# the cell draws fingers near 2 um and looks every device up at that finger width
FINGER_UM = 2.0


def finger_count(width):
    """An even finger count that keeps each finger near the tables' width"""
    return max(2, 2 * round(width / (2 * FINGER_UM)))


def drawn(width, count):
    return count * round(width / count, 2)


def rppd_end_ff(w_um, l_um):
    """Capacitance of one end of an rppd to the substrate"""
    length = l_um + RPPD_HEAD_UM
    return 0.5 * (RPPD_AREA_FF_PER_UM2 * w_um * length + RPPD_EDGE_FF_PER_UM * (length + w_um))


def rppd_body(tab, ohm):
    length = tab.rppd_length(RPPD_W, ohm)
    if length < RPPD_MIN_L:
        raise SizingError(f"an rppd of {ohm:.0f} Ohm is shorter than {RPPD_MIN_L} um at {RPPD_W} um wide")
    return round(length, 2)


def table_point(table, l_um, vgs, vds, what):
    return sizing.table_point(table, l_um, vgs, vds, FINGER_UM, what)


def tail_bias(n):
    """Vgs and Vds of a tail at its gm/ID, with Vds its saturation voltage plus the aimed margin"""
    vds = 0.2
    for _ in range(20):
        try:
            vgs = n.vgs_for(TAIL_L, TAIL_GM_ID, vds, FINGER_UM)
        except tables.TableError as error:
            raise SizingError(f"the tail finds no bias at gm/ID {TAIL_GM_ID:g} ({error})") from None
        vds = table_point(n, TAIL_L, vgs, vds, "tail")["vdsat"] + MARGIN_AIM_V
    return vgs, vds


def pair_bias(n, gm_id, v_tail):
    """Table Vgs of a pair device at gm/ID, and its Vgs over a source at v_tail, first order in the body effect"""
    vgs = 0.6
    for _ in range(20):
        try:
            vgs0 = n.vgs_for(PAIR_L, gm_id, vgs, FINGER_UM)
        except tables.TableError as error:
            raise SizingError(f"the pair finds no bias at gm/ID {gm_id:.3g} ({error})") from None
        point = table_point(n, PAIR_L, vgs0, vgs, "pair")
        vgs = vgs0 + point["gmb_id"] / point["gm_id"] * v_tail
    return vgs0, vgs


def load_bias(p, vsd, margin):
    """Vsg of a current source whose saturation voltage leaves margin at vsd, as dense as that allows"""
    def excess(vsg):
        return table_point(p, LOAD_L, vsg, vsd, "current source")["vdsat"] - (vsd - margin)

    low, high = max(p.vgs[0], 0.3), p.vgs[-1]
    if vsd < p.vds[0] or excess(low) > 0:
        floor = table_point(p, LOAD_L, low, max(vsd, p.vds[0]), "current source")["vdsat"]
        raise SizingError(f"the current sources have {vsd:.3f} V, short of their least saturation voltage "
                          f"{floor:.3f} V plus {margin * 1e3:.0f} mV")
    if excess(high) < 0:
        return high
    return bisect(excess, low, high)


def density_vgs(n, l_um, density, vds=None):
    """Vgs of an NMOS at a current per um of width and Vds (None: a diode)"""
    def excess(vgs):
        return table_point(n, l_um, vgs, vgs if vds is None else vds, "bias mirror")["id_a_per_um"] - density

    low, high = max(n.vgs[0], n.vds[0]), min(n.vgs[-1], n.vds[-1])
    return bisect(excess, low, high)


def design(target, tab, corrections=None, progress=None):
    """One sizing of the tailed cell from the tables; returns the record's devices, bias and predictions"""
    c = corrections or Corrections()
    n, p = tab.nmos, tab.pmos
    vdd = target.vdd
    vpk = target.swing_mvpp * 0.5e-3 if target.swing_mvpp is not None else 0.0
    l_target = target.l_nh * 1e-9
    omega = 2 * math.pi * target.f_ghz * 1e9
    c1_goal = target.c1_ff * 1e-15

    # lower the pair's gm/ID where the swing asks for more current
    gm_id = PAIR_GM_ID
    if vpk > 0:
        gm_id = min(gm_id, 2 / (CURRENT_MARGIN * vpk))

    # stack tail, pair and current source
    vgs_tail, v_tail = tail_bias(n)
    tail = table_point(n, TAIL_L, vgs_tail, v_tail, "tail")
    vgs0, vgs = pair_bias(n, gm_id, v_tail)
    pair = table_point(n, PAIR_L, vgs0, vgs, "pair")
    vnode = v_tail + vgs
    vsd = vdd - vnode
    vsg = load_bias(p, vsd, MARGIN_AIM_V + vpk / 2)
    load = table_point(p, LOAD_L, vsg, vsd, "current source")

    # refuse a stack without saturation margin
    headroom = dict(pair=vgs - vpk / 2 - pair["vdsat"], tail=v_tail - tail["vdsat"], load=vsd - vpk / 2 - load["vdsat"])
    short = {k: v for k, v in headroom.items() if v < SATURATION_MARGIN_V - 1e-6}
    if short:
        figures = ", ".join(f"{k} {v * 1e3:.0f} mV" for k, v in short.items())
        raise SizingError(f"at {vdd:g} V the stack of pair Vgs {vgs:.3f} V, tail Vds {v_tail:.3f} V and source Vsd "
                          f"{vsd:.3f} V leaves {figures} above saturation, under {SATURATION_MARGIN_V * 1e3:.0f} mV")

    # divide the sense node onto the tail's gate
    vsense = vnode * DIVIDER_OHM / (DIVIDER_OHM + SENSE_OHM / 2)
    i_sense = vsense / DIVIDER_OHM
    if vgs_tail >= vsense:
        raise SizingError(f"the tail needs {vgs_tail:.3f} V at its gate, above the {vsense:.3f} V of the sense node")
    sense_l = rppd_body(tab, SENSE_OHM)

    # size until C1 and go1 settle
    c1, go1 = c1_goal, 0.0
    for _ in range(60):
        l_aim = equations.inductance_for_resonance(omega, target.load_ff * 0.5e-15, go1, c1) \
            if target.resonate else l_target
        g = equations.stage_gm_for(l_aim / c.l_equation, c1) / c.gm
        i = 2 * g / gm_id
        w_pair = i / pair["id_a_per_um"]
        i_load = i + i_sense / 2
        w_load = i_load / load["id_a_per_um"]

        # add up one internal node, differential, with the tail node at AC ground
        parts = dict(pair_drain=pair["cdd_ff_per_um"] * w_pair, pair_gate=pair["cgg_ff_per_um"] * w_pair,
                     load=load["cdd_ff_per_um"] * w_load, sense=rppd_end_ff(RPPD_W, sense_l))
        c_parasitic = sum(parts.values()) * 1e-15 * c.c_parasitic
        c1_next = max(c1_goal, c_parasitic)
        go = (pair["gds_id"] * i + load["gds_id"] * i_load + 1 / SENSE_OHM) * c.go
        settled = abs(c1_next / c1 - 1) < 1e-5 and abs(go - go1) <= 1e-5 * go
        c1, go1 = c1_next, go
        if c1 > C1_GROWTH_LIMIT * c1_goal:
            raise SizingError(f"the devices alone put {c_parasitic * 1e15:.1f} fF on each internal node at a stage gm "
                              f"of {g * c.gm * 1e3:.2f} mS, more than {C1_GROWTH_LIMIT:g} times the {target.c1_ff:.4g} fF "
                              f"asked ({C1_GROWTH_LIMIT * target.c1_ff:.1f} fF), so the target is out of reach with "
                              f"this cell")
        if settled:
            break
    else:
        raise SizingError(f"C1 did not settle: it reached {c1 * 1e15:.0f} fF against {target.c1_ff:g} fF")

    # draw the devices
    pair_ng = finger_count(w_pair)
    load_ng = finger_count(w_load)
    i_tail = 2 * i
    w_tail = i_tail / tail["id_a_per_um"]
    tail_ng = finger_count(w_tail)
    bottom = DIVIDER_OHM * vgs_tail / vsense
    mim = mim_side((c1 - c_parasitic) * 1e15, tab)
    load_w = drawn(w_load, load_ng)
    pair_w = drawn(w_pair, pair_ng)

    # mirror IBIAS into one source finger
    diode = table_point(p, LOAD_L, vsg, vsg, "bias diode")
    i_finger = i_load / load_ng * diode["id_a_per_um"] / load["id_a_per_um"]
    finger = round(pair_w / pair_ng, 2)
    vgs_mirror = density_vgs(n, PAIR_L, i_finger / finger, vdd - vsg)
    ibias = table_point(n, PAIR_L, vgs_mirror, vgs_mirror, "bias diode")["id_a_per_um"] * finger

    devices = dict(topology=TOPOLOGY, fingers=load_ng, pair_w=pair_w, pair_l=PAIR_L, pair_ng=pair_ng,
                   tail_w=drawn(w_tail, tail_ng), tail_l=TAIL_L, tail_ng=tail_ng, load_w=load_w, load_l=LOAD_L,
                   sense_w=RPPD_W, sense_l=sense_l, divider_w=RPPD_W,
                   divider_top_l=rppd_body(tab, DIVIDER_OHM - bottom), divider_bottom_l=rppd_body(tab, bottom),
                   line_w=RPPD_W, line_l=rppd_body(tab, LINE_OHM), c1_w=mim, c1_l=mim)
    predicted = dict(l_nh=equations.inductance(c1, g * c.gm, g * c.gm) * 1e9, l_aim_nh=l_aim * 1e9,
                     gm1_ms=g * c.gm * 1e3, c1_ff=c1 * 1e15, c1_parasitic_ff=c_parasitic * 1e15,
                     c2_ff=c_parasitic * 1e15, go1_ms=go1 * 1e3, device_current_ma=i * 1e3,
                     load_current_ma=i_load * 1e3, tail_current_ma=i_tail * 1e3, sense_current_ma=i_sense * 1e3,
                     vnode_v=vnode, vtail_v=v_tail, vgs_pair_v=vgs, vgs_tail_v=vgs_tail, vsg_load_v=vsg,
                     vsense_v=vsense, gm_id_pair=gm_id, gds_tail_ms=tail["gds_id"] * i_tail * 1e3,
                     idd_ma=(4 * i_load + 3 * ibias) * 1e3, cm_loop_aim=None,
                     **{f"c_{k}_ff": v * c.c_parasitic for k, v in parts.items()},
                     **{f"headroom_{k}_v": v for k, v in headroom.items()})
    predicted = {k: v if v is None else float(v) for k, v in predicted.items()}
    if progress:
        progress(f"  tables: stage gm {g * 1e3:.3f} mS, device {i * 1e3:.3f} mA at gm/ID {gm_id:.2f}, "
                 f"nodes {vnode:.3f} V, tails {v_tail:.3f} V, C1 parasitic {c_parasitic * 1e15:.1f} fF, "
                 f"cap_cmim {mim:.2f} um, go1 {go1 * 1e3:.3f} mS")
    return dict(devices=devices, bias=dict(ibias_ua=round(ibias * 1e6, 3)), predicted=predicted)
