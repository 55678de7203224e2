import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|iteration limit reached|"
    r"singular matrix|no convergence|is not available|no such vector|unable to open|could not find|"
    r"unknown subckt|undefined parameter|too (few|many) parameters|no such command|can't find model|transient op started",
    re.IGNORECASE,
)

# Every deck gets these from its run folder. ngbehavior=hsa is the kit's own setting for W and nf.
SPICE_INIT = [
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set numdgt=10",
]

# Hang guard only. The decks bound their own work by iteration counts, but ngspice falls back to a
# transient operating point when gmin and source stepping fail, and that can run for many minutes.
HANG_SECONDS = 300


class SpiceError(RuntimeError):
    pass


def parse_values(text, names):
    """Values of the lines `name = number` for the names asked for, keyed in lower case."""
    wanted = [name.lower() for name in names]
    seen = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in wanted:
            seen.setdefault(name, []).append(match[2])

    values = {}
    for name in wanted:
        if name not in seen:
            raise SpiceError(f"{name} is missing from the ngspice output")
        if len(seen[name]) > 1:
            raise SpiceError(f"{name} is printed {len(seen[name])} times")
        text_value = seen[name][0]
        if not NUMBER.fullmatch(text_value):
            raise SpiceError(f"{name} = {text_value!r} is not a number")
        values[name] = float(text_value)
    return values


def find_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run_deck(deck, folder):
    """Run one deck in batch mode in its own folder and return its standard output."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("deck.sp", "deck.log", "deck.err"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    with open(folder / "deck.log", "w") as log, open(folder / "deck.err", "w") as err:
        try:
            done = subprocess.run(
                [executable, "-b", "deck.sp"],
                cwd=folder,
                stdout=log,
                stderr=err,
                stdin=subprocess.DEVNULL,
                env=environment,
                timeout=HANG_SECONDS,
            )
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice hung for {HANG_SECONDS} s in {folder}") from None

    output = (folder / "deck.log").read_text(errors="replace")
    messages = (folder / "deck.err").read_text(errors="replace")
    problems = find_errors(output) + find_errors(messages)
    if done.returncode != 0:
        problems.insert(0, f"exit code {done.returncode}")
    if problems:
        shown = "; ".join(problems[:3])
        raise SpiceError(f"ngspice failed in {folder}: {shown}")
    return output


def run(deck, folder, names):
    """Run one deck and return the named values."""
    return parse_values(run_deck(deck, folder), names)
