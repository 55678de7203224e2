import pytest

from nascol.layout import fc_ota
from nascol.netlist import parse_number, read_subcircuit

CORE = """** test input
.subckt fc_ota inp inn outp outn vdd vss vbn vbp vcp vcn cmfb
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4 m=1
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 m=1
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 m=1
XM3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
XM4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
XM5 outn vcp fn vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XM6 outp vcp fp vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XM7 outn vcn sn vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
XM8 outp vcn sp vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
XM9 sn cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=1
XM10 sp cmfb vss vss
+ sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=1
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, value", [("8", 8.0), ("0.42", 0.42), ("1.5u", 1.5e-6), ("100f", 1e-13),
                                         ("2meg", 2e6), ("-1e-3", -1e-3)])
def test_numbers(text, value):
    assert parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "8x", "1..2", "W", "1e"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        parse_number(text)


def test_core_with_a_continuation_line(tmp_path):
    circuit = read_subcircuit(write(tmp_path, CORE), "fc_ota")
    assert circuit.ports == list(fc_ota.PORTS)
    assert len(circuit.devices) == 11
    assert circuit.devices["XM10"].model == "nfet_01v8"
    assert circuit.devices["XM10"].pins == ["sp", "cmfb", "vss", "vss"]


def test_missing_file_and_subcircuit_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_subcircuit(tmp_path / "none.spice", "fc_ota")
    with pytest.raises(ValueError, match="no subcircuit"):
        read_subcircuit(write(tmp_path, CORE), "cds_column")


def test_foreign_device_fails(tmp_path):
    text = CORE.replace("sky130_fd_pr__nfet_01v8 L=2 W=8", "nmos_ideal L=2 W=8")
    with pytest.raises(ValueError, match="not a kit device"):
        read_subcircuit(write(tmp_path, text), "fc_ota")


def test_specs_from_the_core(tmp_path):
    _, specs = fc_ota.device_specs(write(tmp_path, CORE))
    assert specs["XM3"][1].w == 4.0 and specs["XM3"][1].nf == 4 and specs["XM3"][1].l == 2.0


@pytest.mark.parametrize("old, new, message", [
    ("W=16 nf=4 m=1\nXM4", "W=15.01 nf=4 m=1\nXM4", "whole fingers"),
    ("L=1 W=8 nf=4 m=1\nXM2", "L=1 W=8 nf=4 m=2\nXM2", "multiplier"),
    ("XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4", "XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=3",
     "equal"),
    ("inp inn outp outn vdd", "inn inp outp outn vdd", "ports"),
    ("W=4 nf=2 m=1\nXM8", "W=1.8 nf=2 m=1\nXM8", "below"),
])
def test_sizes_the_layout_cannot_draw(tmp_path, old, new, message):
    assert old in CORE
    with pytest.raises(ValueError, match=message):
        fc_ota.device_specs(write(tmp_path, CORE.replace(old, new, 1)))


def test_spacing_is_exact():
    stub = (0, 0, 80, 400)
    assert not fc_ota.overlaps(stub, (140, 0, 220, 400), 60)
    assert fc_ota.overlaps(stub, (139, 0, 219, 400), 60)
    assert fc_ota.overlaps((139, 0, 219, 400), stub, 60)
