import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


@dataclass
class Device:
    name: str
    pins: list
    model: str
    params: dict = field(default_factory=dict)

    def number(self, key):
        if key not in self.params:
            raise ValueError(f"{self.name} has no {key}")
        return parse_number(self.params[key])


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    """Read one subcircuit of kit transistors and resistors from a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path}")
    current = None
    found = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
            if current.name == name:
                found = current
        elif keyword.startswith(".ends"):
            current = None
        elif current is found and found is not None and keyword.startswith("x"):
            pins = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            params = {key.lower(): value for key, value in params.items()}
            model = pins.pop()
            if not model.startswith(KIT_PREFIX):
                raise ValueError(f"{words[0]} in {name} is {model}, not a kit device")
            kind = model[len(KIT_PREFIX):]
            expected = 3 if kind.startswith("res_") else 2 if kind.startswith("cap_mim_") else 4
            if len(pins) != expected:
                raise ValueError(f"{words[0]} in {name} has {len(pins)} pins, a {model} has {expected}")
            found.devices[words[0].upper()] = Device(words[0].upper(), pins, model[len(KIT_PREFIX):], params)
    if found is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    if not found.devices:
        raise ValueError(f"subcircuit {name} in {path} has no devices")
    return found
