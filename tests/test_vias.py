from pathlib import Path

import klayout.db as kdb
import pytest

from nascol.vias import Count, Nets, ViaCountError, count, main

CASES = Path(__file__).resolve().parent / "cases" / "vias"
NETLIST = CASES / "pair.spice"
WITH_CAPACITOR = CASES / "pair_cap.spice"

# TEST DEVICE GEOMETRY (nm)
PITCH = 500  # stripe to stripe
STRIPE = 200
HEIGHT = 1000  # diffusion
PAD_Y = 1350  # gate pad centre
STRAP_Y = {"source": 300, "drain": 700, "gate": PAD_Y}
RING_Y = -850

LAYER = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "psdm": (94, 20),
         "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
         "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}

# name, origin x, fingers, gate, source, drain
DEVICES = [("TESTA0", 0, 2, "g1", "s", "a"), ("TESTB1", 6000, 3, "g2", "s", "b")]


def build(path, drop=(), model="nfet_01v8", capacitor=False, join=False):
    """Two nfets in kit-named cells with their rings, strapped on met2.

    drop lists the via1 to leave out as (device index, "terminal", "gate" or "ring", index). capacitor adds a
    MIM capacitor from a (top plate) to b (bottom plate), and join a met1 bar from one ring to the other.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")

    def put(cell, layer, box):
        cell.shapes(layout.layer(*LAYER[layer])).insert(box)

    def stack(cell, box):
        for layer in ("licon", "li1", "mcon", "met1"):
            put(cell, layer, box)

    def via(x, y, device, kind, index):
        if (device, kind, index) not in drop:
            put(top, "via1", kdb.Box(x - 75, y - 75, x + 75, y + 75))

    for device, (suffix, origin, fingers, gate, source, drain) in enumerate(DEVICES):
        cell = layout.create_cell(f"sky130_fd_pr__{model}_{suffix}")
        width = fingers * PITCH + STRIPE

        # DEVICE CELL
        put(cell, "diff", kdb.Box(0, 0, width, HEIGHT))
        for finger in range(fingers + 1):
            stack(cell, kdb.Box(finger * PITCH, 100, finger * PITCH + STRIPE, HEIGHT - 100))
        for finger in range(fingers):
            x = finger * PITCH + 350
            put(cell, "poly", kdb.Box(x - 75, -200, x + 75, PAD_Y + 150))
            stack(cell, kdb.Box(x - 100, PAD_Y - 100, x + 100, PAD_Y + 100))
        ring = kdb.Region(kdb.Box(-1000, -1000, width + 1000, 2500))
        ring -= kdb.Region(kdb.Box(-700, -700, width + 700, 2200))
        cell.shapes(layout.layer(*LAYER["tap"])).insert(ring)
        cell.shapes(layout.layer(*LAYER["psdm"])).insert(ring)
        stack(cell, kdb.Box(0, -950, width, -750))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(origin, 0)))

        # STRAPS AND LABELS
        put(top, "met1", kdb.Box(origin + 250, PAD_Y - 100, origin + width - 250, PAD_Y + 100))
        for kind, net in (("source", source), ("drain", drain), ("gate", gate)):
            y = STRAP_Y[kind]
            put(top, "met2", kdb.Box(origin - 100, y - 100, origin + width + 100, y + 100))
            top.shapes(layout.layer(69, 5)).insert(kdb.Text(net, kdb.Trans(origin, y)))
        for finger in range(fingers + 1):
            via(origin + finger * PITCH + 100, STRAP_Y["drain" if finger % 2 else "source"], device, "terminal", finger)
        for finger in range(fingers):
            via(origin + finger * PITCH + 350, PAD_Y, device, "gate", finger)
        middle = origin + width // 2
        put(top, "met2", kdb.Box(middle - 150, RING_Y - 150, middle + 150, RING_Y + 150))
        top.shapes(layout.layer(69, 5)).insert(kdb.Text("vss", kdb.Trans(middle, RING_Y)))
        via(middle, RING_Y, device, "ring", 0)

    if join:
        put(top, "met1", kdb.Box(DEVICES[0][1] + 1000, -950, DEVICES[1][1], -750))

    # MIM CAPACITOR: the via3 over capm joins only the top plate to met4
    if capacitor:
        cell = layout.create_cell("sky130_fd_pr__cap_mim_m3_1_TESTC2")
        put(cell, "met3", kdb.Box(0, 0, 3000, 3000))
        put(cell, "capm", kdb.Box(200, 200, 2800, 2800))
        put(cell, "via3", kdb.Box(1400, 1400, 1600, 1600))
        put(cell, "met4", kdb.Box(300, 300, 2700, 2700))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(12000, 0)))
        top.shapes(layout.layer(71, 5)).insert(kdb.Text("a", kdb.Trans(13500, 1500)))
        top.shapes(layout.layer(70, 5)).insert(kdb.Text("b", kdb.Trans(12100, 100)))

    layout.write(str(path))
    return path


def table(result):
    return {device: tuple(counts.values()) for device, counts in result.devices.items()}


# COUNTS ON A SMALL LAYOUT
def test_counts_every_terminal_and_ring(tmp_path):
    result = count(build(tmp_path / "pair.gds"), NETLIST, "pair")
    assert table(result) == {"XM0": (2, 2, 1), "XM1": (3, 2, 2)}
    assert result.rings == {("XM0",): 1, ("XM1",): 1}
    assert result.dummies == 0
    assert result.least("gate") == (2, ["M0"])
    assert result.least("source") == (2, ["M0", "M1"])
    assert result.least("drain") == (1, ["M0"])


def test_dropped_gate_via1_reads_one_fewer(tmp_path):
    result = count(build(tmp_path / "pair.gds", drop={(1, "gate", 0)}), NETLIST, "pair")
    assert table(result) == {"XM0": (2, 2, 1), "XM1": (2, 2, 2)}
    assert result.least("gate") == (2, ["M0", "M1"])


def test_dropped_ring_via1_reads_zero(tmp_path):
    result = count(build(tmp_path / "pair.gds", drop={(0, "ring", 0)}), NETLIST, "pair")
    assert result.rings == {("XM0",): 0, ("XM1",): 1}
    assert result.least("ring") == (0, ["M0"])


def test_cli_prints_the_least(tmp_path, capsys):
    assert main([str(build(tmp_path / "pair.gds")), "--netlist", str(NETLIST), "--cell", "pair"]) == 0
    assert "least gate via1: 2 at M0" in capsys.readouterr().out


def test_low_threshold_switches_are_counted(tmp_path):
    netlist = tmp_path / "lvt.spice"
    netlist.write_text(NETLIST.read_text().replace("nfet_01v8 ", "nfet_01v8_lvt "))
    result = count(build(tmp_path / "pair.gds", model="nfet_01v8_lvt"), netlist, "pair")
    assert table(result) == {"XM0": (2, 2, 1), "XM1": (3, 2, 2)}


def test_rings_joined_on_met1_count_as_one(tmp_path, capsys):
    result = count(build(tmp_path / "pair.gds", join=True), NETLIST, "pair")
    assert result.rings == {("XM0", "XM1"): 2}
    assert result.least("ring") == (2, ["M0/M1"])
    assert "the rings of M0, M1 are joined on met1" in result.lines()


def test_capacitor_is_left_out_and_its_plates_stay_apart(tmp_path):
    result = count(build(tmp_path / "pair.gds", capacitor=True), WITH_CAPACITOR, "pair")
    assert result.capacitors == ("XC0",)
    assert table(result) == {"XM0": (2, 2, 1), "XM1": (3, 2, 2)}
    assert any(line.startswith("left out: C0, MIM capacitors") for line in result.lines())


def test_capacitor_plates_are_two_nets(tmp_path):
    layout = kdb.Layout()
    layout.read(str(build(tmp_path / "pair.gds", capacitor=True)))
    nets = Nets(layout, layout.cell("pair"), metals=5, labels=True)
    assert nets.name_at(nets.metals[3], kdb.DPoint(12.1, 0.1)) == "b"
    assert nets.name_at(nets.metals[4], kdb.DPoint(13.5, 1.5)) == "a"


@pytest.mark.parametrize("capacitor, netlist", [(True, NETLIST), (False, WITH_CAPACITOR)])
def test_capacitor_count_that_differs_fails(tmp_path, capacitor, netlist):
    with pytest.raises(ViaCountError, match="generated MIM capacitors"):
        count(build(tmp_path / "pair.gds", capacitor=capacitor), netlist, "pair")


# LEAST
@pytest.mark.parametrize("first, second, expected", [
    (3, 5, (3, ["M0"])),
    (5, 3, (3, ["M1"])),
])
def test_least_terminal_in_both_orders(first, second, expected):
    devices = {"XM0": {"gate": first, "source": 9, "drain": 9}, "XM1": {"gate": second, "source": 9, "drain": 9}}
    assert Count(devices, {}, 0).least("gate") == expected


@pytest.mark.parametrize("first, second, expected", [
    (1, 2, (1, ["M0"])),
    (2, 1, (1, ["M1/M2"])),
])
def test_least_ring_in_both_orders(first, second, expected):
    assert Count({}, {("XM0",): first, ("XM1", "XM2"): second}, 0).least("ring") == expected


def test_least_without_connections_fails():
    with pytest.raises(ViaCountError):
        Count({}, {}, 0).least("ring")


# INPUTS THAT MUST FAIL
def test_missing_gds_fails(tmp_path):
    with pytest.raises(ViaCountError, match="no such GDS file"):
        count(tmp_path / "none.gds", NETLIST, "pair")


@pytest.mark.parametrize("content", [b"not a layout\n", b"\x00\x06\x00\x02" + b"\xff" * 64])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(ViaCountError):
        count(path, NETLIST, "pair")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ViaCountError, match="no netlist"):
        count(build(tmp_path / "pair.gds"), tmp_path / "none.spice", "pair")


def test_unmatched_device_fails(tmp_path):
    with pytest.raises(ViaCountError, match="matches no device"):
        count(build(tmp_path / "pair.gds"), CASES / "unmatched.spice", "pair")


def test_missing_cell_fails_with_exit_code(tmp_path, capsys):
    assert main([str(build(tmp_path / "pair.gds")), "--netlist", str(NETLIST), "--cell", "other"]) == 2
    assert "no cell named other" in capsys.readouterr().err
