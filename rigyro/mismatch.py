"""VCO mismatch study"""

import argparse
import json
import math
import re
import shlex
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import bank, blocks, fai_ac, fit, kit, trim, vco
from .kit import SimulationError, shown

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m rigyro.mismatch"
VCO_NETLIST = ROOT / "build" / "spice" / "vco.spice"
FAI_NETLIST = ROOT / "build" / "spice" / "fai.spice"
SIZING = ROOT / "build" / "sizing" / "fai.json"
VCO_RECORD = ROOT / "build" / "sizing" / "vco.json"
REPORT = ROOT / "doc" / "mismatch_study.md"
WORK = ROOT / "build" / "runs" / "mismatch"

# the first code that the trim search measures
CODE = (2 ** (trim.COARSE_BITS - 1), 0)

FIRST_SEED = 101
SAMPLES = 20
JOBS = 2
SIGMA_LIMIT_PCT = 1.5
RULE = "mismatch_sigma"
FIT_CORNER = "tt"
KIT_DEVICE = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)(\s|$)")


class StudyError(RuntimeError):
    pass


# statistics

def spread(samples, key):
    """Mean, sample sigma (n - 1), range and the sample farthest from the mean of one figure"""
    if len(samples) < 2:
        raise StudyError(f"{len(samples)} samples of {key}: at least 2 are needed for a sigma")
    seeds = [sample["seed"] for sample in samples]
    values = np.array([sample[key] for sample in samples], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise StudyError(f"a value of {key} is not a finite positive number: {values.tolist()}")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))

    # take the farthest from the mean, the lower seed on a tie
    worst = max(range(len(values)), key=lambda k: (abs(values[k] - mean), -seeds[k]))
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return dict(mean=mean, sigma=sigma, sigma_pct=100 * sigma / mean, low=float(values[low]), low_seed=seeds[low],
                high=float(values[high]), high_seed=seeds[high], worst_seed=seeds[worst],
                worst_pct=100 * (values[worst] / mean - 1))


def link(frequencies, inductances):
    """Correlation of frequency with L, the slope of ln f against ln L, and the frequency sigma that L
    alone would give, half its own"""
    f = np.asarray(frequencies, dtype=float)
    l = np.asarray(inductances, dtype=float)
    if len(f) != len(l) or len(f) < 3:
        raise StudyError(f"{len(f)} frequencies and {len(l)} inductances: a correlation needs 3 pairs or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l)) and np.all(f > 0) and np.all(l > 0)):
        raise StudyError("a frequency or inductance is not a finite positive number")
    if np.ptp(f) == 0 or np.ptp(l) == 0:
        raise StudyError("the frequency or the inductance does not vary, so the correlation is undefined")
    r = float(np.corrcoef(f, l)[0, 1])
    slope = float(np.polyfit(np.log(l), np.log(f), 1)[0])
    predicted = 100 * float(np.std(l, ddof=1) / np.mean(l)) / 2
    return dict(r=r, share=r * r, slope=slope, predicted_sigma_pct=predicted)


def met(sigma_pct, limit=SIGMA_LIMIT_PCT):
    return sigma_pct <= limit


# one sample

def vco_sample(corner, seed, netlist, folder):
    """Frequency, swing and supply current at the study's code, in a trim bench held open for this seed"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner, seed))
    with trim.Bench(header, netlist, folder / "bench") as bench:
        return trim.measure(*CODE, header, netlist, folder, bench=bench)


def fai_sample(seed, netlist, settings, folder):
    """The fai_ac figures of one seed at tt. The bench's port cell comes first in its deck, so it takes the
    draws of the FAI inside the VCO at the same seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(FIT_CORNER, seed))
    return fai_ac.run(header, netlist, settings.ibias, folder, settings.f0, settings.l_target, code=settings.code,
                      sink_a=settings.sink)


def positive(figures, names, where):
    for name in names:
        value = figures.get(name) if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{where}: no finite positive {name} in {figures!r}")


# the study

# mismatch of chosen groups only

def device_groups(sizing, vco_record):
    """The group, as cell.group, of every instance of the fai, bank_unit and vco cells, from their records"""
    try:
        fai_record = json.loads(Path(sizing).read_text())
        record = json.loads(Path(vco_record).read_text())
        cells = [blocks.block(fai_record), bank.unit(record["unit"]), vco.block(record)]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"the device groups need the records {sizing} and {vco_record} ({error})") from None
    return {(cell.name, f"X{device.name}"): f"{cell.name}.{device.group}" for cell in cells for device in cell.devices}


def draw_only(text, groups, keep):
    """A netlist whose kit devices draw their mismatch only where their group is kept, with mm_ok=0 on
    every other one"""
    unknown = set(keep) - set(groups.values())
    if unknown or not keep:
        raise StudyError(f"no group {', '.join(sorted(unknown)) or '(none given)'}: choose from "
                         f"{', '.join(sorted(set(groups.values())))}")
    cell, lines = None, []
    for line in text.split("\n"):
        opened = re.match(r"(?i)\.subckt\s+(\S+)", line)
        if opened:
            cell = opened.group(1)
        elif re.match(r"(?i)\.ends\b", line):
            cell = None
        elif cell and line.startswith("X") and KIT_DEVICE.search(line):
            name = line.split()[0]
            if (cell, name) not in groups:
                raise StudyError(f"{name} of the {cell} cell is in no group of the records")
            if groups[cell, name] not in keep:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def write_drawn(source, target, groups, keep):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise StudyError(f"the netlist {source} cannot be read ({error})") from None
    Path(target).write_text(draw_only(text, groups, keep))
    return Path(target)


def check_inputs(netlist, fai_netlist, sizing, corners, seeds, jobs):
    """The sizing record's bench settings, once every input is found readable"""
    for role, path, cell in (("netlist", netlist, "vco"), ("FAI netlist", fai_netlist, "fai")):
        if path is None:
            continue
        path = Path(path)
        if not path.is_file():
            raise StudyError(f"no {role} {path}: run make first")
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", path.read_text(errors="replace")):
            raise StudyError(f"{path} holds no .subckt {cell}")
    for corner in corners:
        try:
            kit.corner(corner)
        except ValueError as error:
            raise StudyError(str(error)) from None
    if not corners or len(set(corners)) != len(corners):
        raise StudyError(f"the corners {', '.join(corners) or '(none)'} must be given, each once")
    if len(seeds) < 2 or len(set(seeds)) != len(seeds) or min(seeds) < 1:
        raise StudyError(f"the seeds {seeds} must be 2 or more different whole numbers from 1")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"{jobs!r} workers: give at least 1")
    if fai_netlist is None:
        return None

    # read the bias, code and port sinks
    try:
        _, settings = fai_ac.load_sizing(sizing)
    except fai_ac.BenchError as error:
        raise StudyError(str(error)) from None
    if settings.code is None or settings.code.value != CODE[0] or settings.code.bits != trim.COARSE_BITS:
        raise StudyError(f"{sizing}: the record gives no coarse code of {trim.COARSE_BITS} bits, so the FAI cannot be "
                         f"set to C={CODE[0]:0{trim.COARSE_BITS}b}")
    return settings


def study(netlist=VCO_NETLIST, fai_netlist=FAI_NETLIST, sizing=SIZING, corners=tuple(kit.CORNERS),
          seeds=tuple(range(FIRST_SEED, FIRST_SEED + SAMPLES)), jobs=JOBS, progress=print, work=WORK,
          measure=None, fit_port=None, draw=None, vco_record=VCO_RECORD):
    """Every seed at every corner, and the FAI of every seed at tt where tt is among the corners, on jobs
    workers; the figures and their statistics. The first sample that fails stops the study. With draw, a set
    of cell.group names, only the devices of those groups draw their mismatch."""
    measure = measure or vco_sample
    fit_port = fit_port or fai_sample
    corners, seeds = list(corners), list(seeds)
    fitted = FIT_CORNER in corners and (not draw or any(group.startswith("fai.") for group in draw))
    settings = check_inputs(netlist, fai_netlist if fitted else None, sizing, corners, seeds, jobs)
    work = Path(work)
    begun = time.monotonic()
    named = dict(netlist=shown(netlist), fai_netlist=shown(fai_netlist) if fitted else None)

    # switch off the mismatch of every group not drawn
    if draw:
        groups = device_groups(sizing, vco_record)
        folder = work / "drawn"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = write_drawn(netlist, folder / "vco.spice", groups, draw)
        if fitted:
            fai_netlist = write_drawn(fai_netlist, folder / "fai.spice", groups, draw)

    # one task a sample, the transients first
    tasks = [("vco", corner, seed) for corner in corners for seed in seeds]
    tasks += [("fai", FIT_CORNER, seed) for seed in seeds] if fitted else []
    done = []

    def run(task):
        kind, corner, seed = task
        where = f"{corner} seed {seed}" + (" FAI" if kind == "fai" else "")
        started = time.monotonic()
        folder = work / corner / f"s{seed}"
        try:
            if kind == "vco":
                figures = measure(corner, seed, Path(netlist).resolve(), folder)
            else:
                figures = fit_port(seed, fai_netlist, settings, folder / "fai_ac")
        except (trim.TrimError, SimulationError, fai_ac.BenchError, fit.FitError, StudyError, OSError,
                ValueError) as error:
            raise StudyError(f"{where} ({trim.label(*CODE) if kind == 'vco' else trim.label(*CODE).split()[0]}): {error}") from None
        positive(figures, ("f_hz", "vpp_mv", "idd_ma") if kind == "vco" else ("l_nh",), where)
        if kind == "fai" and not 0 <= figures.get("fit_rms_pct", math.nan) < math.inf:
            raise StudyError(f"{where}: no fit error in {figures!r}")
        if kind == "vco" and figures["vpp_mv"] < trim.SWING_MIN_MV:
            raise StudyError(f"{where}: a swing of {figures['vpp_mv']:.1f} mVpp, under {trim.SWING_MIN_MV:g} mV: "
                             "no oscillation")
        seconds = time.monotonic() - started
        done.append(task)
        if kind == "vco":
            line = (f"{figures['f_hz'] / 1e9:.4f} GHz, {figures['vpp_mv']:.0f} mVpp, "
                    f"{figures['idd_ma']:.3f} mA")
        else:
            line = f"L = {figures['l_nh']:.3f} nH"
        progress(f"mismatch: [{len(done)}/{len(tasks)}] {where}: {line} ({seconds:.1f} s)")
        return figures

    progress(f"mismatch: {len(seeds)} seeds ({seeds[0]} to {seeds[-1]}) at {', '.join(corners)}, "
             f"{len(seeds) * len(corners)} transients and {len(seeds) if fitted else 0} FAI fits on {jobs} "
             f"worker{'s' * (jobs != 1)}")
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [pool.submit(run, task) for task in tasks]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception():
                raise future.exception()
        figures = [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # gather the figures by corner
    result = dict(command=COMMAND, **named, sizing=shown(sizing) if fitted else None, seeds=seeds, jobs=jobs,
                  limit_pct=SIGMA_LIMIT_PCT, corners={}, inductance=None, draw=sorted(draw) if draw else None)
    found = dict(zip(tasks, figures))
    for corner in corners:
        samples = [dict(seed=seed, f_hz=found["vco", corner, seed]["f_hz"], vpp_mv=found["vco", corner, seed]["vpp_mv"],
                        idd_ma=found["vco", corner, seed]["idd_ma"]) for seed in seeds]
        frequency = spread(samples, "f_hz")
        result["corners"][corner] = dict(samples=samples, frequency=frequency, swing=spread(samples, "vpp_mv"),
                                         supply=spread(samples, "idd_ma"), met=met(frequency["sigma_pct"]))

    # relate L to the frequency at tt
    if fitted:
        samples = [dict(seed=seed, l_nh=found["fai", FIT_CORNER, seed]["l_nh"],
                        fit_rms_pct=found["fai", FIT_CORNER, seed]["fit_rms_pct"]) for seed in seeds]
        relation = link([found["vco", FIT_CORNER, seed]["f_hz"] for seed in seeds], [s["l_nh"] for s in samples])
        result["inductance"] = dict(samples=samples, spread=spread(samples, "l_nh"), **relation)
    result["met"] = all(entry["met"] for entry in result["corners"].values())
    result["seconds"] = time.monotonic() - begun
    return result


# the report

def rule_lines(result):
    lines = []
    for corner, entry in result["corners"].items():
        lines.append(f"rule {RULE} {corner}: sigma = {entry['frequency']['sigma_pct']:.3f}% "
                     f"(limit {result['limit_pct']:g}%) {'met' if entry['met'] else 'missed'}")
    missed = [corner for corner, entry in result["corners"].items() if not entry["met"]]
    lines.append(f"rule {RULE}: " + ("met at every corner" if not missed else f"missed at {', '.join(missed)}"))
    return lines


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def format_report(result):
    """The study as a markdown page"""
    corners, seeds, inductance = result["corners"], result["seeds"], result["inductance"]
    command = result.get("command", COMMAND)
    limit = result["limit_pct"]
    missed = [corner for corner, entry in corners.items() if not entry["met"]]
    lines = [f"*Generated by `{command}` (rigyro/mismatch.py). Run the command again rather than editing this "
             "file.*", "", "# Mismatch study", "",
             "The frequency spread of the VCO under device mismatch must stay narrow enough at every corner for "
             "the fine code to trim every part. Each sample is the VCO at "
             f"{trim.label(*CODE)} on the schematic netlist {result['netlist']}, simulated by the trim bench of rigyro.trim "
             "with the kit's mismatch models at one corner and one seed. The same seeds are used at every corner, "
             "so a seed stands for one die at each corner."]
    if result.get("draw"):
        lines += ["", f"Only the devices of {words(result['draw'])} draw their mismatch here. Every other kit "
                  "device runs with mm_ok=0, which also leaves out its draws from the sequence, so a seed is not the "
                  "same die as in the full study."]
    if inductance:
        lines += ["", f"At {FIT_CORNER} the FAI of every seed is also fitted on its own by the small-signal bench of "
                  f"rigyro.fai_ac, on {result['fai_netlist']} at the bias, coarse code (C = {CODE[0]:0{trim.COARSE_BITS}b}) and port sinks of "
                  f"{result['sizing']}. The port bench's cell is placed first in that deck, because ngspice draws "
                  "the mismatch of each instance in netlist order. Its draws are then those of the FAI inside the "
                  "VCO at the same seed, and the fitted L belongs to the die whose frequency it is compared with."]

    # describe the run
    count = len(seeds) * len(corners)
    fits = len(seeds) if inductance else 0
    lines += ["", "## Run", "",
              f"Every figure on this page comes from one run of `{command}`. It simulated {len(seeds)} seeds "
              f"({seeds[0]} to {seeds[-1]}) at {words(corners)}, which makes {count} transients and {fits} FAI fits, "
              f"on {result['jobs']} workers in {result['seconds']:.0f} s."]
    if result["netlist"] == shown(VCO_NETLIST):
        lines[-1] += " The extracted netlist was not simulated."
    if not inductance:
        lines[-1] += f" No FAI was fitted, because {FIT_CORNER} was not among the corners."

    # tabulate the frequency
    lines += ["", "## Frequency", "",
              "| corner | samples | mean (GHz) | sigma (%) | min (GHz) | max (GHz) | worst seed | "
              f"worst from mean (%) | least swing (mVpp) | mean supply (mA) | {RULE} |", "|---" * 11 + "|"]
    for corner, entry in corners.items():
        f, swing, supply = entry["frequency"], entry["swing"], entry["supply"]
        lines.append(f"| {corner} | {len(entry['samples'])} | {f['mean'] / 1e9:.4f} | {f['sigma_pct']:.3f} | "
                     f"{f['low'] / 1e9:.4f} | {f['high'] / 1e9:.4f} | {f['worst_seed']} | {f['worst_pct']:+.2f} | "
                     f"{swing['low']:.0f} | {supply['mean']:.3f} | {'met' if entry['met'] else 'missed'} |")
    lines += ["", "The sigma is the sample standard deviation (n - 1) as a percentage of the corner's mean. The worst "
              "sample is the one farthest from that mean, and its column gives how far. The rule "
              f"{RULE} allows a sigma of at most {limit:g}% at every corner."]
    if missed:
        figures = [f"{corner} ({corners[corner]['frequency']['sigma_pct']:.2f}%)" for corner in missed]
        lines.append(f"The rule is missed at {words(figures)}, so the design does not meet it. The command still "
                     "exits with 0, because a missed rule is a result of the run and not an error of it.")
    else:
        lines.append("The rule is met at every corner.")

    # relate L to the frequency
    if inductance:
        spread_l = inductance["spread"]
        measured = corners[FIT_CORNER]["frequency"]["sigma_pct"]
        lines += ["", f"## Inductance at {FIT_CORNER}", "",
                  "| samples | mean L (nH) | sigma (%) | min (nH) | max (nH) | worst seed | worst from mean (%) | "
                  "largest fit error (%) |", "|---" * 8 + "|",
                  f"| {len(inductance['samples'])} | {spread_l['mean']:.3f} | {spread_l['sigma_pct']:.3f} | "
                  f"{spread_l['low']:.3f} | {spread_l['high']:.3f} | {spread_l['worst_seed']} | "
                  f"{spread_l['worst_pct']:+.2f} | {max(s['fit_rms_pct'] for s in inductance['samples']):.2f} |",
                  "", "The fit error is the rms misfit of the fitted network to the port impedance over the inductive "
                  "band, relative to the impedance.", "",
                  "| figure | value |", "|---|---|",
                  f"| correlation of frequency with L | {inductance['r']:+.3f} |",
                  f"| share of the frequency variance that goes with L (r squared) | {inductance['share']:.2f} |",
                  f"| slope of ln f against ln L (-0.5 where f follows L alone) | {inductance['slope']:+.3f} |",
                  f"| frequency sigma predicted from L alone, sigma_L / 2 (%) | "
                  f"{inductance['predicted_sigma_pct']:.3f} |",
                  f"| frequency sigma measured at {FIT_CORNER} (%) | {measured:.3f} |", "",
                  f"L alone accounts for a frequency sigma of {inductance['predicted_sigma_pct']:.2f}% against the "
                  f"{measured:.2f}% measured at {FIT_CORNER}, and the correlation of {inductance['r']:+.3f} ties "
                  f"{100 * inductance['share']:.0f}% of the frequency variance to L."]
        slope = inductance["slope"]
        if abs(slope + 0.5) > 0.05:
            effect = "adds to" if slope < -0.5 else "offsets part of"
            lines[-1] += (f" The frequency moves with L at a slope of {slope:+.3f} on the log scale rather than the "
                          f"-0.5 of L alone, so the rest of the spread {effect} the change of L from die to die.")

    # list every sample
    heading = ["seed"] + [f"{corner} {name}" for corner in corners for name in ("f (GHz)", "swing (mVpp)",
                                                                                 "supply (mA)")]
    heading += [f"{FIT_CORNER} L (nH)"] if inductance else []
    lines += ["", "## Samples", "", "| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    for k, seed in enumerate(seeds):
        cells = [str(seed)]
        for entry in corners.values():
            sample = entry["samples"][k]
            cells += [f"{sample['f_hz'] / 1e9:.4f}", f"{sample['vpp_mv']:.0f}", f"{sample['idd_ma']:.3f}"]
        if inductance:
            cells.append(f"{inductance['samples'][k]['l_nh']:.3f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# the command

def corner_names(values):
    return [name for value in values for name in value.split(",") if name]


def report_path(samples, corners, netlist, fai_netlist, sizing, work, draw=None):
    """The committed report for the full study on the default inputs, else a page in the work folder"""
    full = (samples == SAMPLES and list(corners) == list(kit.CORNERS) and Path(netlist).resolve() == VCO_NETLIST
            and Path(fai_netlist).resolve() == FAI_NETLIST and Path(sizing).resolve() == SIZING and not draw)
    return REPORT if full else Path(work) / "mismatch_study.md"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="measure the VCO's frequency spread under device "
                                     "mismatch at every corner and fit the FAI's L over the same seeds at tt")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"seeds a corner, from {FIRST_SEED} up (default: {SAMPLES})")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS),
                        help=f"corners, by name (default: {' '.join(kit.CORNERS)})")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default: {JOBS})")
    parser.add_argument("--netlist", default=str(VCO_NETLIST), help="the netlist holding the vco cell")
    parser.add_argument("--fai-netlist", default=str(FAI_NETLIST), help="the netlist holding the fai cell")
    parser.add_argument("--sizing", default=str(SIZING), help="the FAI's sizing record")
    parser.add_argument("--work", default=str(WORK), help=f"the run folders (default: {shown(WORK)})")
    parser.add_argument("--draw", nargs="+", help="draw the mismatch of these groups only, as cell.group (for "
                        "example fai.bias fai.code), and run every other device without it")
    parser.add_argument("--vco-record", default=str(VCO_RECORD), help="the VCO's record, for the groups of --draw")
    parser.add_argument("--report", help=f"the markdown report (default: {shown(REPORT)} for the full study on the "
                        "default inputs, else mismatch_study.md in the work folder)")
    args = parser.parse_args(argv)
    corners = corner_names(args.corners)
    seeds = list(range(FIRST_SEED, FIRST_SEED + args.samples))
    draw = set(corner_names(args.draw)) if args.draw else None
    report = Path(args.report) if args.report else report_path(args.samples, corners, args.netlist,
                                                                args.fai_netlist, args.sizing, args.work, draw)

    # run the study
    try:
        result = study(args.netlist, args.fai_netlist, args.sizing, corners, seeds, args.jobs,
                       progress=lambda line: print(line, file=sys.stderr, flush=True), work=args.work, draw=draw,
                       vco_record=args.vco_record)
    except StudyError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1
    result["command"] = shlex.join([*COMMAND.split(), *argv])

    # print the figures and the rule
    for corner, entry in result["corners"].items():
        f = entry["frequency"]
        print(f"{corner}: mean {f['mean'] / 1e9:.4f} GHz, sigma {f['sigma_pct']:.3f}%, {f['low'] / 1e9:.4f} to "
              f"{f['high'] / 1e9:.4f} GHz, worst seed {f['worst_seed']} ({f['worst_pct']:+.2f}%)")
    if result["inductance"]:
        l = result["inductance"]
        print(f"{FIT_CORNER} L: mean {l['spread']['mean']:.3f} nH, sigma {l['spread']['sigma_pct']:.3f}%, "
              f"{l['spread']['low']:.3f} to {l['spread']['high']:.3f} nH; correlation with frequency {l['r']:+.3f}, "
              f"slope {l['slope']:+.3f}, frequency sigma from L alone {l['predicted_sigma_pct']:.3f}%")
    for line in rule_lines(result):
        print(line)

    # write the report
    try:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(format_report(result))
    except OSError as error:
        print(f"mismatch: error: the report {report} could not be written ({error})", file=sys.stderr)
        return 1
    print(f"mismatch: wrote {shown(report)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
