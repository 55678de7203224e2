import argparse
import os
import sys

from . import sweep, tables


def numbers(text):
    return [float(value) for value in text.split(",")]


def names(text):
    return [value.strip() for value in text.split(",") if value.strip()]


def run_tables(args):
    jobs = args.jobs or os.cpu_count() or 1
    count, seconds = tables.build(args.out, args.runs, devices=args.devices, corners=args.corners,
                                  temps=args.temps, lengths=args.lengths, jobs=jobs, kit=args.kit)
    print(f"tables: {count} decks on {jobs} workers in {seconds:.1f} s, written to {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nascol")
    commands = parser.add_subparsers(dest="command", required=True)

    table = commands.add_parser("tables", help="sweep the kit's 1.8 V FETs and store the device tables")
    table.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default: the core count)")
    table.add_argument("--out", default=str(tables.DEFAULT_FOLDER))
    table.add_argument("--runs", default=str(tables.DEFAULT_RUNS), help="folder for the run folders of the decks")
    table.add_argument("--devices", type=names, default=list(sweep.DEVICES))
    table.add_argument("--corners", type=names, default=list(sweep.CORNERS))
    table.add_argument("--temps", type=numbers, default=list(sweep.TEMPERATURES))
    table.add_argument("--lengths", type=numbers, default=list(sweep.LENGTHS))
    table.add_argument("--kit", default=None, help="kit folder under PDK_ROOT (default sky130A)")
    table.set_defaults(handler=run_tables)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (sweep.SweepError, tables.TableError) as error:
        print(f"nascol {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
