import os
import re
import shutil
import subprocess
from pathlib import Path


class MagicError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic setup for sky130A at {path}")
    return path


def run(script, workdir, timeout=900):
    """Run one Tcl script in batch Magic inside workdir and return its output."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(Path(script).resolve())]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic timed out on {script}") from error
    output = result.stdout + result.stderr
    (workdir / (Path(script).stem + ".out")).write_text(output)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode} on {script}:\n{output[-2000:]}")

    # Magic reports Tcl errors and keeps going, so scan for them
    for line in output.splitlines():
        if re.match(r"^(Error|.*\berror while\b|invalid command name)", line):
            raise MagicError(f"magic reported an error on {script}: {line}")
    if "SCRIPT DONE" not in output:
        raise MagicError(f"magic stopped before the end of {script}:\n{output[-2000:]}")
    return output


class Tcl:
    """Magic commands, with every coordinate in internal units of 5 nm."""

    def __init__(self):
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def box(self, rect):
        x0, y0, x1, y1 = rect
        self.add(f"box {x0} {y0} {x1} {y1}")

    def paint(self, layer, rect):
        self.box(rect)
        self.add(f"paint {layer}")

    def text(self):
        return "\n".join(self.lines + ['puts "SCRIPT DONE"', "quit -noprompt", ""])
