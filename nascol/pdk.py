import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitMissing(RuntimeError):
    pass


DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
}

PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VDD_NOMINAL = 1.8
VDD_RANGE = (1.62, 1.98)


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V".replace("-", "m")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


KIT = "sky130A"


def combined_models(kit=None):
    kit = kit or KIT
    folder = pdk_root() / kit / "libs.tech" / "combined"
    if not (folder / "continuous" / "models_fet.spice").is_file():
        raise KitMissing(f"{kit} combined models not found under {folder} (set PDK_ROOT)")
    return folder


RES_CAP_CORNERS = ("nom", "high", "low")


def model_header(process, temp, kit=None, res="nom", cap="nom"):
    """Model cards of one process corner and resistor and capacitor corner, included file by file as signoff does."""
    if process not in PROCESS_CORNERS:
        raise ValueError(f"unknown process corner {process!r}, expected one of {', '.join(PROCESS_CORNERS)}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in RES_CAP_CORNERS:
            raise ValueError(f"unknown {name} corner {value!r}, expected one of {', '.join(RES_CAP_CORNERS)}")
    if (res == "nom") != (cap == "nom"):
        raise ValueError(f"the kit has no corner of res {res} with cap {cap}")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    folder = combined_models(kit)
    continuous = folder / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{res}.spice",
        continuous / f"parameters_cap_{cap}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        folder / "corners" / f"{process}.spice",
        folder / "corners" / process / "specialized_cells.spice",
        folder / "rescap" / f"{rescap}.spice",
        folder / "rescap" / f"{rescap}__lin.spice",
    ]
    for path in files:
        if not path.is_file():
            raise KitMissing(f"model file {path} is missing")

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in files]
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


# MIM CAPACITORS

MIM_MODELS = ("cap_mim_m3_1", "cap_mim_m3_2")
CORNER_FACTOR = 1.0  # as model_header sets it
PARAMETER = r"^\.param\s+{name}\s*=\s*\{{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}}"


def mim_parameters(cap="nom", kit=None):
    """Area density (F/um2) and the width and length added to the drawn size (um) of the kit's MIM model at a cap corner."""
    if cap not in RES_CAP_CORNERS:
        raise ValueError(f"unknown cap corner {cap!r}, expected one of {', '.join(RES_CAP_CORNERS)}")
    path = combined_models(kit) / "continuous" / f"parameters_cap_{cap}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitMissing(f"cannot read {path}: {error}") from None
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(PARAMETER.format(name=name), text, re.MULTILINE)
        try:
            values.append(float(match[1]) + CORNER_FACTOR * float(match[2]))
        except (TypeError, ValueError):
            raise KitMissing(f"{path}: no {name} of the form {{A+corner_factor*B}}") from None
    density, grow = values
    return density, grow * 1e6


def mim_capacitance(model, width, length, cap="nom", kit=None):
    """Capacitance (F) of one MIM capacitor of width and length in um, as the kit's model gives it without mismatch."""
    if model not in MIM_MODELS:
        raise ValueError(f"{model} is not one of {', '.join(MIM_MODELS)}")
    if not (width > 0 and length > 0):
        raise ValueError(f"{model} of {width:g} um by {length:g} um")
    density, grow = mim_parameters(cap, kit)
    return density * (width + grow) * (length + grow)
