"""Fine cap-bank unit"""

import math
from pathlib import Path

from . import kit
from .blocks import CMIM, NMOS, RPPD, Block, Device

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bank_ac.sp"
PINS = ("P", "N", "EN", "VSS")
F0 = 2.5e9
TANK_FF = 180.0
VCM = 0.9
FIGURES = ("c_off_port_ff", "c_off_diff_ff", "q_off", "c_on_port_ff", "c_on_diff_ff", "q_on", "c_step_port_ff",
           "v_switch_off", "v_switch_on")

# bound the smallest MIM
MIM_SIDE_MIN = 1.64

# Give every device one finger, so that the switch's drain and source have equal junctions and the two
# ports stay balanced; an even finger count would put the shared drain on one side only.
SWITCH_L = 0.13
PULLDOWN_W = 0.3
PULLDOWN_L = 0.13

# Keep the on unit's series resistance per port (half the switch) at 2% of the MIM's reactance, a Q of 50.
SWITCH_LOSS = 0.02

# Hold the off switch node through 50 kOhm, about five times the reactance of its 7 fF, for an off Q near 10.
# A longer rppd raises that Q, but its own capacitance grows with it (about 0.09 fF per kOhm at 0.5 um
# width), which raises the off capacitance and, for the same step, the MIM.
HOLD_W = 0.5
HOLD_OHM = 50e3

# Take the rppd's capacitance from the kit model, which puts half the body and head at each end.
RPPD_AREA_FF_PER_UM2 = 0.09
RPPD_EDGE_FF_PER_UM = 0.025
RPPD_HEAD_UM = 0.86

# Scale the tables' junction by drain area per um of width, because their eight fingers share drains and
# a one-finger device does not.
DRAIN_ONE_FINGER_UM = 0.34
DRAIN_SHARED_UM = 0.19


class BenchError(RuntimeError):
    """A bank bench run whose figures cannot be trusted"""


def unit(sizes):
    """One unit cell of the fine bank: a cap_cmim from each port to its switch node, an NMOS switch
    between the switch nodes, NMOS pull-downs that ground them when EN is high and rppd hold-offs that
    keep them at VSS when EN is low"""
    s = sizes
    block = Block("bank_unit", PINS, source=s.get("source", "rigyro.bank"))
    add = block.devices.append
    sides = (("P", "SP"), ("N", "SN"))

    # couple ports to switch nodes
    for port, node in sides:
        add(Device(f"C{port}", CMIM, dict(plus=port, minus=node), w=s["mim_side"], l=s["mim_side"], group="mim"))

    # join the switch nodes
    add(Device("MS", NMOS, dict(d="SP", g="EN", s="SN", b="VSS"), w=s["switch_w"], l=s["switch_l"], group="switch"))

    # ground switch nodes when on
    for port, node in sides:
        add(Device(f"MD{port}", NMOS, dict(d=node, g="EN", s="VSS", b="VSS"), w=s["pulldown_w"], l=s["pulldown_l"],
                   group="pulldown"))

    # hold switch nodes when off
    for port, node in sides:
        add(Device(f"RH{port}", RPPD, {"1": node, "2": "VSS", "bn": "VSS"}, w=s["hold_w"], l=s["hold_l"],
                   group="hold"))
    return block


def on_resistance_ohm_um(tab, vdd=1.2, finger_um=2.0):
    """Switch resistance times width at Vgs = vdd and a small Vds"""
    vds = float(tab.nmos.vds[0])
    return vds / tab.nmos.at(SWITCH_L, vdd, vds, clamp(finger_um, tab.nmos.fingers))["id_a_per_um"]


def clamp(value, axis):
    return min(max(value, float(axis[0])), float(axis[-1]))


def junction_ff(tab, w_um, l_um):
    """Drain capacitance of a one-finger NMOS that is off, with source and gate at AC ground"""
    # read the nearest zero-bias point
    table = tab.nmos
    point = table.at(l_um, float(table.vgs[0]), float(table.vds[0]), clamp(w_um, table.fingers))

    # scale junction to one finger
    junction = (point["cdd_ff_per_um"] - point["cgd_ff_per_um"]) * DRAIN_ONE_FINGER_UM / DRAIN_SHARED_UM
    return (point["cgd_ff_per_um"] + junction) * w_um


def rppd_ff(w_um, l_um):
    """Capacitance at one end of an rppd"""
    length = l_um + RPPD_HEAD_UM
    return RPPD_AREA_FF_PER_UM2 * length * w_um / 2 + RPPD_EDGE_FF_PER_UM * (length + w_um)


def hand(sizes, tab):
    """On, off and on-minus-off capacitance per port from the MIM and the switch node's capacitance"""
    s = sizes
    c_mim = tab.cmim_ff(s["mim_side"])
    c_switch = junction_ff(tab, s["switch_w"], s["switch_l"])
    c_pulldown = junction_ff(tab, s["pulldown_w"], s["pulldown_l"])
    c_hold = rppd_ff(s["hold_w"], s["hold_l"])
    c_node = c_switch + c_pulldown + c_hold
    c_off = c_mim * c_node / (c_mim + c_node)
    return dict(c_mim_ff=c_mim, c_switch_ff=c_switch, c_pulldown_ff=c_pulldown, c_hold_ff=c_hold, c_node_ff=c_node,
                c_on_port_ff=c_mim, c_off_port_ff=c_off, c_step_port_ff=c_mim - c_off)


def size_unit(tab, lsb_pct=1.2, tank_ff=TANK_FF, vdd=1.2):
    """Unit sizes whose on-minus-off capacitance per port gives lsb_pct of the frequency on a tank of
    tank_ff per port"""
    omega = 2 * math.pi * F0
    step_ff = 2 * tank_ff * lsb_pct / 100
    hold_l = round(tab.rppd_length(HOLD_W, HOLD_OHM), 2)
    p = tab.passives
    side = MIM_SIDE_MIN

    # settle switch and MIM together
    for _ in range(50):
        c_mim = tab.cmim_ff(side)
        switch_w = on_resistance_ohm_um(tab, vdd) * omega * c_mim * 1e-15 / (2 * SWITCH_LOSS)
        sizes = dict(mim_side=side, switch_w=switch_w, switch_l=SWITCH_L, pulldown_w=PULLDOWN_W,
                     pulldown_l=PULLDOWN_L, hold_w=HOLD_W, hold_l=hold_l)
        c_node = hand(sizes, tab)["c_node_ff"]

        # solve c_mim^2 / (c_mim + c_node) = step
        c_need = (step_ff + math.sqrt(step_ff ** 2 + 4 * step_ff * c_node)) / 2
        a, b = p["cmim_ff_per_um2"], 4 * p["cmim_ff_per_um"]
        new_side = max(MIM_SIDE_MIN, (-b + math.sqrt(b * b + 4 * a * c_need)) / (2 * a))
        if abs(new_side - side) < 1e-5:
            break
        side = new_side

    # round up to 10 nm
    sizes.update(mim_side=math.ceil(side * 100) / 100, switch_w=math.ceil(switch_w * 100) / 100,
                 source=f"rigyro.bank.size_unit at {tab.corner}, LSB {lsb_pct}% of {tank_ff:g} fF per port")
    return sizes


def deck(header, netlist, vcm=VCM, f0=F0):
    return kit.fill(DECK, HEADER=header, NETLIST=netlist, VCM=f"{vcm:.6g}", F0=f"{f0:.6g}")


def figures(values, log, where="the bank_ac run"):
    """The bench figures of one run, or an error that names what is missing"""
    if values.get("bank_ac_done") != 1:
        raise BenchError(f"the bank_ac deck stopped early; see {where}")
    out = {}
    for name in FIGURES:
        value = values.get(name)
        if value is None:
            printed = [line.strip() for line in log.split("\n") if line.strip().lower().startswith(f"{name} ")]
            reason = f"printed as '{printed[0]}'" if printed else "missing"
            raise BenchError(f"{name} is {reason}; see {where}")
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value} is not finite; see {where}")
        out[name] = value
    out["step_pct"] = 100 * out["c_step_port_ff"] / (2 * TANK_FF)
    return out


def measure(block_netlist, corner, folder, vcm=VCM):
    """Run the unit's .ac bench at one corner; block_netlist is the unit's subcircuit text"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # write header and netlist
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    netlist = folder / "bank_unit.spice"
    netlist.write_text(block_netlist)

    # run and read the figures
    log, values = kit.ngspice(deck(header.resolve(), netlist.resolve(), vcm), folder, "bank_ac")
    return figures(values, log, folder / "bank_ac.log")
