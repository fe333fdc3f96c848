"""First FAI sizer"""

import json
import math
import shutil
import tempfile
import tomllib
from dataclasses import dataclass, asdict
from pathlib import Path

from . import blocks, equations, fai_ac, kit

# widths of the reference cell, which carries 640 uA in each pair device; the sizer scales every
# width with the device current and keeps these lengths
FINGERS = 8
PAIR_L = 0.2
LOAD_L = 0.3
CM_L = 0.13
REFERENCE_DEVICE_MA = 0.64
REFERENCE = dict(pair_w=32.0, rdeg_w=2.0, load_w=20.0, diode_w=24.0, cross_w=27.0)

# the PMOS current sources carry this share of a node's current and the common-mode load the rest;
# a larger share lifts the node voltage and weakens the common-mode load at slow_hot
LOAD_SHARE = 0.35
RDEG_L_START = 1.0

# the cross-coupled load is 12.5% wider than the diode, so it cancels part of the node loss
CROSS_TO_DIODE = 27.0 / 24.0

# a common-mode loop gain of 0.3 at tt stays under 1 at slow_hot (0.7 in the reference cell)
CM_LOOP_TARGET = 0.30

# one pair device must carry 1.5 times its peak signal current at the design swing
CURRENT_MARGIN = 1.5

MIM_MIN_UM = 1.64  # the TopMetal1 top plate sets this, not MIM.a
MIM_FF_PER_UM2 = 1.5
MIM_FF_PER_UM = 0.04
MAX_STEPS = 24


class SizingError(ValueError):
    """A target the sizer refuses or cannot reach"""


@dataclass
class Target:
    l_nh: float
    f_ghz: float
    load_ff: float
    c1_ff: float = 0.0
    swing_mvpp: float = 600.0
    vdd: float = 1.2
    coarse_span: float = 1.75
    supply_ma: float = 6.0
    resonate: bool = False

    def __post_init__(self):
        for name in ("l_nh", "f_ghz", "load_ff", "swing_mvpp", "vdd", "coarse_span", "supply_ma"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{name} must be a number, not {value!r}")
            if value <= 0:
                raise SizingError(f"{name} must be positive, not {value}")
        if not isinstance(self.c1_ff, (int, float)) or self.c1_ff < 0 or not math.isfinite(self.c1_ff):
            raise SizingError(f"c1_ff must be zero (the load) or a positive number, not {self.c1_ff!r}")
        if self.c1_ff == 0:
            self.c1_ff = self.load_ff
        if self.f_ghz > 20:
            raise SizingError(f"f_ghz = {self.f_ghz} is beyond what sg13_lv devices can serve as an FAI (20 GHz at most)")
        if self.coarse_span < 1:
            raise SizingError(f"coarse_span = {self.coarse_span} must be 1 or more")


def target_from_design(path):
    """The VCO's FAI target from a design file: L resonates the tank at the frequency"""
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
        t = design["target"]
        f, tank = float(t["frequency_ghz"]), float(t["tank_ff"])
        swing, vdd = float(t["swing_mvpp"]), float(t["vdd"])
        span, supply = float(design["coarse"]["span"]), float(design["coarse"]["supply_ma"])
    except FileNotFoundError:
        raise SizingError(f"no design file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a readable design file ({error})") from None
    if f <= 0 or tank <= 0:
        raise SizingError(f"{path}: frequency and tank capacitance must be positive")
    l_nh = 1e9 / ((2 * math.pi * f * 1e9) ** 2 * tank * 0.5e-15)
    return Target(l_nh, f, tank, tank, swing, vdd, span, supply, resonate=True)


def mim_ff(side_um):
    return MIM_FF_PER_UM2 * side_um ** 2 + MIM_FF_PER_UM * 4 * side_um


def mim_side(c_ff):
    """Side of a square cap_cmim of c_ff, or 0 where it is under the kit's smallest"""
    if c_ff < mim_ff(MIM_MIN_UM):
        return 0.0
    a, b = MIM_FF_PER_UM2, 4 * MIM_FF_PER_UM
    return round((-b + math.sqrt(b * b + 4 * a * c_ff)) / (2 * a), 2)


def devices(scale, rdeg_l, cm, mim):
    def fingers(width):
        return FINGERS * round(width / FINGERS, 2)
    return dict(fingers=FINGERS, pair_w=fingers(REFERENCE["pair_w"] * scale), pair_l=PAIR_L,
                rdeg_w=round(REFERENCE["rdeg_w"] * scale, 2), rdeg_l=round(rdeg_l, 2),
                load_w=fingers(REFERENCE["load_w"] * scale), load_l=LOAD_L,
                diode_w=fingers(REFERENCE["diode_w"] * scale * cm), cross_w=fingers(REFERENCE["diode_w"] * scale * cm * CROSS_TO_DIODE),
                cm_l=CM_L, c1_w=mim, c1_l=mim)


def check_supply(target):
    """Refuse a target whose gm stages alone would pass the supply row at the highest coarse code"""
    gm = equations.stage_gm_for(target.l_nh * 1e-9, target.c1_ff * 1e-15)
    i_device = CURRENT_MARGIN * gm * target.swing_mvpp * 0.5e-3
    top = 4 * i_device * target.coarse_span * 1e3
    if top > target.supply_ma:
        raise SizingError(f"the target needs {top:.2f} mA in the gm stages at the highest coarse code "
                          f"(stage gm {gm * 1e3:.2f} mS), over the {target.supply_ma:g} mA supply row")
    return gm, i_device


def size(target, out=None, progress=print):
    """Close the sizing on ngspice operating points and small-signal runs at tt; return the record"""
    _, i_goal = check_supply(target)
    omega = 2 * math.pi * target.f_ghz * 1e9
    r_goal = CURRENT_MARGIN * target.swing_mvpp * 0.5e-3
    l_goal = target.l_nh * 1e-9
    scale, rdeg_l, cm = i_goal / (REFERENCE_DEVICE_MA * 1e-3), RDEG_L_START, 1.0
    ibias = LOAD_SHARE * i_goal / FINGERS
    mim = mim_side(target.c1_ff * 0.3)
    progress(f"size-fai: L {target.l_nh:.3f} nH at {target.f_ghz:.3f} GHz, load {target.load_ff:g} fF, "
             f"C1 {target.c1_ff:g} fF, swing {target.swing_mvpp:g} mVpp")

    work = Path(tempfile.mkdtemp(prefix="rigyro-size-"))
    try:
        header = work / "header.spice"
        header.write_text(kit.header("tt"))
        for step in range(1, MAX_STEPS + 1):
            record = dict(devices=devices(scale, rdeg_l, cm, mim), bias=dict(ibias_ua=round(ibias * 1e6, 3)))
            netlist = work / "fai.spice"
            netlist.write_text(blocks.fai(record).spice())
            r = fai_ac.run(header, netlist, record["bias"]["ibias_ua"] * 1e-6, work / f"step{step}", omega / (2 * math.pi), l_goal)

            # stage figures of this step
            gm = (r["gm1_ms"] + r["gm2_ms"]) / 2e3
            c1 = r["c1_ff"] * 1e-15
            go1 = r["go1_ms"] * 1e-3
            i_device = (r["idd_ma"] * 1e-3 - 2 * record["bias"]["ibias_ua"] * 1e-6) / 4
            ratio = i_device / gm
            c1_parasitic = c1 - mim_ff(mim) * 1e-15 if mim else c1
            if target.resonate:
                l_goal = equations.inductance_for_resonance(omega, target.load_ff * 0.5e-15, go1, max(c1, 1e-18))
            progress(f"  step {step}: L {r['l_nh']:.2f} nH (aim {l_goal * 1e9:.2f}), stage gm {gm * 1e3:.3f} mS, "
                     f"C1 {r['c1_ff']:.1f} fF (parasitic {c1_parasitic * 1e15:.1f}), I/gm {ratio:.3f} V (aim {r_goal:.3f}), "
                     f"CM loop {r['cm_loop_gain']:.2f}, idd {r['idd_ma']:.2f} mA")

            # judge convergence on the fitted L
            l_err = r["l_nh"] * 1e-9 / l_goal - 1
            ratio_ok = 0 <= ratio / r_goal - 1 < 0.03
            loop_ok = 0.8 * CM_LOOP_TARGET <= r["cm_loop_gain"] <= CM_LOOP_TARGET
            c1_goal = max(target.c1_ff * 1e-15, c1_parasitic)
            mim_next = mim_side((c1_goal - c1_parasitic) * 1e15)
            if abs(l_err) < 0.01 and ratio_ok and loop_ok and abs(mim_next - mim) <= 0.05:
                break

            # move degeneration, common-mode load, C1 and scale
            rdeg_l *= (r_goal / ratio) ** 1.2
            rdeg_l = min(max(rdeg_l, 0.3), 4.0)
            if not loop_ok:
                cm *= math.sqrt(r["cm_loop_gain"] / (0.9 * CM_LOOP_TARGET))
            mim = mim_next
            scale *= (1 + l_err) ** 0.4 * (1 if mim else math.sqrt(c1_goal / c1))
            ibias = LOAD_SHARE * i_device * (1 + l_err) ** 0.4 / FINGERS
        else:
            raise SizingError(f"the sizing did not settle in {MAX_STEPS} steps; last L {r['l_nh']:.2f} nH against {l_goal * 1e9:.2f} nH")

        # check the supply row with the sized cell
        top = r["idd_ma"] * target.coarse_span
        if top > target.supply_ma:
            raise SizingError(f"the sized FAI draws {top:.2f} mA at the highest coarse code, over the {target.supply_ma:g} mA supply row")

        record.update(
            source="rigyro.sizing (first sizer, ngspice at tt)",
            target=dict(asdict(target), l_nh=l_goal * 1e9, l_given_nh=target.l_nh),
            predicted={k: r[k] for k in ("l_nh", "l_model_nh", "gm1_ms", "gm2_ms", "c1_ff", "c2_ff", "go1_ms", "go2_ms",
                                         "q", "fsr_ghz", "cm_loop_gain", "idd_ma", "vcm_port_v", "go1_c1_per_ns")},
            c1_parasitic_ff=c1_parasitic * 1e15,
            device_current_ma=i_device * 1e3,
            steps=step,
        )
        if target.resonate:
            record["predicted"]["lossy_resonance_ghz"] = equations.lossy_resonance(
                r["l_nh"] * 1e-9, target.load_ff * 0.5e-15, go1, c1) / (2 * math.pi) * 1e-9
        if out:
            out = Path(out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(record, indent=1) + "\n")
            progress(f"size-fai: wrote {out}")
        return record
    finally:
        shutil.rmtree(work, ignore_errors=True)
