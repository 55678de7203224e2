from dataclasses import dataclass
from pathlib import Path

from . import netlist, resistors, sweep

CORE = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10")
CORE_PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vbn", "vbp", "vcp", "vcn", "cmfb", "vcm", "vbcm",
              "phi1", "phi1_b", "phi2", "phi2_b")
# SC CMFB of fc_ota: sense and refresh capacitors, and a transmission gate (NMOS, PMOS) per switch
CMFB_CAPACITORS = ("CCP", "CCN", "CRP", "CRN")
CMFB_SWITCHES = {  # switch: NMOS and PMOS of its transmission gate, the two nodes it joins, the phase that closes it
    "out_p": ("M11", "M12", "outp", "rtp", "phi2"),
    "vcm_p": ("M13", "M14", "vcm", "rtp", "phi1"),
    "cmfb_p": ("M15", "M16", "cmfb", "rbp", "phi2"),
    "vbcm_p": ("M17", "M18", "vbcm", "rbp", "phi1"),
    "out_n": ("M19", "M20", "outn", "rtn", "phi2"),
    "vcm_n": ("M21", "M22", "vcm", "rtn", "phi1"),
    "cmfb_n": ("M23", "M24", "cmfb", "rbn", "phi2"),
    "vbcm_n": ("M25", "M26", "vbcm", "rbn", "phi1"),
}
SWITCH_MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
COLUMN_PORTS = ("colp", "refn", "outp", "outn", "fbp", "fbn", "sump", "sumn", "vdd", "vss", "vbn", "vbp", "vcp", "vcn",
                "cmfb", "vcm", "vbcm", "phi1", "phi1_b", "phi2", "phi2_b", "phi_az", "phi_az_b")
AUTOZERO_SWITCHES = {  # side: NMOS and PMOS of the gate across Cf, the two nodes it joins, the phase that closes it
    "p": ("MNP", "MPP", "sump", "fbn", "phi_az"),
    "n": ("MNN", "MPN", "sumn", "fbp", "phi_az"),
}
SWITCH_NAMES = tuple(name for switch in CMFB_SWITCHES.values() for name in switch[:2])
BIAS_PORTS = ("vdd", "vss", "vbn", "vbp", "vcp", "vcn", "vcm", "vbcm")
PAIR_UNIT = 4  # fingers of each pair device in one ABBA over BAAB unit of the common-centroid array


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    name: str
    device: str  # table name, for example nfet_01v8
    width: float  # um, all fingers
    length: float  # um
    fingers: int

    @property
    def model(self):
        return netlist.KIT_PREFIX + self.device


@dataclass(frozen=True)
class Segment:
    kind: str  # a type of nascol.resistors, the kit cell without its sky130_fd_pr__res_ prefix
    length: float  # um
    width: float = 0.35  # um; the 0p35 types are drawn at that width only


@dataclass(frozen=True)
class Capacitor:
    kind: str  # kit cell without its sky130_fd_pr__ prefix, for example cap_mim_m3_1
    width: float  # um
    length: float  # um


@dataclass(frozen=True)
class Cell:
    """One sized subcircuit: its ports, every device by instance name without the X, and the text to include."""
    name: str
    ports: tuple
    devices: dict  # "M0": Size, "RB1": Segment, "CCP": Capacitor
    pins: dict  # "M0": ("tail", "vbn", "vss", "vss")
    text: str  # every .subckt block of the file

    def sizes(self, names):
        missing = [name for name in names if name not in self.devices]
        if missing:
            raise DesignError(f"{self.name} has no instance X{missing[0]}")
        return {name: self.devices[name] for name in names}


def subcircuit_text(path):
    kept, inside = [], False
    for line in Path(path).read_text().splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        if inside:
            kept.append(line)
        if keyword == ".ends":
            inside = False
    return "\n".join(kept) + "\n"


def number(item, key):
    try:
        return item.number(key)
    except ValueError as error:
        raise DesignError(f"{item.name}: {error}") from None


def read(path, name, ports=None):
    """The sized cell NAME of a netlist; FETs must be whole fingers of their table's finger width, m and mult 1."""
    try:
        cell = netlist.read_subcircuit(path, name)
    except (OSError, ValueError) as error:
        raise DesignError(str(error)) from None
    found = tuple(port.lower() for port in cell.ports)
    if ports is not None and found != tuple(ports):
        raise DesignError(f"{name} ports are {' '.join(found)}, expected {' '.join(ports)}")

    devices, pins = {}, {}
    for instance, item in cell.devices.items():
        key = instance[1:] if instance.startswith("X") else instance
        for multiplier in ("m", "mult"):
            if multiplier in item.params and number(item, multiplier) != 1:
                raise DesignError(f"{instance} has {multiplier}={item.params[multiplier]}; repeat the instance instead")
        if item.model.startswith("res_"):
            kind = item.model.removeprefix("res_")
            if kind not in resistors.TYPES:
                raise DesignError(f"{instance} is {item.model}, which nascol.resistors does not measure")
            width = number(item, "w") if "w" in item.params else resistors.TYPES[kind].width
            devices[key] = Segment(kind, number(item, "l"), width)
        elif item.model.startswith("cap_mim_"):
            devices[key] = Capacitor(item.model, number(item, "w"), number(item, "l"))
        elif key in SWITCH_NAMES:
            if item.model not in SWITCH_MODELS:
                raise DesignError(f"{instance} is {item.model}; a CMFB switch is one of {', '.join(SWITCH_MODELS)}")
            if "nf" in item.params and number(item, "nf") != 1:
                raise DesignError(f"{instance} has nf={item.params['nf']}; a CMFB switch gate is one finger")
            devices[key] = Size(key, item.model, number(item, "w"), number(item, "l"), 1)
        else:
            if item.model not in sweep.FINGER_WIDTH:
                raise DesignError(f"{instance} is {item.model}, which the tables do not hold")
            width, length = number(item, "w"), number(item, "l")
            fingers = number(item, "nf") if "nf" in item.params else 1.0
            finger = sweep.FINGER_WIDTH[item.model]
            if abs(fingers - round(fingers)) > 1e-9 or abs(width / fingers - finger) > 1e-6:
                raise DesignError(f"{instance} has fingers of {width / fingers:g} um, the tables hold {finger:g} um")
            devices[key] = Size(key, item.model, width, length, int(round(fingers)))
        pins[key] = tuple(item.pins)
    return Cell(name, found, devices, pins, subcircuit_text(path))


def bias_nodeset(instance, vdd, vbcm):
    """A .nodeset near the running state for an instance of cgm_bias whose vbcm port is on the net VBCM.

    Without the nodes of the vbcm half-core Newton can wander at the cold, high-supply corners.
    """
    return (f".nodeset v({instance}.nb)=0.65 v({instance}.pb)={vdd - 1.1:g} v({instance}.rbf)={vdd - 0.3:g} "
            f"v({instance}.rbs)=0.25 v({instance}.rbt)=0.2 v({vbcm})=0.6")
