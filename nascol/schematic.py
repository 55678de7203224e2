import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nascol.pdk import pdk_root

ROOT = Path(__file__).resolve().parent.parent

XSCHEM_SECONDS = 120

# Fields after the tag that are not in braces, per record kind. P has 2 plus 2 per point.
NUMBER_FIELDS = {"v": 0, "G": 0, "K": 0, "V": 0, "S": 0, "E": 0, "F": 0,
                 "L": 5, "B": 5, "A": 6, "T": 6, "N": 4, "C": 4, "P": None}
BLOCK_COUNT = {"T": 2, "C": 2}
PIN_LAYER = 5
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
LOG_PROBLEM = re.compile(r"error|warning|unable to|not found|missing|malformed", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


@dataclass
class Record:
    tag: str
    line: int
    numbers: list = field(default_factory=list)
    blocks: list = field(default_factory=list)
    spans: list = field(default_factory=list)  # (start, end) of each block's text in the file


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict


# SCHEMATIC FILE FORMAT

def read_records(text, source="schematic"):
    """Records of an xschem .sch or .sym file. Raises NetlistError where the text is not that format."""
    records = []
    position, line, size = 0, 1, len(text)
    while True:
        while position < size and text[position].isspace():
            line += text[position] == "\n"
            position += 1
        if position >= size:
            if not records:
                raise NetlistError(f"{source}: empty file")
            return records

        tag, start_line = text[position], line
        if tag in "[]":
            end = text.find("\n", position)
            end = size if end < 0 else end
            if text[position + 1:end].strip():
                raise NetlistError(f"{source}:{line}: text after '{tag}'")
            records.append(Record(tag, line))
            position = end
            continue
        if tag not in NUMBER_FIELDS:
            raise NetlistError(f"{source}:{line}: unknown record {tag!r}")

        record = Record(tag, start_line)
        outside, block, depth = [], [], 0
        position += 1
        while position < size:
            char = text[position]
            if depth == 0 and char == "\n":
                break
            if char == "\n":
                line += 1
            if depth and char == "\\" and position + 1 < size:
                block.append(text[position:position + 2])
                line += text[position + 1] == "\n"
                position += 2
                continue
            position += 1
            if char == "{":
                depth += 1
                if depth == 1:
                    block, start = [], position
                    continue
            elif char == "}":
                if depth == 0:
                    raise NetlistError(f"{source}:{line}: unmatched '}}'")
                depth -= 1
                if depth == 0:
                    record.blocks.append("".join(block))
                    record.spans.append((start, position - 1))
                    outside.append(" ")
                    continue
            if depth:
                block.append(char)
            else:
                outside.append(char)

        if depth:
            raise NetlistError(f"{source}:{start_line}: record {tag} is not closed")
        fields = "".join(outside).split()
        bad = [value for value in fields if not NUMBER.match(value)]
        if bad:
            raise NetlistError(f"{source}:{start_line}: record {tag} has a field that is not a number ({bad[0]})")
        record.numbers = [float(value) for value in fields]
        check_shape(record, source)
        records.append(record)


def check_shape(record, source):
    expected = NUMBER_FIELDS[record.tag]
    if expected is None:
        points = int(record.numbers[1]) if len(record.numbers) > 1 else 0
        expected = 2 + 2 * points
    blocks = BLOCK_COUNT.get(record.tag, 1)
    if len(record.numbers) != expected or len(record.blocks) != blocks:
        raise NetlistError(
            f"{source}:{record.line}: record {record.tag} has {len(record.numbers)} numbers and "
            f"{len(record.blocks)} blocks, expected {expected} and {blocks}")


def attribute(block, name):
    match = re.search(rf'(?:^|\s){re.escape(name)}=("(?:[^"\\]|\\.)*"|\S+)', block)
    if not match:
        return None
    return match[1][1:-1] if match[1].startswith('"') else match[1]


def symbol_pins(symbol):
    """Pin names of a symbol in file order, which is the port order xschem gives the subcircuit."""
    records = read_records(symbol.read_text(errors="replace"), str(symbol))
    pins = [attribute(record.blocks[0], "name") for record in records
            if record.tag == "B" and int(record.numbers[0]) == PIN_LAYER]
    if not pins or None in pins:
        raise NetlistError(f"{symbol}: no named pins")
    return pins


# NETLIST CHECK

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def check_netlist(text, cell, ports):
    """Devices of the one subcircuit in an xschem cell netlist. Raises NetlistError on anything else."""
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"xschem left out instances: {'; '.join(line.strip('* ') for line in missing)}")

    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"no .subckt line for {cell}")

    subckt = None
    ended = False
    devices = []
    for line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"more than one .subckt line: {line}")
            subckt = words
            continue
        if keyword == ".ends":
            if subckt is None or ended:
                raise NetlistError(".ends without its .subckt")
            ended = True
            continue
        if subckt is None or ended:
            raise NetlistError(f"line outside the subcircuit: {line}")
        if keyword.startswith("."):
            raise NetlistError(f"control line inside the subcircuit: {line}")
        devices.append(parse_device(words))

    expected = [".subckt", cell, *ports]
    if [word.lower() for word in subckt] != [word.lower() for word in expected]:
        raise NetlistError(f"subcircuit line is '{' '.join(subckt)}', expected '{' '.join(expected)}'")
    if not ended:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if not devices:
        raise NetlistError(f"subcircuit {cell} contains no devices")
    return devices


def parse_device(words):
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) < 2:
        raise NetlistError(f"device line without nodes and model: {' '.join(words)}")
    return Device(words[0], tuple(positional[:-1]), positional[-1], params)


def own_subcircuit(text, cell, library):
    """TEXT without the subcircuits of the library's cells that CELL places, and the names of those cells.

    Each placed cell has its own netlist beside this one, and signoff takes it from there.
    """
    kept, placed, skipping = [], [], False
    for line in text.splitlines(keepends=True):
        words = line.split()
        if words[:3] == ["*", "expanding", "symbol:"]:
            skipping = True
        elif words and words[0].lower() == ".subckt" and words[1:2] != [cell]:
            name = words[1] if len(words) > 1 else ""
            if not ((Path(library) / f"{name}.sym").is_file() and (Path(library) / f"{name}.sch").is_file()):
                raise NetlistError(f"{cell} places subcircuit '{name}', which is no cell of {library}")
            placed.append(name)
            skipping = True
        elif skipping and words and words[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise NetlistError(f"a subcircuit that {cell} places has no .ends")
    return "".join(kept), placed


# XSCHEM RUN

def xschem_environment():
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(pdk_root())

    # xschem -x still tries the X server named in DISPLAY before it falls back to text mode.
    environment.pop("DISPLAY", None)

    # Parallel runs can exit without a netlist when HOME has no .xschem folder, and CI starts with an empty HOME.
    home = Path(environment.get("HOME") or Path.home())
    try:
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise NetlistError(f"cannot create {home / '.xschem'}: {error}") from None
    return environment


def log_problems(text):
    """Error, warning and skipped-record lines of an xschem log, each once."""
    problems = []
    lines = iter(text.splitlines())
    for line in lines:
        line = line.strip()
        if line == "SKIP RECORD":
            skipped = next(lines, "").strip()
            line = f"skipped record: {skipped}"
        elif line.startswith("---") or not LOG_PROBLEM.search(line):
            continue
        if line not in problems:
            problems.append(line)
    return problems


def summary(problems, limit=6):
    shown = "; ".join(problems[:limit])
    if len(problems) > limit:
        shown += f"; and {len(problems) - limit} more"
    return shown or "no message"


def run_xschem(schematic, rundir, lvs=True, library=None):
    """Netlist text that xschem writes for one schematic in a fresh RUNDIR, after its own checks.

    A bench is netlisted with lvs=False, as a top-level deck, and LIBRARY is the folder of the cell symbols
    that it places."""
    schematic = Path(schematic).resolve()
    rundir = Path(rundir).resolve()
    executable = shutil.which("xschem")
    if executable is None:
        raise NetlistError("xschem not found on PATH")
    rcfile = pdk_root() / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"kit xschemrc {rcfile} not found")

    # Fresh run folder
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    log = rundir / "xschem.log"
    command = [executable, "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set lvs_netlist " + ("1" if lvs else "0"),
               "-o", str(rundir), str(schematic)]
    (rundir / "command").write_text(shlex.join(command) + "\n")

    # Run
    environment = xschem_environment()
    if library is not None:
        environment["XSCHEM_USER_LIBRARY_PATH"] = str(Path(library).resolve())
    try:
        result = subprocess.run(command, cwd=rundir, env=environment, capture_output=True,
                                text=True, timeout=XSCHEM_SECONDS, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not finish within {XSCHEM_SECONDS} s on {schematic}") from None
    (rundir / "stdout").write_text(result.stdout)
    (rundir / "stderr").write_text(result.stderr)
    log_text = log.read_text(errors="replace") if log.is_file() else ""

    # xschem exits with 0 after it skips an unreadable record or a symbol it cannot find, so the log is read too.
    problems = log_problems(log_text + "\n" + result.stderr)
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode} on {schematic}: {summary(problems)}")
    if problems:
        raise NetlistError(f"xschem reported problems on {schematic}: {summary(problems)}")
    written = rundir / f"{schematic.stem}.spice"
    if not written.is_file():
        raise NetlistError(f"xschem wrote no netlist for {schematic} (see {log})")
    return written.read_text(errors="replace")


def netlist(schematic, outdir, rundir=None):
    """Write OUTDIR/CELL.spice, the LVS netlist of one cell schematic, and return its path."""
    schematic = Path(schematic).resolve()
    outdir = Path(outdir)
    cell = schematic.stem
    target = outdir / f"{cell}.spice"
    rundir = Path(rundir) if rundir else outdir.parent / "xschem" / cell

    # Stale output
    target.unlink(missing_ok=True)

    # Inputs
    if not schematic.is_file():
        raise NetlistError(f"schematic {schematic} not found")
    read_records(schematic.read_text(errors="replace"), str(schematic))
    symbol = schematic.with_suffix(".sym")
    if not symbol.is_file():
        raise NetlistError(f"symbol {symbol} not found, so the port order is undefined")
    ports = symbol_pins(symbol)

    # Netlist
    text, _ = own_subcircuit(run_xschem(schematic, rundir, library=schematic.parent), cell, schematic.parent)
    check_netlist(text, cell, ports)

    outdir.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".spice.partial")
    partial.write_text(text)
    os.replace(partial, target)
    return target


def bench_netlist(schematic, outdir, library=ROOT / "xschem", rundir=None):
    """Write OUTDIR/BENCH.spice, the top-level deck of one bench schematic that places the cells of LIBRARY."""
    schematic = Path(schematic).resolve()
    outdir = Path(outdir)
    target = outdir / f"{schematic.stem}.spice"
    rundir = Path(rundir) if rundir else outdir.parent / "xschem" / f"bench_{schematic.stem}"
    target.unlink(missing_ok=True)
    if not schematic.is_file():
        raise NetlistError(f"bench {schematic} not found")
    read_records(schematic.read_text(errors="replace"), str(schematic))

    text = run_xschem(schematic, rundir, lvs=False, library=library)
    if not text.strip():
        raise NetlistError(f"xschem wrote an empty deck for {schematic}")
    if ".end" not in [line.strip().lower() for line in text.splitlines()]:
        raise NetlistError(f"the deck of {schematic} has no .end line")

    outdir.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".spice.partial")
    partial.write_text(text)
    os.replace(partial, target)
    return target


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    bench = arguments[:1] == ["--bench"]
    arguments = arguments[1:] if bench else arguments
    if len(arguments) != 2:
        print("usage: python3 -m nascol.schematic [--bench] SCHEMATIC.sch OUTDIR", file=sys.stderr)
        return 2
    try:
        target = (bench_netlist if bench else netlist)(arguments[0], arguments[1])
    except NetlistError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    print(f"schematic: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
