"""FAI topology study"""

import argparse
import dataclasses
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, candidates, fai_ac, fai_large, fai_studies, fit, kit, sizing, tables
from .kit import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "vco.toml"
DOC = ROOT / "doc" / "fai_topologies.md"
RESULTS = Path("build") / "study" / "fai_topologies.json"
WORK = Path("build") / "runs" / "study"


# limits of the revision's rules; C2 keeps the 72 fF set as 40% of the first 180 fF tank
CM_LOOP_MAX = 0.5
MARGIN_MIN_V = 0.05
L_FUND_MAX_PCT = 10.0
CM_SHIFT_MAX_MV = 50.0
C2_MAX_FF = 72.0
FSR_MIN_GHZ = 4.0
SUPPLY_MAX_MA = 5.4 - 0.4
SPAN_TOLERANCE = 0.10


class StudyError(RuntimeError):
    """A study that could not be run or read"""


def target():
    """The VCO's FAI target of the design file, which holds the revision's design swing and the pair's
    current through the ports"""
    return sizing.target_from_design(DESIGN)


def sink_a():
    """The VCO pair's DC current out of each port that the design file asks, in amperes"""
    return target().port_sink_ma * 1e-3


def size(name, tables_dir, out, progress=print):
    """The sizing record of a candidate, closed on fai_ac at tt"""
    return sizing.size(target(), out=out, tables_dir=tables_dir, fit=True, cell=name, progress=progress)


def drive(record):
    """The port sink and design swing that a record was sized for, which every rule bench must carry"""
    sink = fai_ac.settings(record).sink
    try:
        swing = float(record["target"]["swing_mvpp"])
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"the sizing record gives no design swing ({error})") from None
    if sink <= 0 or swing <= 0:
        raise StudyError(f"the sizing record gives a port sink of {sink * 1e3:g} mA and a swing of {swing:g} mVpp; "
                         "both must be positive")
    return sink, swing


def measure_point(block, record, netlist, corner, code, folder):
    """Every figure of one corner and code: fai_ac, operating point, common-mode steps and the
    large-signal run, all with the port sinks"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    ibias = record["bias"]["ibias_ua"] * 1e-6
    f0 = record["target"]["f_ghz"] * 1e9
    sink, swing = drive(record)
    out = dict(corner=corner, code=None if code is None else str(code))
    small = fai_ac.run(header, netlist, ibias, folder / "ac", f0, code=code, sink_a=sink)
    for key in ("l_nh", "gm1_ms", "gm2_ms", "c1_ff", "c2_ff", "go1_ms", "q", "fsr_ghz", "cm_loop_gain", "idd_ma",
                "rs_ohm", "cp_ff", "vcm_port_v", "vcm_internal_v"):
        out[key] = small[key]
    out["fsr_hand_ghz"] = 1 / (2 * math.pi * math.sqrt(small["l_nh"] * 1e-9 * small["cp_ff"] * 1e-15)) * 1e-9
    margins, currents = fai_studies.op_point(block, header, netlist, ibias, folder / "op", code, sink)
    worst = min(margins, key=margins.get)
    out.update(op_margin_mv=margins[worst] * 1e3, op_margin_device=worst)
    out.update({f"stage_{k}_ma": v * 1e3 for k, v in fai_studies.stage_currents(block, currents).items()})
    rings = []
    for pair in (("P", "N"), ("XP", "XN")):
        step = fai_studies.cm_step(header, netlist, ibias, folder / f"step_{pair[0]}", pair, code=code, sink_a=sink)
        out[f"step_{pair[0]}_overshoot"] = step["overshoot"]
        if fai_studies.rings(step):
            rings.append(pair[0])
    out["step_rings"] = ",".join(rings)
    large = fai_large.run(header, netlist, ibias, folder / "large", f0, swing, small, code=code, sink_a=sink,
                          block=block)
    for key in ("l_fund_err_pct", "l_fund_nh", "vpp_mv", "cm_port_shift_mv", "cm_internal_shift_mv",
                "peak_margin_mv", "peak_margin_device"):
        out[key] = large[key]
    return out


def code_currents(block, record, netlist, corner, folder):
    """Stage currents (mA) and the least Vds - Vdsat (mV) at every code from the operating point"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    levels = []
    sink, _ = drive(record)
    bits = fai_ac.coarse_bits(record)
    for value in range(2 ** bits):
        code = fai_ac.Code(value, bits)
        margins, currents = fai_studies.op_point(block, header, netlist, record["bias"]["ibias_ua"] * 1e-6,
                                                 folder / f"code{code}", code, sink)
        stages = fai_studies.stage_currents(block, currents)
        least = min(margins, key=margins.get)
        levels.append(dict(code=str(code), op_margin_mv=margins[least] * 1e3, op_margin_device=least,
                           **{f"{k}_ma": v * 1e3 for k, v in stages.items()}))
    return levels


def study(name, tables_dir, work, jobs=1, progress=print):
    """Size one candidate and measure it at three corners and both extreme codes"""
    work = Path(work) / name
    record = size(name, tables_dir, work / f"{name}.json", progress)
    block = blocks.block(record)
    netlist = work / "fai.spice"
    netlist.write_text(block.spice())
    return measure(name, record, block, netlist, work, jobs, progress)


def measure(name, record, block, netlist, work, jobs=1, progress=print):
    """Measure a sized cell at three corners and both extreme codes, and its stage currents at every code"""
    work = Path(work)
    has_code = "code" in record
    codes = fai_ac.extreme_codes(record)
    points = [(corner, code) for corner in kit.CORNERS for code in codes]
    progress(f"study: {name}, {len(points)} points on {jobs} workers")
    start = time.monotonic()
    _, swing = drive(record)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure_point, block, record, netlist, corner, code,
                               work / f"{corner}_c{'x' if code is None else code.value}") for corner, code in points]
        if has_code:
            ladders = {corner: pool.submit(code_currents, block, record, netlist, corner, work / f"{corner}_codes")
                       for corner in kit.CORNERS}
        results = []
        for future in futures:
            results.append(future.result())
            r = results[-1]
            progress(f"  {name} {r['corner']} C={r['code']}: L {r['l_nh']:.2f} nH, CM loop {r['cm_loop_gain']:.3f}, "
                     f"C2 {r['c2_ff']:.1f} fF, fsr {r['fsr_ghz']:.2f} GHz, idd {r['idd_ma']:.2f} mA, "
                     f"L at {swing:g} mVpp {r['l_fund_err_pct']:.1f}% off, margins {r['op_margin_mv']:.0f} / "
                     f"{r['peak_margin_mv']:.0f} mV ({time.monotonic() - start:.0f} s)")
        ladder = {corner: future.result() for corner, future in ladders.items()} if has_code else {}
    return dict(name=name, title=title(name), record=dict(devices=record["devices"], bias=record["bias"],
                                                            code=record.get("code"), source=record.get("source"),
                                                            first_pass=record.get("first_pass"),
                                                            target=record.get("target")),
                points=results, ladder=ladder, netlist=str(netlist))


def title(name):
    if name == "tailed":
        return "lattice cell (tailed pairs)"
    return candidates.module(name).TITLE


# judging

def worst(points, key, pick=max, where=lambda point: True):
    """The worst value of a figure over the points that where selects, and the point that gave it"""
    chosen = [p for p in points if where(p)]
    if not chosen:
        raise StudyError(f"no point to judge {key} on")
    found = [p for p in chosen if key not in p or not isinstance(p[key], (int, float)) or not math.isfinite(p[key])]
    if found:
        raise StudyError(f"{key} is missing or not finite at {found[0]['corner']} C={found[0]['code']}")
    point = pick(chosen, key=lambda p: p[key])
    return point[key], point


def where_text(point):
    return f"{point['corner']}, C={'-' if point['code'] is None else point['code']}"


def judge(result):
    """One row a rule: rule, figure, limit, met, where"""
    points, rows = result["points"], []

    def row(rule, figure, limit, met, at, shortfall=None):
        # shortfall: how far past its limit a missed figure lies, as a share of the limit
        if shortfall is None:
            shortfall = 0.0 if met else 1.0
        rows.append(dict(rule=rule, figure=figure, limit=limit, met=bool(met), at=at, shortfall=max(0.0, shortfall)))

    def over(value, limit):
        return value / limit - 1

    def under(value, limit):
        return 1 - value / limit

    # common-mode loop gain and steps
    value, point = worst(points, "cm_loop_gain")
    ringing = [where_text(p) + " " + p["step_rings"] for p in points if p["step_rings"]]
    row("cm_loop_gain", f"{value:.3f}", f"at most {CM_LOOP_MAX}", value <= CM_LOOP_MAX, where_text(point),
        over(value, CM_LOOP_MAX))
    row("cm_step", "rings at " + "; ".join(ringing) if ringing else "no ringing", "no ringing of either node pair",
        not ringing, "every corner and code")

    # coarse path from the code ladder
    if result["ladder"]:
        planned = result["record"]["code"]["span"]
        texts, met = [], True
        for corner, ladder in result["ladder"].items():
            for stage in ("gm1", "gm2"):
                levels = [step[f"{stage}_ma"] for step in ladder]
                ratio = levels[-1] / levels[0]
                monotone = all(b > a for a, b in zip(levels, levels[1:]))
                met = met and monotone and abs(ratio / planned - 1) <= SPAN_TOLERANCE
                texts.append(f"{corner} {stage} {ratio:.2f}{'' if monotone else ' (not monotone)'}")
        row("coarse_path", "; ".join(texts), f"monotone, ratio within {SPAN_TOLERANCE:.0%} of the planned {planned:.2f}",
            met, f"three corners, {len(ladder)} codes")
    else:
        row("coarse_path", "no coarse code", "a coarse code sets the stage current", False, "-")

    # headroom at the operating point of every code, and at the swing peaks of the extreme codes
    op = points + [dict(step, corner=corner) for corner, ladder in result["ladder"].items() for step in ladder
                   if "op_margin_mv" in step]
    value, point = worst(op, "op_margin_mv", min)
    row("headroom_op", f"{value:.0f} mV on {point['op_margin_device']}", f"at least {MARGIN_MIN_V * 1e3:.0f} mV",
        value >= MARGIN_MIN_V * 1e3, where_text(point), under(value, MARGIN_MIN_V * 1e3))
    value, point = worst(points, "peak_margin_mv", min)
    row("headroom_peak", f"{value:.0f} mV on {point['peak_margin_device']}", f"at least {MARGIN_MIN_V * 1e3:.0f} mV",
        value >= MARGIN_MIN_V * 1e3, where_text(point), under(value, MARGIN_MIN_V * 1e3))

    # linear range at the design swing
    value, point = worst(points, "l_fund_err_pct")
    row("linear_range_l", f"{value:.1f} %", f"at most {L_FUND_MAX_PCT:g} %", value <= L_FUND_MAX_PCT, where_text(point),
        over(value, L_FUND_MAX_PCT))
    shifts = [dict(p, cm_shift_mv=max(abs(p["cm_port_shift_mv"]), abs(p["cm_internal_shift_mv"]))) for p in points]
    value, point = worst(shifts, "cm_shift_mv")
    row("linear_range_cm", f"{value:.1f} mV", f"at most {CM_SHIFT_MAX_MV:g} mV", value <= CM_SHIFT_MAX_MV,
        where_text(point), over(value, CM_SHIFT_MAX_MV))

    # port capacitance, self-resonance, Q and supply
    value, point = worst(points, "c2_ff", where=lambda p: p["corner"] == "tt")
    row("c2_ff", f"{value:.1f} fF", f"at most {C2_MAX_FF:g} fF at tt", value <= C2_MAX_FF, where_text(point),
        over(value, C2_MAX_FF))
    lowest = min(p["code"] for p in points) if points[0]["code"] is not None else None
    value, point = worst(points, "fsr_ghz", min, lambda p: p["corner"] == "slow_hot" and p["code"] == lowest)
    row("fsr_ghz", f"{value:.2f} GHz", f"at least {FSR_MIN_GHZ:g} GHz at slow_hot, lowest code", value >= FSR_MIN_GHZ,
        where_text(point), under(value, FSR_MIN_GHZ))
    value, point = worst(points, "q", min, lambda p: p["corner"] == "tt")
    row("q", f"{value:.2f}", "printed (stretch row at least 10)", True, where_text(point))
    highest = max(p["code"] for p in points) if points[0]["code"] is not None else None
    value, point = worst(points, "idd_ma", max, lambda p: p["corner"] == "fast_cold" and p["code"] == highest)
    row("supply", f"{value:.2f} mA", f"at most {SUPPLY_MAX_MA:g} mA at fast_cold, highest code",
        value <= SUPPLY_MAX_MA, where_text(point), over(value, SUPPLY_MAX_MA))
    return rows


def rules(record, work, jobs=1, progress=print):
    """The revision's rules on a sized cell, measured on its own netlist: the judged rows and the
    measurement they rest on"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    block = blocks.block(record)
    netlist = work / "fai.spice"
    netlist.write_text(block.spice())
    name = record["devices"]["topology"]
    result = measure(name, record, block, netlist, work, jobs, progress)
    return judge(result), result


def choose(judged):
    """The candidate that meets every rule, else the one with the fewest misses; ties go to the one whose
    misses lie nearest their limits, then to the lower supply"""
    def supply(name):
        return float(next(r["figure"].split()[0] for r in judged[name] if r["rule"] == "supply"))
    ranked = sorted(judged,
                    key=lambda name: (sum(not r["met"] for r in judged[name]),
                                      round(sum(r["shortfall"] for r in judged[name]), 6), supply(name)))
    if not ranked:
        raise StudyError("no candidate to choose from")
    return ranked[0]


# report

def write_doc(results, path, command):
    judged = {r["name"]: judge(r) for r in results}
    chosen = choose(judged)
    design = target()
    lines = [f"*Generated by `{command}` (rigyro/fai_study.py). Run the command again rather than editing this file.*",
             "", "# FAI topology study", "",
             "Every candidate of the revision is sized by rigyro from its own tables for the VCO's tank "
             f"(L at the lossy resonance of {design.load_ff:g} fF per port at {design.f_ghz:g} GHz, design swing "
             f"{design.swing_mvpp:g} mVpp) and "
             f"closed on fai_ac at tt at its middle code. Each is then measured at tt, slow_hot and fast_cold at its "
             f"lowest and highest coarse code, with {design.port_sink_ma:g} mA drawn out of each port for the VCO pair's current in every "
             "bench. Every figure below comes from the command in the first line, which writes its "
             f"raw figures to {RESULTS}.", ""]
    for result in results:
        name = result["name"]
        misses = [r["rule"] for r in judged[name] if not r["met"]]
        shortfall = sum(r["shortfall"] for r in judged[name])
        lines += [f"## {result['title']}", "",
                  f"`{name}`: {len(judged[name]) - len(misses)} of {len(judged[name])} rules met"
                  + (f", missed: {', '.join(misses)}, by {shortfall:.2f} of their limits in all." if misses else "."),
                  "",
                  "| rule | figure | limit | met | worst at |", "|---|---|---|---|---|"]
        for r in judged[name]:
            lines.append(f"| {r['rule']} | {r['figure']} | {r['limit']} | {'pass' if r['met'] else 'miss'} | {r['at']} |")
        lines += ["", "| corner | C | L (nH) | gm1 (mS) | C1 (fF) | C2 (fF) | fsr (GHz) | fsr from L and Cp (GHz) | "
                      "Q | CM loop | idd (mA) | gm1 stage (mA) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for p in result["points"]:
            code = "-" if p["code"] is None else p["code"]
            lines.append(f"| {p['corner']} | {code} | {p['l_nh']:.2f} | {p['gm1_ms']:.3f} | {p['c1_ff']:.1f} | "
                         f"{p['c2_ff']:.1f} | {p['fsr_ghz']:.2f} | {p['fsr_hand_ghz']:.2f} | {p['q']:.2f} | "
                         f"{p['cm_loop_gain']:.3f} | {p['idd_ma']:.2f} | {p['stage_gm1_ma']:.3f} |")
        lines.append("")
    miss = [r for r in judged[chosen] if not r["met"]]
    chosen_points = next(r["points"] for r in results if r["name"] == chosen)
    c2 = max(p["c2_ff"] for p in chosen_points if p["corner"] == "tt")
    lines += ["## Choice", "", f"The study chooses `{chosen}` ({title(chosen)}). "
              + ("It meets every rule." if not miss else
                 f"No candidate meets every rule. It misses the fewest ({len(miss)}), nearest to their limits, "
                 "and each miss stays a pending row with its figure: "
                 + "; ".join(f"{r['rule']} at {r['figure']}" for r in miss) + "."),
              "", f"Its port capacitance at tt is at most {c2:.1f} fF, which leaves {design.load_ff - c2:.1f} fF of the "
              f"{design.load_ff:g} fF tank per port for the pair, the bank and the load.", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return chosen, judged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rigyro.fai_study", description="run the FAI topology study")
    parser.add_argument("--candidates", default=",".join(candidates.NAMES))
    parser.add_argument("--tables", default=str(sizing.TABLES))
    parser.add_argument("--out", default=str(DOC))
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the usable cores)")
    args = parser.parse_args(argv)
    names = [n for n in args.candidates.split(",") if n]
    jobs = args.jobs or len(__import__("os").sched_getaffinity(0))
    command = "python3 -m rigyro.fai_study" + ("" if args.candidates == parser.get_default("candidates")
                                                else f" --candidates {args.candidates}")
    try:
        results = [study(name, args.tables, WORK, jobs) for name in names]
        RESULTS.parent.mkdir(parents=True, exist_ok=True)
        RESULTS.write_text(json.dumps(results, indent=1, default=float) + "\n")
        chosen, judged = write_doc(results, args.out, command)
    except (StudyError, sizing.SizingError, tables.TableError, SimulationError, fai_ac.BenchError, fit.FitError,
            fai_large.BenchError, fai_studies.StudyError, ValueError) as error:
        print(f"fai_study: error: {error}", file=sys.stderr)
        return 1
    for name in names:
        misses = [r["rule"] for r in judged[name] if not r["met"]]
        print(f"{name}: {len(misses)} misses" + (f" ({', '.join(misses)})" if misses else ""))
    print(f"chosen = {chosen}")
    print(f"fai_study: wrote {args.out} and {RESULTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
