import re
import shutil
from pathlib import Path

import pytest

from nascol import cgm_bias, fc_ota, netlist, resistors, schematic
from nascol.cgm_bias import Resistor, SchematicError, Segment, Sizing
from nascol.fc_ota import Size

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "cgm_bias.sch"
BUILT_TABLES = ROOT / "build" / "tables"
CORE = ROOT / "build" / "netlist" / "fc_ota.spice"
BIAS = ROOT / "build" / "netlist" / "cgm_bias.spice"


# EQUATIONS BY HAND

def test_square_law_current_by_hand():
    # 2 / (mu Cox RB^2) (sqrt(1/2) - sqrt(1/8))^2 with mu Cox 2e-4 A/V^2 and RB 20 kohm
    # = 2 / (2e-4 * 4e8) * 0.125 = 3.125e-6 A
    assert cgm_bias.square_law_current(2e-4, 2.0, 8.0, 20e3) == pytest.approx(3.125e-6, rel=1e-12)
    assert cgm_bias.square_law_current(2e-4, 8.0, 2.0, 20e3) == pytest.approx(3.125e-6, rel=1e-12)
    assert cgm_bias.square_law_current(2e-4, 2.0, 8.0, 40e3) == pytest.approx(3.125e-6 / 4, rel=1e-12)


def test_square_law_gm_by_hand():
    # 2 / 20 kohm (1 - 1/2) = 50 uS
    assert cgm_bias.square_law_gm(20e3, 4) == pytest.approx(50e-6, rel=1e-12)


class Technology:
    def at(self, device, corner, temp, length, vsb):
        return 1.5, 1e-6


def test_mobility_times_oxide_by_hand():
    # I0 = 2 n0 mu Cox UT^2, UT at 27 C = 25.865 mV: mu Cox = 1e-6 / (3 * 6.690e-4) = 4.982e-4 A/V^2
    value = cgm_bias.mobility_cox(Technology(), "nfet_01v8", "tt", 27.0, 2.0)
    assert value == pytest.approx(1e-6 / (2 * 1.5 * 0.0258649 ** 2), rel=1e-4)


def test_units_of_the_plan():
    assert cgm_bias.units(7.5e-6) == 6
    assert cgm_bias.units(3.75e-6) == 3
    with pytest.raises(fc_ota.SolveError):
        cgm_bias.units(7.4e-6)
    with pytest.raises(fc_ota.SolveError):
        cgm_bias.units(0.0)


def linear_resistance(kind, length, res, temp):
    sheet, tc = {"flat": (2000.0, 0.0), "rising": (120.0, 1.5e-3)}[kind]
    return (100.0 + sheet * length) * (1 + tc * (temp - 27.0))


def test_resistor_length_by_hand():
    # 100 + 120 L = 24 kohm gives L = 199.17 um
    segment = cgm_bias.resistor_for(linear_resistance, "rising", 24e3, 1.0)
    assert segment.length == pytest.approx(199.17, abs=0.01)
    with pytest.raises(fc_ota.SolveError):
        cgm_bias.resistor_for(linear_resistance, "rising", 150.0, 1.0)


def test_split_in_both_orders():
    # rising reads 1.147 at 125 C, flat 1.0: a needed ratio of 1.1 takes 68% of rising
    rise = linear_resistance("rising", 100.0, "nom", 125.0) / linear_resistance("rising", 100.0, "nom", 27.0)
    share = cgm_bias.choose_split(linear_resistance, ("flat", "rising"), 1.1)
    assert share == pytest.approx(1 - (1.1 - 1) / (rise - 1), rel=1e-9)
    assert cgm_bias.choose_split(linear_resistance, ("rising", "flat"), 1.1) == pytest.approx(1 - share, rel=1e-9)
    assert cgm_bias.choose_split(linear_resistance, ("flat", "rising"), 1.3) == 0.0
    assert cgm_bias.choose_split(linear_resistance, ("rising", "flat"), 1.3) == 1.0


def test_series_resistor_value():
    resistor = Resistor((Segment("flat", 10.0), Segment("rising", 100.0)))
    assert resistor.value(linear_resistance, 27.0) == pytest.approx(100 + 20000 + 100 + 12000)
    assert resistor.value(linear_resistance, 125.0) == pytest.approx(20100 + 12100 * (1 + 1.5e-3 * 98))


class Mirror:
    corner = fc_ota.bench_corner("tt", 27, 1.8)

    def current(self, size, vgs, vds, vsb):
        return 1e-6 + 1e-8 * vds

    def point(self, size, vds, vsb, quantities=(), **by):
        return {"id": 1e-6 + 1e-8 * vds, "gds": 1e-8}


def test_mirror_beyond_the_sweep_by_hand():
    size = cgm_bias.nfet("sink", 1)
    assert cgm_bias.mirror_current(Mirror(), size, 0.6, 1.0) == pytest.approx(1.01e-6)
    # at 1.9 V: 1e-6 + 1e-8 * 1.5 + 1e-8 * 0.4
    assert cgm_bias.mirror_current(Mirror(), size, 0.6, 1.9) == pytest.approx(1.019e-6)


# MARGINS

def test_worst_margin_in_both_orders():
    margins = {("M3", -40.0): 0.057, ("M9", -40.0): 0.064, ("M3", 125.0): 0.084}
    assert cgm_bias.worst_margin(margins, "min") == (("M3", -40.0), 0.057)
    assert cgm_bias.worst_margin(dict(reversed(list(margins.items()))), "min") == (("M3", -40.0), 0.057)
    assert cgm_bias.worst_margin(margins, "max") == (("M3", 125.0), 0.084)
    swapped = {("M3", -40.0): 0.084, ("M3", 125.0): 0.057}
    assert cgm_bias.worst_margin(swapped, "min") == (("M3", 125.0), 0.057)
    with pytest.raises(ValueError):
        cgm_bias.worst_margin({}, "min")


# NETLIST

def test_sizing_from_a_netlist_with_a_missing_part_fails(tmp_path):
    text = BIAS.read_text() if BIAS.is_file() else ""
    assert text, f"{BIAS} is missing, run make netlist first"
    for name in ("XMDN", "XRB1", "XMS1"):
        path = tmp_path / f"no_{name}.spice"
        path.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith(name + " ")))
        with pytest.raises(fc_ota.SolveError, match=name):
            cgm_bias.sizing_from_netlist(path)


def test_sizing_from_a_netlist_with_an_unknown_resistor_fails(tmp_path):
    path = tmp_path / "cgm_bias.spice"
    path.write_text(BIAS.read_text().replace("sky130_fd_pr__res_generic_nd", "sky130_fd_pr__res_generic_m1", 1))
    with pytest.raises(fc_ota.SolveError, match="does not measure"):
        cgm_bias.sizing_from_netlist(path)


def test_missing_resistor_table_fails(tmp_path):
    with pytest.raises(resistors.ResistorError):
        cgm_bias.kit_resistance(tmp_path)


# DRAWN SCHEMATIC

# Sizes that no sizing has made, with values of every form the writer must take
HAND_CORE = {
    "M0": Size("M0", "nfet_01v8", 14, 1.5, 7),
    "M1": Size("M1", "nfet_01v8", 6, 0.75, 3),
    "M2": Size("M2", "nfet_01v8", 6, 0.75, 3),
    "M3": Size("M3", "pfet_01v8", 36, 2.25, 9),
    "M5": Size("M5", "pfet_01v8", 28, 1.15, 7),
    "M7": Size("M7", "nfet_01v8", 8, 1.5, 4),
    "M9": Size("M9", "nfet_01v8", 6, 2.5, 3),
}
HAND_SIZING = Sizing(Resistor((Segment("generic_nd", 187.35, 1.0),)), Resistor((Segment("generic_nd", 401.2, 1.0),)),
                     2.37, 6.05, 7.5e-6, 10e-6, 1.5)
SIZED_KEYS = ("W", "L", "nf")


def drawn_text():
    return SCHEMATIC.read_bytes().decode()


def record_of(text, name):
    for record in schematic.read_records(text):
        if record.tag == "C" and schematic.attribute(record.blocks[1], "name") == name:
            return record
    raise KeyError(name)


def without(text, name):
    """TEXT with the whole record of instance NAME deleted."""
    record = record_of(text, name)
    start = text.rfind("\n", 0, record.spans[0][0]) + 1
    end = text.index("\n", record.spans[1][1]) + 1
    return text[:start] + text[end:]


def with_copy(text, name, new_name):
    """TEXT with a second record of instance NAME, renamed NEW_NAME, at its end."""
    record = record_of(text, name)
    start = text.rfind("\n", 0, record.spans[0][0]) + 1
    end = text.index("\n", record.spans[1][1]) + 1
    return text + text[start:end].replace(f"name={name}\n", f"name={new_name}\n")


def attributes(block):
    return {key: value for key, value in re.findall(r'(\w+)=("[^"]*"|\S+)', block)}


def test_writer_changes_only_attribute_values():
    text = drawn_text()
    items = cgm_bias.instances(HAND_SIZING, HAND_CORE)
    written = cgm_bias.sized_schematic(text, items)
    assert written != text

    # line by line: only W=, L= and nf= lines differ, each in its value
    old_lines, new_lines = text.splitlines(keepends=True), written.splitlines(keepends=True)
    assert len(old_lines) == len(new_lines)
    changed = [(old, new) for old, new in zip(old_lines, new_lines) if old != new]
    assert len(changed) > 20
    for old, new in changed:
        assert re.fullmatch(r"(W|L|nf)=[^\s]+\n", old) and old.split("=")[0] == new.split("=")[0], (old, new)

    # record by record: geometry and every connector identical, devices differ in the sized keys alone
    devices = {item.name for item in items}
    old_records, new_records = schematic.read_records(text), schematic.read_records(written)
    assert len(old_records) == len(new_records)
    for old, new in zip(old_records, new_records):
        assert (old.tag, old.numbers) == (new.tag, new.numbers)
        name = schematic.attribute(old.blocks[1], "name") if old.tag == "C" else None
        if name in devices:
            assert old.blocks[0] == new.blocks[0]
            before, after = attributes(old.blocks[1]), attributes(new.blocks[1])
            assert {key: value for key, value in before.items() if key not in SIZED_KEYS} == \
                   {key: value for key, value in after.items() if key not in SIZED_KEYS}
        else:
            assert old.blocks == new.blocks

    # the values are the sizing's, and a second pass changes nothing
    for item in items:
        _, _, values = cgm_bias.sized_attributes(item)
        block = record_of(written, item.name).blocks[1]
        assert {key: schematic.attribute(block, key) for key in values} == values, item.name
    assert record_of(written, "MR3").blocks[1].startswith("name=MR3\nW=36\nL=2.25\nnf=9\n")
    assert cgm_bias.sized_schematic(written, items) == written


def test_committed_sizes_restore_the_committed_file():
    assert CORE.is_file() and BIAS.is_file(), "run make netlist first"
    text = drawn_text()
    committed = cgm_bias.instances(cgm_bias.sizing_from_netlist(BIAS), fc_ota.sizes_from_netlist(CORE))
    written = cgm_bias.sized_schematic(text, cgm_bias.instances(HAND_SIZING, HAND_CORE))
    assert cgm_bias.sized_schematic(written, committed) == text


@pytest.mark.parametrize("name", ["MS2", "RC1", "MRB", "MN1"])
def test_writer_refuses_a_schematic_missing_a_device(name):
    items = cgm_bias.instances(HAND_SIZING, HAND_CORE)
    with pytest.raises(SchematicError, match=rf"the sizing has {name}, which is not drawn"):
        cgm_bias.sized_schematic(without(drawn_text(), name), items)


def test_writer_refuses_a_device_it_does_not_size():
    text = with_copy(drawn_text(), "MN1", "MN9")
    with pytest.raises(SchematicError, match="MN9 is drawn but the sizing does not size it"):
        cgm_bias.sized_schematic(text, cgm_bias.instances(HAND_SIZING, HAND_CORE))


def test_writer_refuses_another_chain_count_in_both_orders():
    two = Resistor((Segment("generic_nd", 90.0, 1.0), Segment("generic_nd", 97.35, 1.0)))
    longer = Sizing(two, HAND_SIZING.rcm, 2.37, 6.05, 7.5e-6, 10e-6, 1.5)
    with pytest.raises(SchematicError, match=r"the sizing has RB2, which is not drawn \(RB is drawn with 1 segment "
                                             r"and sized with 2 segments"):
        cgm_bias.sized_schematic(drawn_text(), cgm_bias.instances(longer, HAND_CORE))
    text = with_copy(drawn_text(), "RC1", "RC2")
    with pytest.raises(SchematicError, match=r"RC2 is drawn but the sizing does not size it \(RC is drawn with 2 "
                                             r"segments and sized with 1 segment"):
        cgm_bias.sized_schematic(text, cgm_bias.instances(HAND_SIZING, HAND_CORE))


def test_writer_refuses_another_device_type():
    flat = Sizing(Resistor((Segment("xhigh_po_0p35", 60.0),)), HAND_SIZING.rcm, 2.37, 6.05, 7.5e-6, 10e-6, 1.5)
    with pytest.raises(SchematicError, match="RB1 is drawn as sky130_fd_pr/res_generic_nd.sym"):
        cgm_bias.sized_schematic(drawn_text(), cgm_bias.instances(flat, HAND_CORE))
    core = dict(HAND_CORE, M9=Size("M9", "pfet_01v8", 6, 2.5, 3))
    with pytest.raises(SchematicError, match="MB9 is drawn as sky130_fd_pr/nfet_01v8.sym with model nfet_01v8"):
        cgm_bias.sized_schematic(drawn_text(), cgm_bias.instances(HAND_SIZING, core))


def garbled_cases():
    text = drawn_text()
    block = record_of(text, "MPT").spans[1]
    return {
        "empty": ("", "empty file"),
        "truncated": (text[:len(text) // 2], "not closed"),
        "netlist": ((ROOT / "tests" / "cases" / "schematic" / "garbled.sch").read_text(), "unknown record"),
        "no W of MPT": (text[:block[0]] + text[block[0]:block[1]].replace("\nW=24\n", "\n") + text[block[1]:],
                        "MPT has 0 plain W= values"),
        "two L of MPT": (text[:block[0]] + text[block[0]:block[1]].replace("\nL=2\n", "\nL=2\nL=3\n") + text[block[1]:],
                         "MPT has 2 plain L= values"),
        "quoted nf of MPT": (text[:block[0]] + text[block[0]:block[1]].replace("\nnf=6\n", '\nnf="6"\n') + text[block[1]:],
                             "MPT has 0 plain nf= values"),
        "unnamed device": (text.replace("{name=MPT\n", "{\n", 1), "has no name"),
        "twice": (with_copy(text, "MPT", "MPT"), "MPT is drawn twice"),
    }


@pytest.mark.parametrize("case", sorted(garbled_cases()))
def test_writer_refuses_a_garbled_file(case):
    text, message = garbled_cases()[case]
    with pytest.raises(SchematicError, match=re.escape(message)):
        cgm_bias.sized_schematic(text, cgm_bias.instances(HAND_SIZING, HAND_CORE))


def test_refused_write_leaves_the_file(tmp_path):
    path = tmp_path / "cgm_bias.sch"
    path.write_bytes(without(drawn_text(), "MS3").encode())
    before = path.read_bytes()
    with pytest.raises(SchematicError, match="MS3"):
        cgm_bias.write_sizes(path, cgm_bias.instances(HAND_SIZING, HAND_CORE))
    assert path.read_bytes() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["cgm_bias.sch"]
    (tmp_path / "binary.sch").write_bytes(b"v {\xff}\n")
    with pytest.raises(SchematicError, match="not a text file"):
        cgm_bias.write_sizes(tmp_path / "binary.sch", cgm_bias.instances(HAND_SIZING, HAND_CORE))


def test_written_schematic_reads_back(tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    shutil.copy(SCHEMATIC, folder / "cgm_bias.sch")
    shutil.copy(SCHEMATIC.with_suffix(".sym"), folder / "cgm_bias.sym")
    items = cgm_bias.instances(HAND_SIZING, HAND_CORE)
    assert cgm_bias.write_sizes(folder / "cgm_bias.sch", items)
    assert not cgm_bias.write_sizes(folder / "cgm_bias.sch", items)

    path = schematic.netlist(folder / "cgm_bias.sch", tmp_path / "netlist")
    assert cgm_bias.sizing_from_netlist(path) == HAND_SIZING
    cell = netlist.read_subcircuit(path, "cgm_bias")
    assert sorted(cell.devices) == sorted(f"X{item.name}" for item in items)
    for item in items:
        device = cell.devices[f"X{item.name}"]
        size = item.size
        if isinstance(size, Size):
            found = (device.number("w"), device.number("l"), device.number("nf"))
            assert found == pytest.approx((size.width, size.length, size.fingers)), item.name
        else:
            assert (device.number("w"), device.number("l")) == pytest.approx((size.width, size.length)), item.name


def test_drawn_schematic_has_the_nets_of_the_sizing():
    assert BIAS.is_file(), f"{BIAS} is missing, run make netlist first"
    cell = netlist.read_subcircuit(BIAS, "cgm_bias")
    items = cgm_bias.instances(cgm_bias.sizing_from_netlist(BIAS), HAND_CORE)
    assert sorted(cell.devices) == sorted(f"X{item.name}" for item in items)
    for item in items:
        order = ("d", "g", "s", "b") if isinstance(item.size, Size) else ("m", "p", "b")
        assert cell.devices[f"X{item.name}"].pins == [item.pins[pin] for pin in order], item.name
    nets = {net for device in cell.devices.values() for net in device.pins}
    assert nets == {net for item in items for net in item.pins.values()}
    assert cell.ports == list(cgm_bias.PORTS)


# SIZED BLOCK ON THE FULL TABLES

@pytest.fixture(scope="module")
def sized(built):
    assert CORE.is_file(), f"{CORE} is missing, run make netlist first"
    table = built
    core = fc_ota.sizes_from_netlist(CORE)
    resistance = cgm_bias.kit_resistance(BUILT_TABLES)
    drawn = cgm_bias.sizing_from_netlist(BIAS)
    return table, core, resistance, cgm_bias.size(table, core, resistance, drawn.itail, drawn.ip)


def test_fresh_sizing_reproduces_the_committed_schematic(sized):
    _, core, _, report = sized
    text = SCHEMATIC.read_bytes().decode()
    assert cgm_bias.sized_schematic(text, cgm_bias.instances(report.sizing, core)) == text


def test_netlist_carries_the_sizing(sized):
    assert cgm_bias.sizing_from_netlist(BIAS) == sized[3].sizing


def test_loop_current_and_cascode_margins_at_typical(sized):
    table, core, resistance, report = sized
    devices = cgm_bias.devices_at(table, "tt", 27.0, 1.8)
    loop = cgm_bias.solve_loop(devices, 1.8, report.sizing.rb.value(resistance, 27.0))
    assert loop.current == pytest.approx(cgm_bias.loop_target(), rel=0.01)
    assert loop.mirrored == pytest.approx(loop.current, rel=0.05)
    assert report.margins[("M3", 27.0)] == pytest.approx(cgm_bias.CASCODE_MARGIN, abs=0.005)
    assert report.margins[("M9", 27.0)] == pytest.approx(cgm_bias.CASCODE_MARGIN, abs=0.005)


def test_body_effect_lowers_the_loop_current(sized):
    # R3: a table at VSB = 0 predicts the constant-gm current far too high
    table, _, resistance, report = sized
    devices = cgm_bias.devices_at(table, "tt", 27.0, 1.8)
    rb = report.sizing.rb.value(resistance, 27.0)
    with_body = cgm_bias.solve_loop(devices, 1.8, rb)
    without = cgm_bias.solve_loop(devices, 1.8, rb, body=False)
    assert without.current > 1.2 * with_body.current


def test_loop_with_rb_far_too_small_fails(sized):
    # While the VDS axis ended at 1.5 V it hid this solution, with pb near vss and MN2 in triode.
    table = sized[0]
    with pytest.raises(fc_ota.SolveError, match="MN2 in triode"):
        cgm_bias.solve_loop(cgm_bias.devices_at(table, "tt", 27.0, 1.8), 1.8, 1.0)


def test_loop_without_an_on_state_fails(sized):
    table = sized[0]
    with pytest.raises(fc_ota.SolveError, match="no on-state"):
        cgm_bias.solve_loop(cgm_bias.devices_at(table, "tt", 27.0, 1.8), 1.8, 10e6)


def test_startup_injector_rests_once_running(sized):
    table, core, resistance, report = sized
    for process, temp, vdd in (("ss", -40.0, 1.62), ("fs", 125.0, 1.98)):
        devices = cgm_bias.devices_at(table, process, temp, vdd)
        block = cgm_bias.predict_block(devices, core, report.sizing, vdd, resistance)
        assert block.injector < 0.01 * block.loop.current
        assert block.currents["startup"] < block.loop.current
