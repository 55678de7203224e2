import argparse
import os
import sys

from . import agreement, fc_ota, headroom, lookup, spice, sweep, tables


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


def run_agree(args):
    rows, predictions, problems = agreement.run(args.netlist, args.tables, args.out, args.pending, args.jobs or 2)
    print(f"{'corner':6s} {'figure':15s} {'predicted':>12s} {'simulated':>12s} {'error':>9s} {'bound':>7s}")
    for row in rows:
        scale = agreement.SCALE[row.unit]
        mark = "" if row.agrees else "  miss"
        print(f"{row.corner:6s} {row.figure:15s} {row.predicted:12.5g} {row.simulated:12.5g} "
              f"{row.error * scale:7.2f} {row.unit:2s} {row.bound * scale:5g}{mark}")
    for corner, prediction in predictions.items():
        figures = prediction.figures
        print(f"{corner}: paper-form gain {figures['gain_paper_db']:.2f} dB, folding pole {figures['fold_pole_hz'] / 1e6:.1f} MHz, "
              f"slew {figures['slew_v_per_us']:.2f} V/us per side, vcm {prediction.corner.vcm:g} V in "
              f"{figures['window_low_v']:.3f} V to {figures['window_high_v']:.3f} V")
    worst = fc_ota.tightest(predictions)
    print(f"tightest vcm window: {worst.corner}, {worst.value * 1e3:.1f} mV from its edge")
    print(f"agreement: {len(rows)} figures written to {args.out}/ota.csv")
    for problem in problems:
        print(f"agreement: {problem}")
    if problems:
        print(f"agreement: FAIL, {len(problems)} problems")
        return 1
    print("agreement: pass (listed misses within their recorded errors)")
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

    agree = commands.add_parser("agree", help="predictions of the fc_ota core against ngspice at the five corners")
    agree.add_argument("--netlist", default="build/netlist/fc_ota.spice")
    agree.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    agree.add_argument("--out", default="build/agreement")
    agree.add_argument("--pending", default=str(agreement.PENDING))
    agree.add_argument("-j", "--jobs", type=int, default=None)
    agree.set_defaults(handler=run_agree)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (sweep.SweepError, tables.TableError, agreement.AgreementError, fc_ota.SolveError,
            headroom.NetlistError, lookup.LookupRangeError, spice.SpiceError, OSError) as error:
        print(f"nascol {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
