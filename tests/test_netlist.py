import pytest

from nascol.layout import fc_ota
from nascol.layout.devices import Geometry, Spec
from nascol.netlist import parse_number, read_subcircuit

CORE = """** test input
.subckt fc_ota inp inn outp outn vdd vss vbn vbp vcp vcn cmfb vcm vbcm phi1 phi1_b phi2 phi2_b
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


# SIZED CORES
PAIR = ("L=1 W=8 nf=4 m=1\nXM2", "L=1 W=8 nf=4 m=1\nXM3")


def pair_of(core, width, fingers):
    for line in PAIR:
        core = core.replace(line, line.replace("W=8 nf=4", f"W={width} nf={fingers}"), 1)
    return core


@pytest.mark.parametrize("width, fingers", [(16, 8), (24, 12)])
def test_pair_of_whole_units_is_drawn(tmp_path, width, fingers):
    _, specs = fc_ota.device_specs(write(tmp_path, pair_of(CORE, width, fingers)))
    assert specs["XM1"][1].nf == specs["XM2"][1].nf == fingers
    assert specs["XM1"][1].w == 2.0


@pytest.mark.parametrize("width, fingers", [(12, 6), (4, 2), (10, 5)])
def test_pair_of_part_units_is_refused(tmp_path, width, fingers):
    with pytest.raises(ValueError, match=f"M1 and M2 have nf={fingers} each, which is not a multiple of 4"):
        fc_ota.device_specs(write(tmp_path, pair_of(CORE, width, fingers)))


def test_single_finger_device_is_drawn(tmp_path):
    text = CORE.replace("XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4",
                        "XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1")
    _, specs = fc_ota.device_specs(write(tmp_path, text))
    assert specs["XM0"][1].nf == 1 and specs["XM0"][1].w == 2.0


@pytest.mark.parametrize("fingers", [4, 8, 12, 40])
def test_pair_rows_are_common_centroid(fingers):
    rows = fc_ota.pair_rows(fingers)
    assert len(rows) == 2
    for row in rows:
        assert row[0] == row[-1] == "D" and "D" not in row[1:-1]
        assert row.count("A") == row.count("B") == fingers // 2
        slots = {kind: [index for index, found in enumerate(row) if found == kind] for kind in "AB"}
        assert sum(slots["A"]) == sum(slots["B"])


def test_first_cut_pair_rows():
    assert fc_ota.pair_rows(4) == ["DABBAD", "DBAABD"]
    assert fc_ota.pair_rows(8) == ["DABBAABBAD", "DBAABBAABD"]


def test_pair_rows_of_part_units_fail():
    with pytest.raises(ValueError, match="nf=6"):
        fc_ota.pair_rows(6)


def device_geometry(stripes):
    # stripes 40 units wide at the given left edges, in a ring 133 units clear of the outer stripes
    boxes = [(x, 0, x + 40, 400) for x in stripes]
    bbox = (stripes[0] - 133, -100, stripes[-1] + 40 + 133, 500)
    return Geometry(bbox=bbox, diff=(stripes[0], 0, stripes[-1] + 40, 400), stripes=boxes)


@pytest.mark.parametrize("stripes, span, width", [
    ([0, 264], (-208, 512), 740),         # one finger: widened to LANDING, centred, wider than its ring
    ([0, 340, 680], (0, 720), 986),       # exactly LANDING: kept
    ([0, 341, 682], (0, 722), 988),       # one unit over: kept
    ([0, 500], (-90, 630), 806),          # widened inside its ring
])
def test_strap_span(stripes, span, width):
    spec = Spec("nfet_01v8", 2.0, 1.0, len(stripes) - 1, guard=True)
    builder = fc_ota.Builder({spec.key(): ("dev", device_geometry(stripes))})
    assert builder.strap_span(spec) == span
    assert builder.device_size(spec) == (width, 600)


def ring_side(owner, y):
    return fc_ota.Terminal("vdd", y, 0, 400, on_met1=True, ring=owner)


def test_rings_of_equal_width_are_each_connected():
    # M3 and M5 of one size stack with their rings at the same x
    builder = fc_ota.Builder({})
    stubs, _ = builder.plan_net("vdd", [ring_side("XM3", 100), ring_side("XM3", 700),
                                        ring_side("XM5", 900), ring_side("XM5", 1500)], 800)
    assert sorted(terminal.y for _, terminal, _ in stubs) == [700, 900]
