"""rigyro command line"""

import argparse
import sys

from . import sizing


def size_fai(args):
    try:
        if args.design:
            target = sizing.target_from_design(args.design)
        else:
            if args.nh is None or args.ghz is None or args.load_ff is None:
                print("size-fai: error: give --nh, --ghz and --load-ff, or --design FILE", file=sys.stderr)
                return 2
            target = sizing.Target(args.nh, args.ghz, args.load_ff, args.c1_ff or 0.0, args.swing_mvpp)
        record = sizing.size(target, out=args.out)
    except sizing.SizingError as error:
        print(f"size-fai: error: {error}", file=sys.stderr)
        return 1
    d, p = record["devices"], record["predicted"]
    print(f"pair_w_um = {d['pair_w']:.3f}")
    print(f"rdeg = w {d['rdeg_w']:.2f} um, l {d['rdeg_l']:.2f} um")
    print(f"c1_mim_um = {d['c1_w']:.2f}")
    print(f"ibias_ua = {record['bias']['ibias_ua']:.2f}")
    print(f"device_current_ma = {record['device_current_ma']:.4f}")
    for name in ("l_nh", "gm1_ms", "c1_ff", "go1_ms", "q", "idd_ma"):
        print(f"{name} = {p[name]:.4g}")
    return 0


def load_block(command, path):
    """The FAI block of a sizing record, or None after a clear message"""
    import json
    from pathlib import Path
    from . import blocks
    try:
        block = blocks.fai(json.loads(Path(path).read_text()))
    except FileNotFoundError:
        print(f"{command}: no sizing record {path}: run size-fai first", file=sys.stderr)
        return None
    except (ValueError, KeyError, TypeError) as error:
        print(f"{command}: {path} is not a readable sizing record ({error})", file=sys.stderr)
        return None
    block.source = path
    return block


def netlist(args):
    from pathlib import Path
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
    p.add_argument("--swing-mvpp", type=number, default=600.0, help="design swing, differential mVpp")
    p.add_argument("--design", help="a design file (design/vco.toml) in place of the three targets")
    p.add_argument("--out", default="build/sizing/fai.json", help="sizing record to write")
    p.set_defaults(run=size_fai)
    p = sub.add_parser("netlist", help="write the SPICE netlist of a sized FAI")
    p.add_argument("--sizing", default="build/sizing/fai.json")
    p.add_argument("--out", default="build/spice/fai.spice")
    p.set_defaults(run=netlist)
    p = sub.add_parser("layout", help="write the GDS layout of a sized FAI")
    p.add_argument("--sizing", default="build/sizing/fai.json")
    p.add_argument("--out", default="build/gds/fai.gds")
    p.set_defaults(run=layout)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
