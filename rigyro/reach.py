"""Reach, coarse steps and centring after extraction"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import centre, kit, tank, trim

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "vco.spice"
STUDY = ROOT / "doc" / "mismatch_study.md"
REPORT = ROOT / "doc" / "extracted_rules.md"
WORK = ROOT / "build" / "runs" / "reach"
COMMAND = "python3 -m rigyro.reach"

# the top code must clear the target by this many sigmas of the mismatch study plus a fixed share, the lowest
# code must stay as far below it
SIGMAS = 3.5
FIXED_PCT = 2.0
TOP = (trim.COARSE_TOP, 0)
BOTTOM = (0, trim.FINE_TOP)
MIDDLE = centre.CODE


class ReachError(RuntimeError):
    """A reach run or input that gives no figure to judge"""


# inputs

def sigmas(path=STUDY, corners=tuple(kit.CORNERS)):
    """The frequency sigma (%) of each corner from the mismatch study's frequency table"""
    path = Path(path)
    if not path.exists():
        raise ReachError(f"no mismatch study {path}: run make mismatch first")
    found = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 4 or cells[0] not in corners:
            continue
        try:
            value = float(cells[3])
        except ValueError:
            raise ReachError(f"{path}: the sigma of {cells[0]} reads {cells[3]!r}, not a number") from None
        if cells[0] in found or not math.isfinite(value) or value <= 0:
            raise ReachError(f"{path}: {cells[0]} has a second or an unusable sigma ({cells[3]!r})")
        found[cells[0]] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReachError(f"{path}: no frequency sigma for {', '.join(missing)}")
    return found


# rules

def needed(sigma_pct):
    """The margin (%) that either end of the range must keep from the target"""
    return SIGMAS * sigma_pct + FIXED_PCT


def reach(corner, f_top, f_bottom, sigma_pct, target=trim.TARGET_HZ):
    """Both ends of one corner's range against the target: margins in % past what is needed"""
    for name, value in (("top", f_top), ("bottom", f_bottom)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ReachError(f"{corner}: the {name} code's frequency {value!r} is not a frequency")
    need = needed(sigma_pct)
    above = 100 * (f_top / target - 1)
    below = 100 * (1 - f_bottom / target)
    return dict(corner=corner, sigma_pct=sigma_pct, needed_pct=need, top_ghz=f_top / 1e9, bottom_ghz=f_bottom / 1e9,
                above_pct=above, below_pct=below, top_margin_pct=above - need, bottom_margin_pct=below - need,
                met=above >= need and below >= need)


def aimed(f_middle, target=trim.TARGET_HZ, limit_pct=centre.AIM_LIMIT_PCT):
    """The middle code at tt against the sizer's aim"""
    error = 100 * (f_middle / target - 1)
    return dict(middle_ghz=f_middle / 1e9, error_pct=error, limit_pct=limit_pct, met=abs(error) <= limit_pct)


def steps(table, corner, coarse=None):
    """Every coarse step of a run of coarse codes against the fine range of the code above, less the overlap"""
    found = tank.steps(table, corner, coarse)
    if not found:
        raise ReachError(f"{corner}: no coarse step among the codes {coarse}")
    worst = min(found, key=lambda step: step["margin"])
    return dict(corner=corner, steps=found, worst=worst, met=all(step["met"] for step in found))


# runs

def codes(corner, stepped=()):
    """The codes a corner needs: both ends, the middle at tt, and the stepped coarse codes at both fine ends"""
    wanted = [TOP, BOTTOM] + ([MIDDLE] if corner == centre.CORNER else [])
    wanted += [(coarse, fine) for coarse in stepped for fine in (0, trim.FINE_TOP)]
    return list(dict.fromkeys(wanted))


def corner_run(corner, netlist, folder, stepped, progress):
    """One corner's codes in one bench held open"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    found = {}
    with trim.Bench(header, netlist, folder / "bench") as bench:
        for coarse, fine in codes(corner, stepped):
            begun = time.monotonic()
            try:
                figures = trim.measure(coarse, fine, header, netlist, folder, bench=bench)
            except trim.TrimError as error:
                raise ReachError(f"{corner} {trim.label(coarse, fine)}: {error}") from None
            found[(coarse, fine)] = trim.frequency(figures["f_hz"], f"{corner} {trim.label(coarse, fine)}")
            progress(f"reach: {corner} {trim.label(coarse, fine)} {trim.ghz(found[(coarse, fine)])} "
                     f"({time.monotonic() - begun:.1f} s)")
    return found


def run(netlist=NETLIST, study=STUDY, corners=tuple(kit.CORNERS), stepped=(), jobs=2, work=WORK, progress=print):
    """Every rule at every corner on the extracted netlist, the coarse steps over the stepped codes"""
    stepped = tuple(stepped)
    if stepped and stepped != tuple(range(stepped[0], stepped[-1] + 1)):
        raise ReachError(f"the stepped coarse codes {stepped} are not a run of neighbours")
    netlist = Path(netlist)
    if not netlist.exists():
        raise ReachError(f"no extracted netlist {netlist}: run make extracted first")
    spread = sigmas(study, corners)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner: pool.submit(corner_run, corner, netlist.resolve(), Path(work) / corner, stepped, progress)
                   for corner in corners}
        table = {corner: future.result() for corner, future in futures.items()}
    result = dict(netlist=netlist, stepped=stepped, table=table,
                  reach=[reach(corner, table[corner][TOP], table[corner][BOTTOM], spread[corner]) for corner in corners])
    if centre.CORNER in corners:
        result["aim"] = aimed(table[centre.CORNER][MIDDLE])
    if stepped:
        result["steps"] = [steps(table, corner, stepped) for corner in corners]
    return result


# report

def verdict(met):
    return "met" if met else "missed"


def lines(result):
    """The printed rules, one line each"""
    out = [f"reach {r['corner']}: top {r['top_ghz']:.4f} GHz ({r['above_pct']:+.2f}%), bottom {r['bottom_ghz']:.4f} GHz "
           f"({-r['below_pct']:+.2f}%), needed {r['needed_pct']:.2f}% (sigma {r['sigma_pct']:.2f}%), margins "
           f"{r['top_margin_pct']:+.2f}% and {r['bottom_margin_pct']:+.2f}%: {verdict(r['met'])}" for r in result["reach"]]
    if "aim" in result:
        a = result["aim"]
        out.append(f"aim tt: middle code {a['middle_ghz']:.4f} GHz, {a['error_pct']:+.2f}% from the aim (limit "
                   f"{a['limit_pct']:g}%): {verdict(a['met'])}")
    for s in result.get("steps", []):
        w = s["worst"]
        out.append(f"coarse steps {s['corner']}: worst from C={w['lower']:0{trim.COARSE_BITS}b} to "
                   f"C={w['upper']:0{trim.COARSE_BITS}b}, step {100 * w['step']:.2f}% against a fine range of "
                   f"{100 * w['fine']:.2f}%, margin {100 * w['margin']:+.2f}%: {verdict(s['met'])}")
    return out


def report(result, command, seconds):
    """The generated page of the extracted rules"""
    named = kit.shown(result["netlist"])
    text = [f"*Generated by `{command}` (rigyro/reach.py). Run the command again rather than editing this file.*",
            "", "# Reach, centring and coarse steps after extraction", "",
            f"Every figure on this page comes from one run of `{command}` on {named}, which took {seconds:.0f} s. "
            "Each code is one transient of the trim bench (rigyro.trim) at the corner's models. The sigma of each "
            f"corner is the frequency sigma of the mismatch study (doc/mismatch_study.md), and each end of the range "
            f"must keep {SIGMAS:g} sigma + {FIXED_PCT:g}% from 2.5 GHz: the top code ({trim.label(*TOP)}) above it and "
            f"the lowest code ({trim.label(*BOTTOM)}) below it.", "",
            "## Reach", "", "| corner | sigma (%) | needed (%) | top (GHz) | above (%) | margin (%) | lowest (GHz) | "
            "below (%) | margin (%) | reach |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in result["reach"]:
        text.append(f"| {r['corner']} | {r['sigma_pct']:.2f} | {r['needed_pct']:.2f} | {r['top_ghz']:.4f} | "
                    f"{r['above_pct']:+.2f} | {r['top_margin_pct']:+.2f} | {r['bottom_ghz']:.4f} | "
                    f"{r['below_pct']:+.2f} | {r['bottom_margin_pct']:+.2f} | {verdict(r['met'])} |")
    if "aim" in result:
        a = result["aim"]
        text += ["", "## Middle code against the aim", "",
                 f"At tt the middle code ({trim.label(*MIDDLE)}) runs at {a['middle_ghz']:.4f} GHz, "
                 f"{a['error_pct']:+.2f}% from the sizer's aim of 2.5 GHz (limit {a['limit_pct']:g}%): "
                 f"{verdict(a['met'])}."]
    if result.get("steps"):
        text += ["", "## Coarse steps", "", "Each step at F = 0000 is taken against the fine range of the code above "
                 f"less {100 * tank.OVERLAP:g}%, both as fractions of the upper code's frequency.", "",
                 "| corner | worst step | step (%) | fine range (%) | margin (%) | steps |", "|---|---|---|---|---|---|"]
        for s in result["steps"]:
            w = s["worst"]
            text.append(f"| {s['corner']} | C={w['lower']:0{trim.COARSE_BITS}b} to C={w['upper']:0{trim.COARSE_BITS}b} | "
                        f"{100 * w['step']:.2f} | {100 * w['fine']:.2f} | {100 * w['margin']:+.2f} | "
                        f"{verdict(s['met'])} |")
        text += ["", "| corner | coarse | F = 0000 (GHz) | F = 1111 (GHz) |", "|---|---|---|---|"]
        for corner, found in result["table"].items():
            for coarse in result["stepped"]:
                text.append(f"| {corner} | {coarse:0{trim.COARSE_BITS}b} | {found[(coarse, 0)] / 1e9:.4f} | "
                            f"{found[(coarse, trim.FINE_TOP)] / 1e9:.4f} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="judge reach, centring and coarse steps on the "
                                     "extracted VCO at every corner")
    parser.add_argument("--full", action="store_true", help="measure every coarse code at both fine ends too")
    parser.add_argument("--lowest", type=int, help="measure the coarse codes up to this one at both fine ends")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once (default: 3)")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--write", action="store_true", help=f"write {kit.shown(REPORT)}")
    args = parser.parse_args(argv)
    stepped = range(trim.COARSE_TOP + 1) if args.full else range(args.lowest + 1) if args.lowest else ()
    command = COMMAND + " --full" * args.full + f" --lowest {args.lowest}" * bool(args.lowest) + f" --jobs {args.jobs}" + " --write"
    begun = time.monotonic()
    try:
        result = run(args.netlist, stepped=stepped, jobs=args.jobs,
                     progress=lambda text: print(text, file=sys.stderr, flush=True))
    except (ReachError, trim.TrimError, tank.TankError, kit.SimulationError) as error:
        print(f"reach: error: {error}", file=sys.stderr)
        return 1
    for line in lines(result):
        print(line)
    if args.write:
        REPORT.write_text(report(result, command, time.monotonic() - begun))
        print(f"reach: wrote {kit.shown(REPORT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
