import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "column.limits.toml"
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.98)


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float
    vcm: float | None  # None on the lines of cgm_bias, which sets its own
    current_scale: float  # bias current against its 27 C value
    res: str = "nom"
    cap: str = "nom"

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V".replace("-", "m")

    def __str__(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V"


def locked_corners(path=LIMITS):
    """(process, temp, vdd, res, cap) of each locked corner."""
    try:
        table = tomllib.loads(Path(path).read_text())
        return [(entry["process"], float(entry["temp"]), float(entry["vdd"]), entry.get("res", "nom"), entry.get("cap", "nom"))
                for entry in table["corner"]]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners of {path}: {error}") from None


def block_corner(process, temp, vdd, res="nom", cap="nom"):
    """A corner on the lines of cgm_bias, which sets its own currents and vcm."""
    return Corner(process, float(temp), float(vdd), None, 1.0, res, cap)


def grid(path=LIMITS):
    """Every process corner of the locked table with its res and cap corner, at every temperature and supply of the row."""
    corners = []
    for process, _, _, res, cap in locked_corners(path):
        for temp in TEMPS:
            for vdd in SUPPLIES:
                corners.append(block_corner(process, temp, vdd, res, cap))
    return corners
