import argparse
import os
import sys
from pathlib import Path

from . import (agreement, cgm_bias, checkout, cmfb_sizing, column_sizing, fc_ota, headroom, ic, lookup, pdk, resistors,
               schematic, size, spec, spice, sweep, tables)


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
    rows, predictions, body_case, problems = agreement.run(args.netlist, args.tables, args.out, args.pending,
                                                           args.jobs or 2, args.bias or None)
    print(f"{'block':5s} {'corner':6s} {'figure':15s} {'predicted':>12s} {'simulated':>12s} {'error':>9s} {'bound':>7s}")
    for row in rows:
        scale = agreement.SCALE[row.unit]
        mark = "" if row.agrees else "  miss"
        print(f"{row.block:5s} {row.corner:6s} {row.figure:15s} {row.predicted:12.5g} {row.simulated:12.5g} "
              f"{row.error * scale:7.2f} {row.unit:2s} {row.bound * scale:5g}{mark}")
    print("worst OTA error over the five corners, against the design's aims (which do not gate) and the bounds:")
    for figure, row in agreement.worst_errors(rows).items():
        scale = agreement.SCALE[row.unit]
        mark = "" if row.meets_aim else "  past aim" if row.agrees else "  past bound"
        print(f"  {figure:15s} {row.corner:6s} {row.error * scale:7.2f} {row.unit:2s} aim {row.aim * scale:g} {row.unit}, "
              f"bound {row.bound * scale:g} {row.unit}{mark}")
    if body_case:
        print(f"bias loop at tt 27 C: {body_case['simulated_with_body_ua']:.3f} uA simulated with MN2's bulk on vss, "
              f"{body_case['simulated_ua']:.3f} uA with it on its source, {body_case['predicted_without_body_ua']:.3f} uA "
              f"predicted without the body effect")
        supply = body_case["vcm_by_supply"]
        slope = (supply[1.98] - supply[1.62]) / (1.98 - 1.62)
        print("bias vcm at tt 27 C: " + ", ".join(f"{vcm:.4f} V at {vdd:g} V" for vdd, vcm in sorted(supply.items()))
              + f", {slope:.3f} V/V")
        print("bias start-up injector once running: " + ", ".join(f"{corner} {current:.3g} pA"
                                                               for corner, current in body_case["startup_pa"].items()))
    for corner, prediction in predictions.items():
        figures = prediction.figures
        print(f"{corner}: paper-form gain {figures['gain_paper_db']:.2f} dB, folding pole {figures['fold_pole_hz'] / 1e6:.1f} MHz, "
              f"slew {figures['slew_v_per_us']:.2f} V/us per side, vcm {prediction.corner.vcm:.3f} V in "
              f"{figures['window_low_v']:.3f} V to {figures['window_high_v']:.3f} V")
    worst = fc_ota.tightest(predictions)
    print(f"tightest vcm window: {worst.corner}, {worst.value * 1e3:.1f} mV from its edge")
    print(f"agreement: {len(rows)} figures written to {args.out}")
    for problem in problems:
        print(f"agreement: {problem}")
    if problems:
        print(f"agreement: FAIL, {len(problems)} problems")
        return 1
    print("agreement: pass (listed misses within their recorded errors)")
    return 0


def run_bias(args):
    table = lookup.Tables(args.tables)
    core = fc_ota.sizes_from_netlist(args.core)
    drawn = cgm_bias.sizing_from_netlist(args.bias)
    resistance = cgm_bias.kit_resistance(args.tables)
    report = cgm_bias.size(table, core, resistance, drawn.itail, drawn.ip)
    sizing = report.sizing
    changed = args.schematic and cgm_bias.write_sizes(args.schematic, cgm_bias.instances(sizing, core))

    def parts(resistor):
        return " + ".join(f"{segment.kind} {segment.width:g}/{segment.length:g} um" for segment in resistor.segments)

    print(f"RB {report.rb_target / 1e3:.2f} kohm at tt 27 C: {parts(sizing.rb)}, share of {cgm_bias.KINDS[0]} {report.split:g}")
    print(f"vcm resistor: {parts(sizing.rcm)}")
    print(f"vcp diode L {sizing.vcp_length:g} um, vcn diode L {sizing.vcn_length:g} um, "
          f"start-up injector L {sizing.startup_length:g} um")
    print("loop current 125 C / 27 C at 1.8 V: " + ", ".join(f"{name} {ratio:.3f}" for name, ratio in report.ratios.items()))
    for (device, temp), margin in sorted(report.margins.items()):
        print(f"{device} VDS - VDSsat at tt {temp:g} C 1.8 V: {margin * 1e3:.1f} mV")
    blocks = cgm_bias.corner_blocks(table, core, sizing, resistance, agreement.locked_corners())
    for name, block in blocks.items():
        lines = ", ".join(f"{line} {value:.3f}" for line, value in block.lines.items())
        print(f"{name}: loop {block.loop.current * 1e6:.3f} uA, supply {block.supply_current * 1e6:.1f} uA, {lines}, "
              f"start-up injector below {block.injector * 1e9:.3g} nA and pull-up {block.currents['startup'] * 1e6:.3g} uA once running")
    if args.schematic:
        print(f"bias: {'wrote new sizes into' if changed else 'sizes unchanged in'} {args.schematic}")
    return 0


def run_size(args):
    design = spec.load(args.design, args.limits)
    run = checkout.run_name(size.ROOT, size.OUTPUTS)
    outcome = size.run(design, lookup.Tables(args.tables), ic.Technology(args.tables), cgm_bias.kit_resistance(args.tables),
                       runs=Path(args.out) / "switches")
    size.write_outputs(outcome, design, args.out, args.doc, args.plot, run)
    if args.schematics:
        changed = size.write_schematics(outcome, args.schematics)
        print(f"size: {'wrote new sizes into ' + ' and '.join(changed) if changed else 'sizes unchanged'} "
              f"in {args.schematics}")
    core, figures = outcome.core, outcome.figures
    print(f"size: Itail {core.itail * 1e6:g} uA, Ip {core.ip * 1e6:g} uA at tt, 27 C")
    for role in size.ROLES:
        item = core.of(role)
        print(f"size: {' and '.join(size.NAMES[role]):10s} {item}; binding: {outcome.binding[role]}")
    gain, gain_at = size.worst(figures["gain_swing_db"], design.grid, "min")
    current, current_at = size.worst(figures["idd_ua"], design.grid, "max")
    settling, settling_at = size.worst(figures["settling_us"], design.grid, "max")
    print(f"size: worst gain over the swing {gain:.2f} dB at {gain_at}, worst current {current:.2f} uA at {current_at}, "
          f"worst settling {settling * 1e3:.0f} ns at {settling_at}")
    print(f"size: {outcome.counter.solves} solves (limit {design.solve_limit}), {outcome.counter.screens} screened points, "
          f"{outcome.passes} bias passes, {outcome.seconds:.0f} s; wrote {args.out}/sizes.toml, {args.out}/predictions.csv "
          f"and {args.doc}")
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
    agree.add_argument("--bias", default="build/netlist/cgm_bias.spice", help="netlist of cgm_bias, whose lines bias the cores")
    agree.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    agree.add_argument("--out", default="build/agreement")
    agree.add_argument("--pending", default=str(agreement.PENDING))
    agree.add_argument("-j", "--jobs", type=int, default=None)
    agree.set_defaults(handler=run_agree)

    bias = commands.add_parser("bias", help="size cgm_bias from the tables and write the sizes into its schematic")
    bias.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    bias.add_argument("--core", default="build/netlist/fc_ota.spice", help="netlist of the fc_ota core it biases")
    bias.add_argument("--schematic", default="xschem/cgm_bias.sch", help="drawn schematic to size; empty to write none")
    bias.add_argument("--bias", default="build/netlist/cgm_bias.spice", help="netlist of cgm_bias whose mirror fingers give the currents")
    bias.set_defaults(handler=run_bias)

    sizing = commands.add_parser("size", help="choose the OTA core's sizes from a design file")
    sizing.add_argument("design", nargs="?", default=str(spec.DEFAULT), help="design file (specs/column.toml)")
    sizing.add_argument("--limits", default=str(spec.LIMITS), help="locked limits (signoff/column.limits.toml)")
    sizing.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    sizing.add_argument("--out", default=str(size.OUT))
    sizing.add_argument("--doc", default=str(size.DOC))
    sizing.add_argument("--plot", default=str(size.PLOT))
    sizing.add_argument("--schematics", default="", help="folder of the drawn fc_ota.sch, cgm_bias.sch and cds_column.sch to write the sizes into")
    sizing.set_defaults(handler=run_size)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (sweep.SweepError, tables.TableError, agreement.AgreementError, fc_ota.SolveError,
            headroom.NetlistError, lookup.LookupRangeError, spice.SpiceError, resistors.ResistorError,
            cgm_bias.SchematicError, spec.SpecError, size.SizingError, cmfb_sizing.CmfbError, column_sizing.ColumnError,
            schematic.NetlistError, pdk.KitMissing, OSError) as error:
        print(f"nascol {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
