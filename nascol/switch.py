import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from nascol import pdk, spice

# Cf is cleared through the switch in the autozero phase: 0.1% in 1 us
CF = 100e-15
T_AUTOZERO = 1e-6
RESIDUE = 1e-3
R_LIMIT = T_AUTOZERO / (CF * math.log(1 / RESIDUE))

# WORST CASE OF THE SWITCHES
CORNER = pdk.Corner("ss", -40, 1.62)
VCM = 1.0
STEP = 1e-3  # V across the switch


@dataclass(frozen=True)
class Gate:
    """A transmission gate: kit device names and sizes in um, and how far its clocks swing."""

    name: str
    nmos: str
    pmos: str
    wn: float = 0.42
    ln: float = 0.15
    wp: float = 0.42
    lp: float = 0.35
    boost: float = 0.0  # V above vdd on the NMOS gate and below vss on the PMOS gate


CANDIDATES = [
    Gate("tg_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", lp=0.15),
    Gate("tg_01v8_wide", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", wn=4.2, wp=4.2, lp=0.15),
    Gate("tg_lvt", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
    Gate("tg_01v8_boost", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", lp=0.15, boost=0.5),
]


def deck(gate, corner, node):
    nmos_gate = corner.vdd + gate.boost
    pmos_gate = -gate.boost
    return "\n".join([
        f"transmission gate {gate.name} at {corner.name}, node {node:g} V",
        pdk.model_header(corner.process, corner.temp),
        f"vdd vdd 0 {corner.vdd:g}",
        f"vleft a 0 {node:g}",
        f"vright b 0 {node - STEP:g}",
        f"vphi phi 0 {nmos_gate:g}",
        f"vphib phib 0 {pmos_gate:g}",
        f"xn a phi b 0 {gate.nmos} w={gate.wn:g} l={gate.ln:g} nf=1",
        f"xp a phib b vdd {gate.pmos} w={gate.wp:g} l={gate.lp:g} nf=1",
        ".control",
        "op",
        "let current = -i(vleft)",
        f"let ron = {STEP:g} / current",
        'echo "ron_ohm = $&ron"',
        ".endc",
        ".end",
        "",
    ])


def judge(ron, limit=R_LIMIT):
    """True when the switch clears Cf in time; a non-positive or missing value fails."""
    if ron is None or not math.isfinite(ron) or ron <= 0:
        raise ValueError(f"on-resistance {ron!r} is not a measurement")
    return ron <= limit


def measure(gate, corner, node, folder):
    values = spice.run(deck(gate, corner, node), folder, ["ron_ohm"])
    return values["ron_ohm"]


def worst(readings):
    """The node with the highest on-resistance, from (node, ron) pairs."""
    if not readings:
        raise ValueError("no on-resistance readings")
    for node, ron in readings:
        judge(ron)
    return max(readings, key=lambda reading: reading[1])


def sweep(gate, corner, nodes, build, workers=2):
    jobs = [(gate, corner, node, Path(build) / gate.name / f"{node:.2f}") for node in nodes]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rons = list(pool.map(lambda job: measure(*job), jobs))
    return list(zip(nodes, rons))


def edges(readings, resistance):
    """Nodes where the on-resistance crosses the limit, refined between the sweep points that bracket them."""
    crossings = []
    for (low, r_low), (high, r_high) in zip(readings, readings[1:]):
        if judge(r_low) != judge(r_high):
            crossings.append(brentq(lambda node: resistance(node) - R_LIMIT, low, high, xtol=1e-3, maxiter=40))
    return crossings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascol.switch")
    parser.add_argument("--build", default="build/switch")
    parser.add_argument("--low", type=float, default=0.3)
    parser.add_argument("--high", type=float, default=1.3)
    parser.add_argument("--step", type=float, default=0.05)
    args = parser.parse_args(argv)
    count = int(round((args.high - args.low) / args.step)) + 1
    nodes = [round(float(node), 4) for node in np.linspace(args.low, args.high, count)]
    print(f"switch on-resistance at {CORNER.name}, nodes {args.low:g} V to {args.high:g} V; "
          f"limit {R_LIMIT / 1e6:.3f} Mohm (Cf {CF * 1e15:g} fF to {RESIDUE:g} in {T_AUTOZERO * 1e6:g} us)")
    for gate in CANDIDATES:
        readings = sweep(gate, CORNER, nodes, args.build)
        node, ron = worst(readings)
        folder = Path(args.build) / gate.name / "edge"
        crossings = edges(readings, lambda node: measure(gate, CORNER, node, folder))
        span = "crosses the limit at " + ", ".join(f"{x:.3f} V" for x in crossings) if crossings else "passes at every node"
        if not crossings and not judge(ron):
            span = "fails at every node"
        print(f"{gate.name:14s} n {gate.wn:g}/{gate.ln:g} p {gate.wp:g}/{gate.lp:g} boost {gate.boost:g} V: "
              f"worst {ron / 1e3:9.1f} kohm at {node:g} V, {span}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
