from dataclasses import dataclass

from . import pdk, spice

QUANTITIES = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vth", "vdsat", "cgg")


@dataclass(frozen=True)
class Bias:
    current: float  # A, drain current
    vds: float  # V, magnitude
    vsb: float = 0.0  # V, magnitude


def instance_path(kind):
    return f"m.xprobe.m{pdk.DEVICES[kind]}"


def probe_deck(kind, wf, nf, length, bias, process, temp):
    """One device held at a drain current and |VDS| by a gate servo."""
    model = pdk.DEVICES[kind]
    width = round(wf * nf, 6)
    if kind.startswith("n"):
        lines = [
            f"vsrc s 0 {bias.vsb:g}",
            f"vdrain dref 0 {bias.vsb + bias.vds:g}",
            f"iload 0 d {bias.current:g}",
            "eservo g 0 d dref 1000",
            f"xprobe d g s 0 {model} l={length:g} w={width:g} nf={nf}",
        ]
    else:
        top = 1.8 + bias.vsb + bias.vds
        lines = [
            f"vbulk b 0 {top:g}",
            f"vsrc s 0 {top - bias.vsb:g}",
            f"vdrain dref 0 {top - bias.vsb - bias.vds:g}",
            f"iload d 0 {bias.current:g}",
            f"vgtop gtop 0 {top - bias.vsb:g}",
            "eservo g gtop d dref 1000",
            f"xprobe d g s b {model} l={length:g} w={width:g} nf={nf}",
        ]

    path = instance_path(kind)
    control = ["op"] + [f"let {name}_probe = @{path}[{name}]" for name in QUANTITIES]
    control += [f"print {name}_probe" for name in QUANTITIES]
    return "\n".join(
        [
            f"* {model} probe, {process} {temp:g} C",
            pdk.model_header(process, temp).rstrip(),
            ".option itl1=500",
            *lines,
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )


def operating_point(kind, wf, nf, length, bias, process, temp, folder):
    deck = probe_deck(kind, wf, nf, length, bias, process, temp)
    raw = spice.run(deck, folder, [f"{name}_probe" for name in QUANTITIES])
    point = {name: abs(raw[f"{name}_probe"]) for name in QUANTITIES}
    point["gm_id"] = point["gm"] / point["id"]
    point["gm_gds"] = point["gm"] / point["gds"]
    return point
