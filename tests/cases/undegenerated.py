"""Undegenerated pseudo-differential FAI"""

from rigyro.blocks import CMIM, NMOS, PMOS, Block, Device, Stage

# The review's case of a pseudo-differential stage without degeneration: a 13 um by 0.13 um pair device
# at about 0.3 mA, a diode and cross-coupled PMOS load carrying 65% of the node current at Vsg near
# 0.64 V, and current sources carrying the rest. The widths follow rigyro's tables at tt: 17.2 uA/um for
# the load at L = 0.13 um and Vsg 0.639 V, and 7.3 uA/um for the sources at L = 0.3 um.
RECORD = {"devices": dict(fingers=8, pair_w=13.0, pair_l=0.13, load_w=14.0, load_l=0.3, diode_w=5.28, cross_w=5.92,
                          cm_l=0.13, c1_w=0.0, c1_l=0.0),
          "bias": {"ibias_ua": 12.9}}


def block(record=RECORD):
    """Two plain NMOS pairs with their sources on VSS, gm1 crossed, PMOS sources mirrored from IBIAS and a
    diode plus cross-coupled PMOS load on every node"""
    s = record["devices"]
    k = s["fingers"]
    cell = Block("fai", ("P", "N", "XP", "XN", "VDD", "VSS", "IBIAS"))
    add = cell.devices.append

    # place both stages
    for tag, drain, gate in (("1A", "XN", "P"), ("1B", "XP", "N"), ("2A", "P", "XP"), ("2B", "N", "XN")):
        add(Device(f"M{tag}", NMOS, dict(d=drain, g=gate, s="VSS", b="VSS"), w=s["pair_w"], l=s["pair_l"], ng=k,
                   group=f"gm{tag[0]}"))
    cell.stages = [Stage("gm1", ("P", "N"), ("XP", "XN"), ("M1A", "M1B")),
                   Stage("gm2", ("XP", "XN"), ("P", "N"), ("M2A", "M2B"))]

    # fill C1 where asked
    if s["c1_w"] > 0:
        for node in ("XP", "XN"):
            add(Device(f"C1{node[1]}", CMIM, dict(plus=node, minus="VSS"), w=s["c1_w"], l=s["c1_l"], group="c1"))

    # load every node
    for node, other in (("P", "N"), ("N", "P"), ("XP", "XN"), ("XN", "XP")):
        add(Device(f"ML{node}", PMOS, dict(d=node, g="VBP", s="VDD", b="VDD"), w=s["load_w"], l=s["load_l"], ng=k,
                   group="loads"))
        add(Device(f"MD{node}", PMOS, dict(d=node, g=node, s="VDD", b="VDD"), w=s["diode_w"], l=s["cm_l"], ng=k,
                   group="cm"))
        add(Device(f"MX{node}", PMOS, dict(d=node, g=other, s="VDD", b="VDD"), w=s["cross_w"], l=s["cm_l"], ng=k,
                   group="cm"))

    # mirror IBIAS into one load finger
    finger = s["pair_w"] / k
    add(Device("MR", NMOS, dict(d="IBIAS", g="IBIAS", s="VSS", b="VSS"), w=finger, l=s["pair_l"], group="bias"))
    add(Device("MR2", NMOS, dict(d="VBP", g="IBIAS", s="VSS", b="VSS"), w=finger, l=s["pair_l"], group="bias"))
    add(Device("MPM", PMOS, dict(d="VBP", g="VBP", s="VDD", b="VDD"), w=s["load_w"] / k, l=s["load_l"], group="bias"))
    return cell
