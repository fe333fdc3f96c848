"""Undegenerated pseudo-differential FAI"""

from rigyro import blocks

# The review's case of a pseudo-differential stage without degeneration: a 13 um by 0.13 um pair device
# at about 0.3 mA, a diode and cross-coupled PMOS load carrying 65% of the node current at Vsg near
# 0.64 V, and current sources carrying the rest. The widths follow rigyro's tables at tt: 17.2 uA/um for
# the load at L = 0.13 um and Vsg 0.639 V, and 7.3 uA/um for the sources at L = 0.3 um.
RECORD = {"devices": dict(fingers=8, pair_w=13.0, pair_l=0.13, rdeg_w=1.0, rdeg_l=1.0, load_w=14.0, load_l=0.3,
                          diode_w=5.28, cross_w=5.92, cm_l=0.13, c1_w=0.0, c1_l=0.0),
          "bias": {"ibias_ua": 12.9}}


def block(record=RECORD):
    """The first cell's description with its pair sources on VSS and no degeneration rppd"""
    cell = blocks.fai(record)
    for device in cell.devices:
        if device.model == blocks.NMOS and device.group in ("gm1", "gm2"):
            device.nets["s"] = "VSS"
    cell.devices = [d for d in cell.devices if not (d.model == blocks.RPPD and d.group in ("gm1", "gm2"))]
    return cell
