from pathlib import Path

import pytest

from nascol import cgm_bias, fc_ota, lookup, resistors
from nascol.cgm_bias import Resistor, Segment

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


# SIZED BLOCK ON THE FULL TABLES

@pytest.fixture(scope="module")
def sized():
    assert (BUILT_TABLES / "i0.parquet").is_file(), "build/tables is missing, run make tables first"
    assert CORE.is_file(), f"{CORE} is missing, run make netlist first"
    table = lookup.Tables(BUILT_TABLES)
    core = fc_ota.sizes_from_netlist(CORE)
    resistance = cgm_bias.kit_resistance(BUILT_TABLES)
    return table, core, resistance, cgm_bias.size(table, core, resistance)


def test_fresh_sizing_reproduces_the_committed_schematic(sized):
    _, core, _, report = sized
    assert cgm_bias.schematic_text(cgm_bias.instances(report.sizing, core)) == SCHEMATIC.read_text()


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
