import dataclasses
import importlib.util
import math
import re
import shutil
import types

import pytest

from nascol import cds, cgm_bias, cmfb_sizing, column_sizing, design as cells, pvt, schematic, spec, spice, switch
from nascol.column_sizing import ColumnError

ROOT = spec.ROOT
CASES = ROOT / "tests" / "cases" / "column"
DRAWN = ROOT / "xschem"
SMALL = ROOT / "tests" / "cases" / "sizing" / "small.toml"
WIDTHS = cmfb_sizing.SWITCH_WIDTHS
KIND = column_sizing.KIND
VALUE = re.compile(r"(?<=\s)(W|L|nf)=[^\s\"{}]+")


# LIMIT

def test_limit_by_hand():
    # 1 us over 100.82 fF x ln(1000)
    assert column_sizing.autozero_limit(100.82e-15, 1e-6) == pytest.approx(1e-6 / (100.82e-15 * 6.907755), rel=1e-6)


@pytest.mark.parametrize("values", [(0.0, 1e-6), (100e-15, 0.0), (math.nan, 1e-6)])
def test_limit_refuses_garbled_inputs(values):
    with pytest.raises(ColumnError):
        column_sizing.autozero_limit(*values)


def test_units_are_whole():
    assert column_sizing.units(spec.load(SMALL)) == (4, 1)


def test_gain_that_is_no_whole_number_of_units_fails():
    # the design file refuses such a gain itself, so the design is changed after it was read
    design = dataclasses.replace(spec.load(SMALL), gain=4.5)
    with pytest.raises(ColumnError, match="not a whole number"):
        column_sizing.units(design)


# CHOICE

POINTS = ["p0", "p1"]
NODES = [{KIND: [0.85]}] * 2


def readings_with(values):
    """Two points, one node each; VALUES maps (point, width) to an on-resistance, 1 kohm elsewhere."""
    return [{(KIND, width, 0): values.get((place, width), 1e3) for width in WIDTHS} for place in range(2)]


@pytest.mark.parametrize("first", [0, 1])
def test_gate_just_past_its_limit_takes_the_next_width(first):
    narrow, wider = WIDTHS[:2]
    limit = 1.2e6
    readings = readings_with({(first, narrow): limit * 1.001, (1 - first, narrow): limit * 0.5,
                              (first, wider): limit * 0.999})
    run = column_sizing.choose_switch(readings, [limit, limit], POINTS, NODES)
    assert (run.width, run.point, run.worst) == (wider, f"p{first}", pytest.approx(limit * 0.999))


@pytest.mark.parametrize("first", [0, 1])
def test_gate_just_inside_its_limit_stays_narrow(first):
    narrow = WIDTHS[0]
    limit = 1.2e6
    readings = readings_with({(first, narrow): limit * 0.999, (1 - first, narrow): limit * 0.998})
    run = column_sizing.choose_switch(readings, [limit, limit], POINTS, NODES)
    assert (run.width, run.point, run.worst) == (narrow, f"p{first}", pytest.approx(limit * 0.999))


def test_worst_point_is_read_against_its_own_limit():
    # the higher reading lies at p0, the nearer approach to the limit at p1 (a larger Cf there)
    narrow = WIDTHS[0]
    readings = readings_with({(0, narrow): 900e3, (1, narrow): 800e3})
    run = column_sizing.choose_switch(readings, [1.3e6, 1.0e6], POINTS, NODES)
    assert (run.point, run.limit, run.worst) == ("p1", 1.0e6, 800e3)


def test_no_width_holds_fails():
    readings = readings_with({(0, width): 2e6 for width in WIDTHS})
    with pytest.raises(ColumnError, match="switch autozero: no width up to"):
        column_sizing.choose_switch(readings, [1e6, 1e6], POINTS, NODES)


@pytest.mark.parametrize("value", [None, math.nan, -1.0, 0.0])
def test_missing_or_garbled_reading_fails(value):
    readings = readings_with({})
    if value is None:
        del readings[1][(KIND, WIDTHS[0], 0)]
    else:
        readings[1][(KIND, WIDTHS[0], 0)] = value
    with pytest.raises(ColumnError, match="no on-resistance"):
        column_sizing.choose_switch(readings, [1e6, 1e6], POINTS, NODES)


# AUTOZERO LOOP

# the sized core at ss, -40 C, 1.62 V in round figures, on the bench's load
LOOP = {"gm": 60e-6, "ro": 50e6, "pole": 45e6, "cl": 580e-15, "cs": 460e-15, "cf": 115e-15, "cin": 30e-15}
TARGET = 60.0


def resistance_at(target, inputs=LOOP):
    """The gate resistance whose loop has exactly TARGET degrees; the margin falls as the resistance grows."""
    low, high = 1e3, 1e6
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if cds.autozero_margin(ron=middle, **inputs)[1] > target else (low, middle)
    return math.sqrt(low * high)


def vcm_readings(values):
    """Two points; VALUES maps (point, width) to the on-resistance at vcm, 1 kohm elsewhere."""
    node = column_sizing.VCM_NODE
    return [{(KIND, width, node): values.get((place, width), 1e3) for width in WIDTHS} for place in range(2)]


@pytest.mark.parametrize("first", [0, 1])
def test_loop_just_past_its_target_takes_the_next_width(first):
    narrow, wider = WIDTHS[:2]
    edge = resistance_at(TARGET)
    readings = vcm_readings({(first, narrow): edge * 1.001, (1 - first, narrow): edge * 0.5,
                             (first, wider): edge * 0.999, (1 - first, wider): edge * 0.5})
    loop, tried = column_sizing.choose_loop(readings, [LOOP, LOOP], POINTS, TARGET)
    assert loop.width == wider and [each.width for each in tried] == [narrow, wider]
    assert tried[0].place == first and tried[0].least == pytest.approx(TARGET, abs=0.02) and tried[0].least < TARGET
    assert loop.place == first and loop.least > TARGET


@pytest.mark.parametrize("first", [0, 1])
def test_loop_just_inside_its_target_stays_narrow(first):
    narrow = WIDTHS[0]
    edge = resistance_at(TARGET)
    readings = vcm_readings({(first, narrow): edge * 0.999, (1 - first, narrow): edge * 0.998})
    loop, tried = column_sizing.choose_loop(readings, [LOOP, LOOP], POINTS, TARGET)
    assert (loop.width, loop.place, len(tried)) == (narrow, first, 1)


def test_loop_reads_each_point_with_its_own_inputs():
    # the same gate, but a faster core at p1 puts its crossover nearer the folding pole
    faster = {**LOOP, "gm": 2 * LOOP["gm"]}
    edge = resistance_at(TARGET)
    loop = column_sizing.loop_of(WIDTHS[0], vcm_readings({(0, WIDTHS[0]): edge, (1, WIDTHS[0]): edge}),
                                 [LOOP, faster], POINTS, TARGET)
    assert loop.margins[0] == pytest.approx(TARGET, abs=0.02) and loop.place == 1


def test_no_width_gives_the_loop_its_target_fails():
    # every width reads 1.5 times the resistance that gives the target
    readings = vcm_readings({(0, width): 1.5 * resistance_at(TARGET) for width in WIDTHS})
    with pytest.raises(ColumnError, match="phase_margin_autozero: no gate width up to 2.1 um"):
        column_sizing.choose_loop(readings, [LOOP, LOOP], POINTS, TARGET)


@pytest.mark.parametrize("value", [None, math.nan, -1.0, 0.0])
def test_missing_or_garbled_reading_at_vcm_fails(value):
    readings = vcm_readings({})
    if value is None:
        del readings[1][(KIND, WIDTHS[0], column_sizing.VCM_NODE)]
    else:
        readings[1][(KIND, WIDTHS[0], column_sizing.VCM_NODE)] = value
    with pytest.raises(ColumnError, match="p1 and vcm: no on-resistance"):
        column_sizing.choose_loop(readings, [LOOP, LOOP], POINTS, TARGET)


# RUN OUTPUT

FIGURES = {"vcm": [0.85], "gm_pair_us": [60.0], "gain_db": [72.0], "fold_pole_hz": [45e6], "cin_ff": [30.0]}
CMFB = types.SimpleNamespace(cc_side=4.25)


def fake_run(monkeypatch, case):
    output = (CASES / case).read_text()
    monkeypatch.setattr(spice, "run_deck", lambda deck, folder: output)


def sized_from(tmp_path, vcm=0.85, **figures):
    design = spec.load(SMALL)
    points = design.grid[:1]
    figures = {**FIGURES, "vcm": [vcm], **figures}
    return column_sizing.size(design, points, figures, tmp_path, CMFB, say=lambda line: None), design


def test_recorded_run_sizes_the_gate(tmp_path, monkeypatch):
    fake_run(monkeypatch, "ss_m40C_1.62V.out")
    column, design = sized_from(tmp_path)
    assert (column.cs_units, column.cf_units) == (4, 1)
    assert column.switch.width == column.loop.width
    assert column.switch.node == pytest.approx(0.85)
    mim = cmfb_sizing.mim(design.grid[0].cap)
    assert column.switch.limit == pytest.approx(
        column_sizing.autozero_limit(mim.capacitance(column.unit_side, column.unit_side), design.autozero))

    # the narrowest width whose loop holds the target, with the gate read at vcm and the passives of the point
    unit = mim.capacitance(column.unit_side, column.unit_side)
    inputs = {"gm": 60e-6, "ro": 10 ** 3.6 / 60e-6, "pole": 45e6, "cin": 30e-15, "cs": 4 * unit, "cf": unit,
              "cl": design.load + design.wiring + mim.capacitance(4.25, 4.25)}
    target = design.targets["phase_margin_autozero"]
    readings = {0.84: 34449.6, 1.0: 27940.7}
    assert column.loop.width == 1.0 and [each.width for each in column.tried] == list(WIDTHS[:5])
    assert cds.autozero_margin(ron=readings[0.84], **inputs)[1] < target
    assert column.loop.margins[0] == pytest.approx(cds.autozero_margin(ron=readings[1.0], **inputs)[1], rel=1e-9)
    assert column.loop.margins[0] >= target


@pytest.mark.parametrize("figures, message", [
    ({"gm_pair_us": [math.nan]}, "give no autozero loop"),
    ({"fold_pole_hz": [0.0]}, "give no autozero loop"),
    ({"cin_ff": []}, "lack what the autozero loop needs"),
    ({"gain_db": ["high"]}, "lack what the autozero loop needs"),
])
def test_garbled_core_figures_fail(tmp_path, monkeypatch, figures, message):
    fake_run(monkeypatch, "ss_m40C_1.62V.out")
    with pytest.raises(ColumnError, match=message):
        sized_from(tmp_path, **figures)


def test_missing_core_figure_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, "ss_m40C_1.62V.out")
    design = spec.load(SMALL)
    figures = {name: value for name, value in FIGURES.items() if name != "gm_pair_us"}
    with pytest.raises(ColumnError, match="gm_pair_us"):
        column_sizing.size(design, design.grid[:1], figures, tmp_path, CMFB, say=lambda line: None)


@pytest.mark.parametrize("case, message", [("missing.out", "is missing"), ("garbled.out", "not a number"),
                                           ("nan.out", "not a number")])
def test_missing_or_garbled_run_output_fails(tmp_path, monkeypatch, case, message):
    fake_run(monkeypatch, case)
    with pytest.raises(spice.SpiceError, match=message):
        sized_from(tmp_path)


def test_bank_deck_agrees_with_the_single_gate_run(tmp_path):
    # second simulation: the narrowest gate of the bank against nascol.switch's own deck at vcm
    point = pvt.block_corner("ss", -40, 1.62)
    nodes = [column_sizing.autozero_nodes(0.85, 0.25)]
    bank = cmfb_sizing.measure_switches([point], nodes, tmp_path / "bank", workers=1, kinds=(KIND,),
                                        title=column_sizing.TITLE)[0]
    alone = switch.measure(cmfb_sizing.gate_of(WIDTHS[0]), point, nodes[0][KIND][2], tmp_path / "alone")
    assert bank[(KIND, WIDTHS[0], 2)] == pytest.approx(alone, rel=1e-6)
    assert all(value > 0 and math.isfinite(value) for value in bank.values())


# WRITER

def column_of(cs_units=4, width=0.5, side=6.95):
    run = cmfb_sizing.SwitchRun(KIND, width, 1.2e6, 90e3, "ss -40 C 1.62 V", 0.85)
    return column_sizing.Column(side, 100.8e-15, 112e-15, cs_units, 1, run)


def instances(column):
    return [cgm_bias.Instance(name, item, {}) for name, item in column.items().items()]


def drawn_copy(tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name in ("cds_column.sch", "cds_column.sym", "fc_ota.sch", "fc_ota.sym"):
        shutil.copy(DRAWN / name, folder / name)
    return folder


def test_writer_reads_back_and_keeps_every_other_record(tmp_path):
    folder = drawn_copy(tmp_path)
    path = folder / "cds_column.sch"
    assert cgm_bias.write_sizes(path, instances(column_of()))
    assert VALUE.sub("", path.read_text()) == VALUE.sub("", (DRAWN / "cds_column.sch").read_text())
    netlist = schematic.netlist(path, tmp_path / "netlist")
    devices = {device.name: device for device in
               schematic.check_netlist(netlist.read_text(), "cds_column", cells.COLUMN_PORTS)}
    for name in ("XCSP1", "XCSP4", "XCFP1", "XCSN1", "XCSN4", "XCFN1"):
        assert (devices[name].params["W"], devices[name].params["L"]) == ("6.95", "6.95"), name
    for name, length in (("XMNP", "0.15"), ("XMPP", "0.35"), ("XMNN", "0.15"), ("XMPN", "0.35")):
        assert (devices[name].params["W"], devices[name].params["L"], devices[name].params["nf"]) == ("0.5", length, "1")
    assert not cgm_bias.write_sizes(path, instances(column_of()))


def test_writer_refuses_a_missing_unit(tmp_path):
    folder = drawn_copy(tmp_path)
    path = folder / "cds_column.sch"
    text = path.read_text()
    record = next(record for record in schematic.read_records(text)
                  if record.tag == "C" and schematic.attribute(record.blocks[1], "name") == "CSP4")
    start = text.rfind("\n", 0, record.spans[0][0]) + 1
    end = text.index("\n", record.spans[1][1]) + 1
    path.write_text(text[:start] + text[end:])
    with pytest.raises(cgm_bias.SchematicError, match=r"the sizing has CSP4, which is not drawn \(CSP is drawn with "
                                                      r"3 units and sized with 4 units, so the capacitor must be redrawn"):
        cgm_bias.write_sizes(path, instances(column_of()))
    assert path.read_text() == text[:start] + text[end:]


def test_writer_refuses_a_unit_the_sizing_does_not_have(tmp_path):
    folder = drawn_copy(tmp_path)
    path = folder / "cds_column.sch"
    with pytest.raises(cgm_bias.SchematicError, match="CSP4 is drawn but the sizing does not size it"):
        cgm_bias.write_sizes(path, instances(column_of(cs_units=3)))
    assert path.read_text() == (DRAWN / "cds_column.sch").read_text()


# DRAWING

def generator():
    spec_ = importlib.util.spec_from_file_location("draw_cds_column", DRAWN / "draw_cds_column.py")
    module = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(module)
    return module


def test_committed_drawing_is_its_generator_output_with_the_sizes_written():
    drawn = generator()
    assert (DRAWN / "cds_column.sym").read_text() == drawn.symbol()
    assert VALUE.sub("", (DRAWN / "cds_column.sch").read_text()) == VALUE.sub("", drawn.schematic())


def test_symbol_port_order():
    assert tuple(schematic.symbol_pins(DRAWN / "cds_column.sym")) == cells.COLUMN_PORTS
    assert [net for _, net in generator().PORTS] == list(cells.COLUMN_PORTS)
