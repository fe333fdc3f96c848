"""Table-driven FAI sizer"""

import json
import math
import shutil
import tempfile
import tomllib
from dataclasses import dataclass, asdict
from pathlib import Path

from . import blocks, equations, fai_ac, kit, tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path("build/tables")

# a common-mode loop gain of 0.3 at tt stays under 1 at slow_hot
CM_LOOP_TARGET = 0.30

# the devices may put more than the asked C1 on a node, and then C1 grows with the gm; past this
# factor the cell is out of its depth
C1_GROWTH_LIMIT = 3.0

MIM_MIN_UM = 1.64  # the TopMetal1 top plate sets this, not MIM.a
MAX_PASSES = 8
SETTLED_PCT = 1.0


class SizingError(ValueError):
    """A target the sizer refuses or cannot reach"""


@dataclass
class Target:
    l_nh: float
    f_ghz: float
    load_ff: float
    c1_ff: float = 0.0
    swing_mvpp: float | None = None
    vdd: float = 1.2
    coarse_span: float = 1.0
    supply_ma: float | None = None
    resonate: bool = False
    port_sink_ma: float = 0.0
    wiring_port_ff: float = 0.0
    wiring_c1_ff: float = 0.0
    centring: float = 1.0

    def __post_init__(self):
        names = ["l_nh", "f_ghz", "load_ff", "vdd", "coarse_span"]
        names += [name for name in ("swing_mvpp", "supply_ma") if getattr(self, name) is not None]
        for name in names:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{name} must be a number, not {value!r}")
            if value <= 0:
                raise SizingError(f"{name} must be positive, not {value}")
        if isinstance(self.c1_ff, bool) or not isinstance(self.c1_ff, (int, float)) or self.c1_ff < 0 \
                or not math.isfinite(self.c1_ff):
            raise SizingError(f"c1_ff must be zero (the load) or a positive number, not {self.c1_ff!r}")
        if self.c1_ff == 0:
            self.c1_ff = self.load_ff
        if self.f_ghz > 20:
            raise SizingError(f"f_ghz = {self.f_ghz} is beyond what sg13_lv devices can serve as an FAI (20 GHz at most)")
        if self.swing_mvpp is not None and self.swing_mvpp > 1000 * self.vdd:
            raise SizingError(f"swing_mvpp = {self.swing_mvpp} is more than the {self.vdd} V supply")
        if isinstance(self.port_sink_ma, bool) or not isinstance(self.port_sink_ma, (int, float)) \
                or not 0 <= self.port_sink_ma < 100:
            raise SizingError(f"port_sink_ma must be a number from 0 to 100, not {self.port_sink_ma!r}")
        if self.coarse_span < 1:
            raise SizingError(f"coarse_span = {self.coarse_span} must be 1 or more")
        for name in ("wiring_port_ff", "wiring_c1_ff"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1000:
                raise SizingError(f"{name} must be a capacitance from 0 to 1000 fF, not {value!r}")
        if isinstance(self.centring, bool) or not isinstance(self.centring, (int, float)) \
                or not 0.5 <= self.centring <= 2:
            raise SizingError(f"centring must be a frequency ratio from 0.5 to 2, not {self.centring!r}")


def target_from_design(path):
    """The VCO's FAI target from a design file: L resonates the tank at the frequency"""
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
        t = design["target"]
        f, tank = float(t["frequency_ghz"]), float(t["tank_ff"])
        swing, vdd = float(t["swing_mvpp"]), float(t["vdd"])
        span, supply = float(design["coarse"]["span"]), float(design["coarse"]["supply_ma"])
        pair_ma = float(design["pair"]["current_ma"])
    except FileNotFoundError:
        raise SizingError(f"no design file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a readable design file ({error})") from None
    if f <= 0 or tank <= 0:
        raise SizingError(f"{path}: frequency and tank capacitance must be positive")
    if pair_ma < 0:
        raise SizingError(f"{path}: the pair's current must be zero or positive, not {pair_ma}")
    l_nh = 1e9 / ((2 * math.pi * f * 1e9) ** 2 * tank * 0.5e-15)
    return Target(l_nh, f, tank, tank, swing, vdd, span, supply, resonate=True, port_sink_ma=pair_ma / 2,
                  **back_annotation(design.get("back_annotation"), path))


def back_annotation(section, path):
    """The tank-net and C1 wiring and the centring that a design file's [back_annotation] names, or none"""
    from . import annotate, centre
    if section is None:
        return {}
    try:
        wiring = ROOT / section["wiring"]
        centring = ROOT / section["centring"] if "centring" in section else None
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path}: [back_annotation] must name the wiring table ({error})") from None

    # take the centring as 1 until a table is named, which the first pass measures
    try:
        _, summary = annotate.read(wiring)
        ratio = 1.0 if centring is None else centre.centring(centring)
    except (annotate.AnnotationError, centre.CentringError) as error:
        raise SizingError(f"{path}: {error}") from None
    return dict(wiring_port_ff=summary["tank_ff"], wiring_c1_ff=summary["c1_ff"], centring=ratio)


def topology_from_design(path):
    """The FAI topology that a design file names under [fai]"""
    path = Path(path)
    try:
        name = tomllib.loads(path.read_text())["fai"]["topology"]
    except FileNotFoundError:
        raise SizingError(f"no design file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: not a readable design file ({error})") from None
    known = [cell for cell, _ in cells()]
    if name not in known:
        raise SizingError(f"{path}: [fai] topology '{name}' is not a cell the sizer knows "
                          f"({', '.join(known)})")
    return name


@dataclass
class Corrections:
    """Measured over predicted, from the last fit; all 1 on the first pass"""
    gm: float = 1.0
    l_equation: float = 1.0
    c_parasitic: float = 1.0
    cm_loop: float = 1.0
    go: float = 1.0


def mim_side(c_ff, tab):
    """Side of a square cap_cmim of c_ff, or 0 where it is under the kit's smallest"""
    if c_ff < tab.cmim_ff(MIM_MIN_UM):
        return 0.0
    a, b = tab.passives["cmim_ff_per_um2"], 4 * tab.passives["cmim_ff_per_um"]
    return round((-b + math.sqrt(b * b + 4 * a * c_ff)) / (2 * a), 2)


def bisect(function, low, high, count=60):
    """The root of a function that rises from low to high"""
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def table_point(table, l_um, vgs, vds, finger_um, what):
    """A table point at a finger width held to the table's range, or a SizingError that names the device"""
    finger_um = min(max(finger_um, table.fingers[0]), table.fingers[-1])
    try:
        return table.at(l_um, vgs, vds, finger_um)
    except tables.TableError as error:
        raise SizingError(f"the {what} lies outside the tables ({error})") from None


def check_supply(target, record, span=None):
    """Refuse a sizing whose cell passes the supply row at the highest coarse code"""
    if target.supply_ma is None:
        return
    top = record["predicted"]["idd_ma"] * (span or target.coarse_span)
    if top > target.supply_ma:
        raise SizingError(f"the sized FAI draws {top:.2f} mA at the highest coarse code "
                          f"(stage gm {record['predicted']['gm1_ms']:.2f} mS), over the {target.supply_ma:g} mA supply row")




def measure(record, folder, target, corner="tt"):
    """fai_ac at one corner on the netlist of a record, at the middle code of a cell that has one and with
    the target's port sinks"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    netlist = folder / "fai.spice"
    netlist.write_text(blocks.block(record).spice())
    l_goal = record["predicted"]["l_aim_nh"] * 1e-9
    code = fai_ac.middle_code(record)
    return fai_ac.run(header, netlist, record["bias"]["ibias_ua"] * 1e-6, folder / "fai_ac", target.f_ghz * 1e9, l_goal,
                      code=code, sink_a=target.port_sink_ma * 1e-3)


def cells():
    """The cells the sizer knows, in the order it tries them: name and design function"""
    from . import candidates, sizing_tailed
    known = [("tailed", sizing_tailed.design)]
    return known + [(name, lambda *a, name=name: candidates.module(name).design(*a)) for name in candidates.NAMES]


def first_design(target, tab, corrections, progress, only=None):
    """The first cell that reaches the target; the refusals of the earlier ones are printed"""
    known = cells()
    if only and only not in [name for name, _ in known]:
        raise SizingError(f"unknown cell '{only}': choose one of {', '.join(name for name, _ in known)}")
    refusals = []
    for name, function in known:
        if only and name != only:
            continue
        try:
            record = function(target, tab, corrections, progress)
        except SizingError as error:
            refusals.append(f"{name}: {error}")
            progress(f"  {name} cell refused: {error}")
            continue
        record["devices"].setdefault("topology", name)
        return name, record
    raise SizingError("no cell reaches the target; " + "; ".join(refusals))


def settled(record, r):
    """The fitted L is on its aim and the common-mode loop gain is where the cell wants it"""
    p = record["predicted"]
    l_err = 100 * (r["l_nh"] / p["l_aim_nh"] - 1)
    if p.get("cm_loop_aim") is None:
        loop_ok = r["cm_loop_gain"] < CM_LOOP_TARGET
    else:
        loop_ok = 0.8 * CM_LOOP_TARGET <= r["cm_loop_gain"] <= CM_LOOP_TARGET
    return abs(l_err) < SETTLED_PCT and loop_ok, l_err


def size(target, out=None, tables_dir=TABLES, fit=False, cell=None, progress=print):
    """Size from the tables; with fit, close on fai_ac at tt and report the first pass; return the record"""
    tab = tables_dir if isinstance(tables_dir, tables.Kit) else tables.load(tables_dir, "tt")
    swing = f"{target.swing_mvpp:g} mVpp" if target.swing_mvpp else "small-signal"
    progress(f"size-fai: L {target.l_nh:.4g} nH at {target.f_ghz:.4g} GHz, load {target.load_ff:g} fF, "
             f"C1 {target.c1_ff:g} fF, swing {swing}, tables of {tab.corner}")
    corrections = Corrections()
    name, record = first_design(target, tab, corrections, progress, cell)
    if not fit:
        check_supply(target, record)
    passes = []
    if fit:
        work = Path(tempfile.mkdtemp(prefix="rigyro-size-"))
        try:
            for step in range(1, MAX_PASSES + 1):
                r = measure(record, work / f"pass{step}", target)
                p = record["predicted"]
                done, l_err = settled(record, r)
                passes.append(dict(l_nh=r["l_nh"], l_aim_nh=p["l_aim_nh"], l_err_pct=l_err, gm1_ms=r["gm1_ms"],
                                   c1_ff=r["c1_ff"], cm_loop_gain=r["cm_loop_gain"], idd_ma=r["idd_ma"]))
                progress(f"  pass {step}: fitted L {r['l_nh']:.4g} nH against {p['l_aim_nh']:.4g} nH "
                         f"({l_err:+.2f}%), {r['l_nh'] / r['l_model_nh']:.3f} of the equation's, gm {r['gm1_ms']:.3f} mS, "
                         f"C1 {r['c1_ff']:.1f} fF, CM loop {r['cm_loop_gain']:.3f}, idd {r['idd_ma']:.2f} mA")
                if done:
                    break

                # fold the measured over predicted ratios into the next pass
                mim_ff = tab.cmim_ff(record["devices"]["c1_w"]) if record["devices"]["c1_w"] else 0.0
                corrections.gm *= (r["gm1_ms"] + r["gm2_ms"]) / 2 / p["gm1_ms"]
                # aim past the equation's own disagreement with the fit, which fai_ac reports as
                # l_model_err_pct, so that a wrong equation still leaves a cell at its target L
                corrections.l_equation = r["l_nh"] / r["l_model_nh"]
                corrections.c_parasitic *= (r["c1_ff"] - mim_ff) / p["c1_parasitic_ff"]
                corrections.go *= r["go1_ms"] / p["go1_ms"]
                if p.get("cm_loop_aim") is not None:
                    corrections.cm_loop = r["cm_loop_gain"] / p["cm_loop_aim"]
                _, record = first_design(target, tab, corrections, progress, name)
            else:
                raise SizingError(f"the sizing did not settle in {MAX_PASSES} passes; last L {r['l_nh']:.4g} nH "
                                  f"against {p['l_aim_nh']:.4g} nH, CM loop {r['cm_loop_gain']:.3f}")
        finally:
            shutil.rmtree(work, ignore_errors=True)
        record["fitted"] = {k: float(r[k]) for k in ("l_nh", "l_model_nh", "gm1_ms", "gm2_ms", "c1_ff", "c2_ff", "go1_ms",
                                                     "go2_ms", "q", "fsr_ghz", "cm_loop_gain", "idd_ma", "vcm_port_v",
                                                     "go1_c1_per_ns", "dc_conductance_ms")}
        record["first_pass"] = passes[0]
        check_supply(target, dict(predicted=dict(idd_ma=r["idd_ma"], gm1_ms=r["gm1_ms"])))
        if target.resonate:
            f = record["fitted"]
            # resonate the wired FAI with the wired tank, as the extracted VCO will
            whole = (f["c1_ff"] + target.wiring_c1_ff) / f["c1_ff"]
            f["lossy_resonance_ghz"] = equations.lossy_resonance(
                f["l_nh"] * whole * 1e-9, (target.load_ff + target.wiring_port_ff) * 0.5e-15, f["go1_ms"] * 1e-3,
                (f["c1_ff"] + target.wiring_c1_ff) * 1e-15) / (2 * math.pi) * 1e-9

    record.update(source=f"rigyro.sizing ({name} cell, tables at tt" + (", closed on fai_ac at tt)" if fit else ")"),
                  target=dict(asdict(target), l_nh=record["predicted"].get("l_whole_nh", record["predicted"]["l_aim_nh"]),
                              l_schematic_nh=record["predicted"]["l_aim_nh"], l_given_nh=target.l_nh),
                  tables=str(tab.nmos.path.parent), corrections=asdict(corrections), passes=passes)
    if out:
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1) + "\n")
        progress(f"size-fai: wrote {out}")
    return record
