import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cgm_bias, design, fc_ota, lookup, pdk, pvt, spice, startup_bench
from .pvt import grid
from .startup_bench import CASES, DATA, StartupError, device, entry_time

FAST_RAMP = 1e-9  # s
SLOW_RAMP = 1e-3  # s
STOP = 1.2e-3  # s of simulated time
MAX_STEP = 5e-6  # s; with STOP this bounds the run to at least 240 accepted points, as the signoff bench

corner = pvt.block_corner


def instance(case, corner):
    return f"x{case} vdd_{case} 0 vbn_{case} vbp_{case} vcp_{case} vcn_{case} vcm_{case} vbcm_{case} cgm_bias"


def deck(netlist_text, corner):
    """The on-state reference by .nodeset, a 1 ns ramp, a 1 ms ramp and a start at full vdd from the zero-current state."""
    vdd = corner.vdd
    vectors = [device(case, name) for case in CASES for name in ("mn1", "ms1")]
    return "\n".join([
        f"* cgm_bias start-up, {corner} res {corner.res} cap {corner.cap}",
        pdk.model_header(corner.process, corner.temp, res=corner.res, cap=corner.cap).rstrip(),
        ".option itl1=500",
        netlist_text.rstrip(),
        "",
        "* ON-STATE REFERENCE",
        f"vdd_on vdd_on 0 {vdd:g}",
        instance("on", corner),
        design.bias_nodeset("xon", vdd, "vbcm_on"),
        "",
        "* SUPPLY RAMPS",
        f"vdd_fast vdd_fast 0 pwl(0 0 {FAST_RAMP:g} {vdd:g})",
        instance("fast", corner),
        f"vdd_slow vdd_slow 0 pwl(0 0 {SLOW_RAMP:g} {vdd:g})",
        instance("slow", corner),
        "",
        "* FULL VDD FROM THE ZERO-CURRENT STATE",
        "* Without uic the operating point charges every other node to its dead-state value; with uic the",
        "* supply would step across every capacitance at the first time point, a fast ramp again.",
        f"vdd_dead vdd_dead 0 {vdd:g}",
        instance("dead", corner),
        f".ic v(xdead.pb)={vdd:g} v(xdead.nb)=0",
        "",
        ".control",
        "op",
        f"let reference = {device('on', 'mn1')}",
        f"let reference_leg = {device('on', 'ms1')}",
        "print reference",
        "print reference_leg",
        f"save {' '.join(vectors)}",
        f"tran 10n {STOP:g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


@dataclass
class Result:
    corner: pvt.Corner
    reference: float  # A through MN1 in the on-state
    prediction: float  # A through MN1 from the tables
    finals: dict  # case: A through MN1 at the end
    legs: dict  # case: A through the start-up injector at the end
    times: dict  # case: s at which MN1 last entered the 5% band
    problems: list

    @property
    def started(self):
        return not self.problems

    @property
    def t_start_us(self):
        return max(self.times.values()) * 1e6 if self.times and all(math.isfinite(t) for t in self.times.values()) else math.nan

    @property
    def i_startup_ua(self):
        return max(abs(value) for value in self.legs.values()) * 1e6 if self.legs else math.nan


def read_waves(path):
    """Time and the MN1 and injector currents of each case from the wrdata file; anything short or garbled fails."""
    return {name: np.array(values) for name, values in startup_bench.read_waves(path, STOP).items()}


def judge(corner, reference, reference_leg, prediction, waves):
    """The startup bench's judgement (nascol.startup_bench.judge) at one corner."""
    verdict = startup_bench.judge(reference, reference_leg, prediction, waves)
    return Result(corner, reference, prediction, verdict.finals, verdict.legs, verdict.times, verdict.problems)


def run_corner(netlist_text, corner, prediction, folder):
    folder = Path(folder)
    try:
        output = spice.run_deck(deck(netlist_text, corner), folder)
        values = spice.parse_values(output, ["reference", "reference_leg"])
        waves = read_waves(folder / DATA)
    except (spice.SpiceError, StartupError, pdk.KitMissing) as error:
        return Result(corner, math.nan, prediction, {}, {}, {}, [str(error)])
    return judge(corner, values["reference"], values["reference_leg"], prediction, waves)


def predictions(tables, core, sizing, resistance, corners):
    found = {}
    for corner in corners:
        devices = cgm_bias.devices_at(tables, corner.process, corner.temp, corner.vdd)
        loop = cgm_bias.solve_loop(devices, corner.vdd, sizing.rb.value(resistance, corner.temp, corner.res))
        found[corner] = loop.mirrored
    return found


def predicted(netlist_path, core_path, tables_folder, corners):
    sizing = cgm_bias.sizing_from_netlist(netlist_path)
    return predictions(lookup.Tables(tables_folder), fc_ota.sizes_from_netlist(core_path), sizing,
                       cgm_bias.kit_resistance(tables_folder), corners)


def write_predictions(expected, path):
    """The committed file that the startup bench reads, since a deck cannot load the tables."""
    rows = [(corner.process, corner.temp, corner.vdd, corner.res, corner.cap, current) for corner, current in expected.items()]
    Path(path).write_text(startup_bench.prediction_text(rows))


def run(netlist_path, core_path, tables_folder, build, corners=None, jobs=2):
    corners = corners or grid()
    text = Path(netlist_path).read_text()
    expected = predicted(netlist_path, core_path, tables_folder, corners)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda corner: run_corner(text, corner, expected[corner], Path(build) / corner.name), corners))


def slowest(results):
    """The result with the latest start, picked over every corner."""
    readings = [(result.corner.name, 0.0, result.t_start_us) for result in results]
    worst = lookup.pick_worst(readings, "max")
    return next(result for result in results if result.corner.name == worst.corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascol.startup")
    parser.add_argument("--netlist", default="build/netlist/cgm_bias.spice")
    parser.add_argument("--core", default="build/netlist/fc_ota.spice")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--build", default="build/startup")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--predictions", help="only write the predicted MN1 current at every point of the row to this file")
    args = parser.parse_args(argv)
    if args.predictions:
        try:
            write_predictions(predicted(args.netlist, args.core, args.tables, grid()), args.predictions)
        except (fc_ota.SolveError, lookup.LookupRangeError, OSError, RuntimeError) as error:
            print(f"startup: FAIL {error}")
            return 1
        print(f"startup: wrote {args.predictions}")
        return 0

    try:
        results = run(args.netlist, args.core, args.tables, args.build, jobs=args.jobs)
    except (fc_ota.SolveError, lookup.LookupRangeError, OSError, RuntimeError) as error:
        print(f"startup: FAIL {error}")
        return 1

    print(f"{'corner':22s} {'started':>7s} {'t_start_us':>10s} {'i_startup_ua':>12s} {'reference_ua':>12s} "
          f"{'prediction_ua':>13s} {'t_fast_us':>9s} {'t_dead_us':>9s}")
    for result in results:
        fast, dead = (result.times.get(case, math.nan) * 1e6 for case in ("fast", "dead"))
        print(f"{str(result.corner) + ' ' + result.corner.res:22s} {int(result.started):7d} {result.t_start_us:10.3f} "
              f"{result.i_startup_ua:12.3g} {result.reference * 1e6:12.4f} {result.prediction * 1e6:13.4f} "
              f"{fast:9.3f} {dead:9.3f}")
        for problem in result.problems:
            print(f"  FAIL {problem}")
    passed = [result for result in results if result.started]
    if len(passed) == len(results):
        worst = slowest(results)
        print(f"slowest start: {worst.corner}, {worst.t_start_us:.3f} us")
    print(f"startup: {'PASS' if len(passed) == len(results) else 'FAIL'}, {len(passed)} of {len(results)} corners started")
    return 0 if len(passed) == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
