"""FAI operating-point and common-mode studies"""

from pathlib import Path

import numpy as np

from . import blocks, fai_ac
from .kit import fill, ngspice

ROOT = Path(__file__).resolve().parent.parent
OP_DECK = ROOT / "benches" / "fai_op.sp"
STEP_DECK = ROOT / "benches" / "fai_cmstep.sp"

# a saturated device keeps this much above its saturation voltage
SATURATION_MARGIN_V = 0.05

# a step response that rises past its final value by more than this share rings
OVERSHOOT_LIMIT = 0.05
SETTLE_BAND = 0.02


class StudyError(RuntimeError):
    """A study that could not be run or read"""


# devices of this group work in triode by design, so the saturation margins leave them out
SWITCH_GROUP = "switch"


def mos_devices(block, switches=True):
    """The MOS devices of a block with the probe path of each in a deck that names the cell X1"""
    return [(d.name, f"@n.x1.x{d.name.lower()}.n{d.model}") for d in block.devices
            if d.model in (blocks.NMOS, blocks.PMOS) and (switches or d.group != SWITCH_GROUP)]


def op_figures(block, header, netlist, ibias_a, folder, code=None, sink_a=0.0, names=("vds", "vdss", "ids")):
    """The named operating-point figures (magnitudes) of every MOS device, on a schematic netlist"""
    probes, devices = [], []
    for name, path in mos_devices(block):
        low = name.lower()
        probes += [f"let {low}_{figure} = abs({path}[{figure}])" for figure in names]
        probes.append("print " + " ".join(f"{low}_{figure}" for figure in names))
        devices.append(name)
    text = fill(OP_DECK, HEADER=Path(header).resolve(), NETLIST=Path(netlist).resolve(), IBIAS=f"{ibias_a:.6g}",
                PROBES="\n".join(probes), PINS=fai_ac.code_pins(code), CODE=fai_ac.code_sources(code),
                SINKS=fai_ac.port_sinks(("P", "N"), sink_a))
    _, values = ngspice(text, folder, "fai_op")
    if values.get("fai_op_done") != 1:
        raise StudyError(f"the operating point stopped early; see {Path(folder) / 'fai_op.log'}")
    out = {}
    for name in devices:
        try:
            out[name] = {figure: values[f"{name.lower()}_{figure}"] for figure in names}
        except KeyError as missing:
            raise StudyError(f"the operating point printed no {missing} for {name}") from None
    return out


def op_point(block, header, netlist, ibias_a, folder, code=None, sink_a=0.0):
    """Vds minus Vdsat (V) and drain current (A) of every MOS device at the operating point, on a
    schematic netlist"""
    figures = op_figures(block, header, netlist, ibias_a, folder, code, sink_a)
    analog = {name for name, _ in mos_devices(block, switches=False)}
    margins = {name: f["vds"] - f["vdss"] for name, f in figures.items() if name in analog}
    currents = {name: f["ids"] for name, f in figures.items()}
    return margins, currents


def op_margins(block, header, netlist, ibias_a, folder, code=None, sink_a=0.0):
    """Vds minus Vdsat of every MOS device at the operating point, in volts, on a schematic netlist"""
    return op_point(block, header, netlist, ibias_a, folder, code, sink_a)[0]


def stage_currents(block, currents):
    """Current of each gm stage, the sum over the devices that the block's stages name"""
    return {stage.name: sum(currents[name] for name in stage.devices) for stage in block.stages}


def saturation_faults(margins, limit=SATURATION_MARGIN_V):
    """Devices whose margin is under the limit, worst first"""
    return sorted(((m, name) for name, m in margins.items() if m < limit))


def read_step(path):
    path = Path(path)
    if not path.exists():
        raise StudyError(f"ngspice wrote no data file {path}")
    lines = path.read_text().split("\n")
    if lines[0].split()[1:] != ["vcm", "vdm"]:
        raise StudyError(f"{path}: unexpected columns {lines[0]!r}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise StudyError(f"{path}: an unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 20 or not np.all(np.isfinite(table)):
        raise StudyError(f"{path}: too few or unreadable rows")
    return table[:, 0], table[:, 1], table[:, 2]


def step_figures(t, v, t_step):
    """Overshoot and settling of a step response, from the value just before the step to the last tenth"""
    before = v[t < t_step]
    if len(before) < 2:
        raise StudyError("no samples before the step")
    start = before[-1]
    tail = v[t >= t[-1] - 0.1 * (t[-1] - t_step)]
    final = float(np.mean(tail))
    change = final - start
    if abs(change) < 1e-6:
        raise StudyError(f"the step moved the common mode by {change * 1e3:.4f} mV only, too little to judge")
    after = (v[t >= t_step] - start) / change
    overshoot = float(max(0.0, np.max(after) - 1))
    undershoot = float(max(0.0, -np.min(after)))
    outside = np.nonzero(np.abs(after - 1) > SETTLE_BAND)[0]
    times = t[t >= t_step]
    settle = float(times[outside[-1]] - t_step) if len(outside) else 0.0
    drift = float(np.ptp(tail) / abs(change))
    return dict(change_mv=change * 1e3, overshoot=overshoot, undershoot=undershoot, settle_ns=settle * 1e9, tail_ripple=drift)


def rings(figures):
    """A response rings when it overshoots, swings the wrong way first, or is still moving at the end"""
    return figures["overshoot"] > OVERSHOOT_LIMIT or figures["undershoot"] > OVERSHOOT_LIMIT or \
        figures["tail_ripple"] > SETTLE_BAND


def cm_step(header, netlist, ibias_a, folder, pair=("P", "N"), step_a=20e-6, t_step=2e-9, t_stop=12e-9, code=None,
            sink_a=0.0):
    """Transient of a common-mode current step into one node pair; returns the step figures"""
    folder = Path(folder)
    data = folder / "fai_cmstep.data"
    if data.exists():
        data.unlink()
    text = fill(STEP_DECK, HEADER=Path(header).resolve(), NETLIST=Path(netlist).resolve(), IBIAS=f"{ibias_a:.6g}",
                NODE_A=pair[0], NODE_B=pair[1], STEP=f"{step_a:.6g}", T_STEP=f"{t_step:.6g}",
                T_EDGE=f"{t_step + 20e-12:.6g}", T_STOP=f"{t_stop:.6g}", DATA=data.name, PINS=fai_ac.code_pins(code),
                CODE=fai_ac.code_sources(code), SINKS=fai_ac.port_sinks(("P", "N"), sink_a))
    _, values = ngspice(text, folder, "fai_cmstep")
    if values.get("fai_cmstep_done") != 1:
        raise StudyError(f"the step run stopped early; see {folder / 'fai_cmstep.log'}")
    t, vcm, vdm = read_step(data)
    figures = step_figures(t, vcm, t_step)
    figures["dm_peak_mv"] = float(np.max(np.abs(vdm)) * 1e3)
    return figures
