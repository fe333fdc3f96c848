"""rigyro command line"""

import argparse
import json
import os
import sys
from pathlib import Path

from . import fai_ac, fai_large, fai_studies, fai_study, fit, lattice, sizing, tables
from .kit import SimulationError


def size_fai(args):
    try:
        if args.design:
            target = sizing.target_from_design(args.design)
        else:
            if args.nh is None or args.ghz is None or args.load_ff is None:
                print("size-fai: error: give --nh, --ghz and --load-ff, or --design FILE", file=sys.stderr)
                return 2
            target = sizing.Target(args.nh, args.ghz, args.load_ff, args.c1_ff or 0.0, args.swing_mvpp,
                                   coarse_span=args.coarse_span, supply_ma=args.supply_ma)
        out = args.out or ("build/sizing/fai.json" if args.design else
                           f"build/sizing/fai_{args.nh:g}nh_{args.ghz:g}ghz.json")
        cell = args.cell or (sizing.topology_from_design(args.design) if args.design else None)
        record = sizing.size(target, out=out, tables_dir=args.tables, fit=args.fit, cell=cell)
        if args.design and args.fit:
            misses = check_rules(record, out, args.jobs)
    except (sizing.SizingError, tables.TableError, SimulationError) as error:
        print(f"size-fai: error: {error}", file=sys.stderr)
        return 1
    except (fai_study.StudyError, fai_ac.BenchError, fit.FitError, fai_large.BenchError,
            fai_studies.StudyError) as error:
        print(f"size-fai: error: the revision's rules could not be measured: {error}", file=sys.stderr)
        return 1
    d, p = record["devices"], record["predicted"]
    print(f"topology = {d['topology']}")
    for name, value in d.items():
        if name.endswith(("_w", "_l")):
            print(f"{name}_um = {value:.3f}")
    print(f"ibias_ua = {record['bias']['ibias_ua']:.3f}")
    for name in ("l_aim_nh", "gm1_ms", "device_current_ma", "c1_ff", "c1_parasitic_ff", "go1_ms", "vnode_v",
                 "idd_ma"):
        print(f"{name} = {p[name]:.4g}")
    if args.fit:
        first, fitted = record["first_pass"], record["fitted"]
        print(f"first_pass_l_err_pct = {first['l_err_pct']:.3f}")
        for name in ("q", "fsr_ghz", "cm_loop_gain", "dc_conductance_ms", "go1_c1_per_ns"):
            print(f"{name} = {fitted[name]:.4g}")
        print(f"fitted_l_nh = {fitted['l_nh']:.4f}")
    if args.design and args.fit:
        print(f"rules_missed = {len(misses)}" + (f" ({', '.join(misses)})" if misses else ""))
    return 0


def check_rules(record, out, jobs):
    """Measure the revision's rules on the sized cell at three corners and both extreme codes, print each
    and write them, with the points they rest on, beside the record; return the missed rules"""
    out = Path(out)
    work = out.parent / (out.stem + "_rules")
    jobs = jobs or len(os.sched_getaffinity(0))
    print(f"size-fai: the revision's rules at three corners, the lowest and the highest coarse code, on {jobs} workers", flush=True)
    rows, result = fai_study.rules(record, work, jobs)
    for row in rows:
        print(f"rule {row['rule']}: {row['figure']} ({row['limit']}) {'met' if row['met'] else 'MISSED'} at {row['at']}")
    record["rules"] = rows
    out.write_text(json.dumps(record, indent=1) + "\n")
    path = out.parent / (out.stem + "_rules.json")
    path.write_text(json.dumps(result, indent=1, default=float) + "\n")
    print(f"size-fai: wrote the rules into {out} and their points into {path}")
    return [row["rule"] for row in rows if not row["met"]]


def load_block(command, path):
    """The FAI block of a sizing record, or None after a clear message"""
    from . import blocks
    try:
        block = blocks.block(json.loads(Path(path).read_text()))
    except FileNotFoundError:
        print(f"{command}: no sizing record {path}: run size-fai first", file=sys.stderr)
        return None
    except (ValueError, KeyError, TypeError) as error:
        print(f"{command}: {path} is not a readable sizing record ({error})", file=sys.stderr)
        return None
    block.source = path
    return block


def netlist(args):
    block = load_block("netlist", args.sizing)
    if block is None:
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(block.spice())
    print(f"netlist: wrote {out} ({len(block.devices)} devices)")
    return 0


def layout(args):
    from .layout import fai
    block = load_block("layout", args.sizing)
    if block is None:
        return 1
    topology = json.loads(Path(args.sizing).read_text())["devices"]["topology"]
    if topology != "tailed_pair":
        print(f"layout: error: {args.sizing} is a {topology} cell, and the layout generator draws only the "
              f"tailed_pair one", file=sys.stderr)
        return 1
    try:
        out = fai.write(block, args.out)
    except fai.LayoutError as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    print(f"layout: wrote {out} ({len(block.devices)} devices)")
    return 0


def number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rigyro")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("size-fai", help="size a floating active inductor")
    p.add_argument("--nh", type=number, help="target inductance in nH")
    p.add_argument("--ghz", type=number, help="frequency in GHz")
    p.add_argument("--load-ff", type=number, help="load capacitance per port in fF")
    p.add_argument("--c1-ff", type=number, help="C1 per internal node in fF (default: the load)")
    p.add_argument("--swing-mvpp", type=number, help="design swing, differential mVpp (default: a small-signal target)")
    p.add_argument("--coarse-span", type=number, default=1.0, help="highest coarse code's stage current over the lowest's")
    p.add_argument("--supply-ma", type=number, help="supply row to hold at the highest coarse code, in mA")
    p.add_argument("--design", help="a design file (design/vco.toml) in place of the targets")
    p.add_argument("--tables", default=str(sizing.TABLES), help="folder of the device tables")
    p.add_argument("--cell", help="size this cell only (default: the first that reaches the target)")
    p.add_argument("--fit", action="store_true", help="close the sizing on fai_ac runs at tt and print the fitted L; "
                                                     "with --design, measure the revision's rules too")
    p.add_argument("--jobs", type=int, help="parallel ngspice runs of the rules (default: the usable cores)")
    p.add_argument("--out", help="sizing record to write (default: build/sizing/fai.json for a design file, "
                                 "build/sizing/fai_Lnh_Fghz.json otherwise)")
    p.set_defaults(run=size_fai)
    p = sub.add_parser("tables", help="sweep the kit devices into gm/ID, gds and capacitance tables")
    tables.add_arguments(p)
    p.set_defaults(run=tables.run)
    p = sub.add_parser("netlist", help="write the SPICE netlist of a sized FAI")
    p.add_argument("--sizing", default="build/sizing/fai.json")
    p.add_argument("--out", default="build/spice/fai.spice")
    p.set_defaults(run=netlist)
    p = sub.add_parser("layout", help="write the GDS layout of a sized FAI")
    p.add_argument("--sizing", default="build/sizing/fai.json")
    p.add_argument("--out", default="build/gds/fai.gds")
    p.set_defaults(run=layout)
    lattice.add_parser(sub)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
