import argparse
import sys
from pathlib import Path

from nascol.netlist import logical_lines, parse_number


class WiringError(Exception):
    pass


def net_of(node):
    """Magic names the pieces of a net NET__labelNxnM when it extracts resistance."""
    return node.split("__", 1)[0]


def per_net(path, cell):
    """Wiring capacitance of each net in fF, a coupling capacitor counted on both of its nets, and the total."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist at {path}")
    inside = found = False
    totals, total = {}, 0.0
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise WiringError(f"{path}: capacitor line without two nodes and a value: {line}")
            try:
                value = parse_number(words[3]) * 1e15
            except ValueError:
                raise WiringError(f"{path}: capacitor {words[0]} has no value: {words[3]!r}") from None
            for net in {net_of(words[1]), net_of(words[2])}:
                totals[net] = totals.get(net, 0.0) + value
            total += value
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    if not totals:
        raise WiringError(f"{path}: {cell} holds no wiring capacitor")
    return totals, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nascol.wiring",
                                     description="Wiring capacitance per net of a netlist that Magic extracted.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="fc_ota")
    arguments = parser.parse_args(argv)
    try:
        totals, total = per_net(arguments.netlist, arguments.cell)
    except (WiringError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    for net in sorted(totals):
        print(f"{net:<10}{totals[net]:>9.1f} fF")
    print(f"{'total':<10}{total:>9.1f} fF, each capacitor once")
    return 0


if __name__ == "__main__":
    sys.exit(main())
