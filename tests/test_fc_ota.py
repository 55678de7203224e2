import math
from pathlib import Path

import numpy as np
import pytest

from nascol import batch, fc_ota, lookup, tables
from nascol.fc_ota import Half

HAND_NETLIST = Path(__file__).parent / "cases" / "headroom" / "fc_ota_hand.spice"


# EQUATIONS BY HAND

def test_paper_gain_by_hand():
    # (gm/ID) 20 /V, pair 3.75 uA, branch 6.25 uA, VA,pcas 200 V, VA,ncas 300 V
    # 20 * 0.6 * (200 * 300 / 500) = 20 * 0.6 * 120 = 1440
    assert fc_ota.paper_gain(20.0, 3.75e-6, 6.25e-6, 200.0, 300.0) == pytest.approx(1440.0, rel=1e-12)
    assert fc_ota.paper_gain(20.0, 6.25e-6, 3.75e-6, 200.0, 300.0) != pytest.approx(1440.0, rel=1e-3)


def test_pmos_cascode_early_voltage_by_hand():
    # gm/ID 15, VA of cascode 10 V, source 8 V, pair 5 V, Ip 10 uA, pair 3.75 uA, branch 6.25 uA
    # 15 * 10 * 8 * 5 * 6.25 / (3.75 * 8 + 10 * 5) = 37500 / 80 = 468.75 V
    assert fc_ota.va_pcas(15.0, 10.0, 8.0, 5.0, 10e-6, 3.75e-6, 6.25e-6) == pytest.approx(468.75, rel=1e-12)
    swapped = fc_ota.va_pcas(15.0, 10.0, 5.0, 8.0, 10e-6, 3.75e-6, 6.25e-6)
    assert swapped != pytest.approx(468.75, rel=1e-3)


def test_paper_ratio_reduces_to_the_papers_expressions():
    # With the folding source at twice the branch current and the pair at the branch current, the general
    # form must read VA,pcas = (gm/ID) VAcas VAsrc VAin / (VAsrc + 2 VAin) and Av = (gm/ID) (VA,pcas || VA,ncas).
    gm_id, cascode, source, pair, branch = 14.0, 12.0, 9.0, 6.0, 5e-6
    general = fc_ota.va_pcas(gm_id, cascode, source, pair, 2 * branch, branch, branch)
    paper = gm_id * cascode * source * pair / (source + 2 * pair)
    assert general == pytest.approx(paper, rel=1e-12)
    ncas = 250.0
    assert fc_ota.paper_gain(18.0, branch, branch, general, ncas) == pytest.approx(
        18.0 * general * ncas / (general + ncas), rel=1e-12)


def half_by_hand():
    half = Half(output=0.9)
    half.pair = {"gds": 1e-7, "gm": 70e-6, "id": 3.75e-6}
    half.top = {"gds": 2e-7, "gm": 130e-6, "id": 10e-6}
    half.cascode_p = {"gds": 1e-7, "gm": 100e-6, "gmb": 20e-6, "id": 6.25e-6}
    half.cascode_n = {"gds": 2e-7, "gm": 110e-6, "gmb": 25e-6, "id": 6.25e-6}
    half.sink = {"gds": 5e-7, "gm": 70e-6, "id": 6.25e-6}
    return half


def test_output_resistance_by_hand():
    half = half_by_hand()
    # up: below = 1 / 3e-7 = 3.333e6, ro5 = 1e7, (gm + gmb) = 120e-6
    # up = 1e7 + 3.333e6 + 120e-6 * 1e7 * 3.333e6 = 4.0133333e9
    assert half.up == pytest.approx(1e7 + 1 / 3e-7 + 120e-6 * 1e7 / 3e-7, rel=1e-12)
    assert half.up == pytest.approx(4.0133333e9, rel=1e-6)
    # down: ro7 = 5e6, ro9 = 2e6, (gm + gmb) = 135e-6: 5e6 + 2e6 + 135e-6 * 1e13 = 1.357e9
    assert half.down == pytest.approx(1.357e9, rel=1e-9)
    assert half.resistance == pytest.approx(1 / (1 / 4.0133333e9 + 1 / 1.357e9), rel=1e-6)


def test_full_gain_of_unequal_halves_by_hand():
    first, second = half_by_hand(), half_by_hand()
    second.sink = dict(second.sink, gds=1e-6)
    point = fc_ota.OperatingPoint(None, {}, 0.2, 7.5e-6, 0.7, (first, second), {})
    expected = 70e-6 * (first.resistance + second.resistance) / 2
    assert fc_ota.gain_full(point) == pytest.approx(expected, rel=1e-12)
    assert fc_ota.gain_full(point) < 70e-6 * first.resistance


def test_paper_form_of_one_branch_by_hand():
    half = half_by_hand()
    pcas, ncas = fc_ota.cascode_early_voltages(half)
    # VA = ID / gds: pair 37.5, top 50, cascode_p 62.5, cascode_n 31.25, sink 12.5
    # pcas = 16 * 62.5 * 50 * 37.5 * 6.25e-6 / (3.75e-6 * 50 + 10e-6 * 37.5)
    expected = 16 * 62.5 * 50 * 37.5 * 6.25e-6 / (3.75e-6 * 50 + 10e-6 * 37.5)
    assert pcas == pytest.approx(expected, rel=1e-9)
    assert ncas == pytest.approx(17.6 * 31.25 * 12.5, rel=1e-9)


def test_frequencies_by_hand():
    # 72 uS into 510.6 fF: 72e-6 / (2 pi 510.6e-15) = 22.44 MHz
    assert fc_ota.unity_gain_frequency(72e-6, 510.6e-15) == pytest.approx(22.442e6, rel=1e-3)
    assert fc_ota.folding_pole(100e-6, 150e-15) == pytest.approx(106.10e6, rel=1e-3)


# HEADROOM WINDOW

def window_at(vdd):
    # pair VGS 0.72, tail 0.062, sink 0.124, NMOS cascode 0.074, source 0.104, PMOS cascode 0.078
    return fc_ota.window(vdd, 0.72, 0.062, 0.124, 0.074, 0.104, 0.078)


def test_window_by_hand():
    limits = window_at(1.62)
    assert limits.input_floor == pytest.approx(0.72 + 0.062 + 0.05)
    assert limits.output_floor == pytest.approx(0.25 + 0.124 + 0.074 + 0.1)
    assert limits.low == pytest.approx(0.832)
    assert limits.high == pytest.approx(1.62 - 0.25 - 0.104 - 0.078 - 0.1)


def test_window_just_inside_and_outside_at_1v62():
    limits = window_at(1.62)
    assert limits.holds(0.832 + 1e-4)
    assert not limits.holds(0.832 - 1e-4)
    assert limits.holds(1.088 - 1e-4)
    assert not limits.holds(1.088 + 1e-4)
    assert fc_ota.margin(limits, 0.9) == pytest.approx(0.068)
    assert fc_ota.margin(limits, 0.82) < 0


class Named:
    def __init__(self, temp, margin):
        self.corner = fc_ota.bench_corner("tt", temp, 1.8)
        self.figures = {"window_margin_v": margin}


def test_tightest_window_in_both_orders():
    first = {"ss": Named(125, 0.03), "ff": Named(-40, 0.08)}
    second = {"ff": Named(-40, 0.08), "ss": Named(125, 0.03)}
    assert fc_ota.tightest(first).corner == "ss"
    assert fc_ota.tightest(second).corner == "ss"
    swapped = {"ss": Named(125, 0.08), "ff": Named(-40, 0.03)}
    assert fc_ota.tightest(swapped).corner == "ff"
    assert fc_ota.tightest(dict(reversed(list(swapped.items())))).corner == "ff"


# NETLIST AND TABLES

def test_sizes_from_the_hand_netlist():
    sizes = fc_ota.sizes_from_netlist(HAND_NETLIST)
    assert sizes["M3"] == fc_ota.Size("M3", "pfet_01v8", 32.0, 1.5, 8)
    assert sizes["M9"].fingers == 2 and sizes["M9"].length == 2.0


def test_missing_device_fails(tmp_path):
    path = tmp_path / "fc_ota.spice"
    path.write_text("".join(line for line in HAND_NETLIST.read_text().splitlines(keepends=True)
                            if not line.startswith("XM7 ")))
    with pytest.raises(fc_ota.SolveError, match="XM7"):
        fc_ota.sizes_from_netlist(path)


def test_garbled_width_fails(tmp_path):
    path = tmp_path / "fc_ota.spice"
    path.write_text(HAND_NETLIST.read_text().replace("L=1.5 W=32 nf=8", "L=1.5 W=3x2 nf=8", 1))
    with pytest.raises(fc_ota.SolveError):
        fc_ota.sizes_from_netlist(path)


def test_other_finger_width_fails(tmp_path):
    path = tmp_path / "fc_ota.spice"
    path.write_text(HAND_NETLIST.read_text().replace("L=1 W=16 nf=8", "L=1 W=16 nf=4", 1))
    with pytest.raises(fc_ota.SolveError, match="fingers of 4 um"):
        fc_ota.sizes_from_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(fc_ota.SolveError):
        fc_ota.sizes_from_netlist(tmp_path / "none.spice")


def test_missing_table_fails(tmp_path):
    sizes = fc_ota.sizes_from_netlist(HAND_NETLIST)
    with pytest.raises(tables.TableError, match="missing"):
        fc_ota.predict(lookup.Tables(tmp_path), sizes, fc_ota.bench_corner("tt", 27, 1.8))


@pytest.fixture(scope="module")
def typical_tables(tmp_path_factory):
    """Both device types at tt, 27 C, at the lengths the core and its bench bias use."""
    root = tmp_path_factory.mktemp("typical")
    tables.build(root / "tables", root / "runs", devices=["nfet_01v8", "pfet_01v8"], corners=["tt"], temps=[27],
                 lengths=[1.0, 1.5, 2.0, 8.0], jobs=2, progress=False)
    return lookup.Tables(root / "tables")


def test_typical_prediction_holds_its_own_currents(typical_tables):
    prediction = fc_ota.predict(typical_tables, fc_ota.sizes_from_netlist(HAND_NETLIST), fc_ota.bench_corner("tt", 27, 1.8))
    rest = prediction.rest
    for half in rest.halves:
        assert half.top["id"] == pytest.approx(half.pair["id"] + half.sink["id"], rel=1e-3)
        assert half.cascode_p["id"] == pytest.approx(half.sink["id"], rel=1e-3)
    assert sum(half.pair["id"] for half in rest.halves) == pytest.approx(rest.itail, rel=1e-3)
    assert rest.halves[0].output == pytest.approx(0.99)

    # the headroom bench reads vbn 0.619 V, vbp 0.695 V and vcp 0.487 V at this corner (doc/fc_ota.md)
    figures = prediction.figures
    assert figures["vbn"] == pytest.approx(0.619, abs=0.005)
    assert figures["vbp"] == pytest.approx(0.695, abs=0.005)
    assert figures["vcp"] == pytest.approx(0.487, abs=0.005)
    assert 60 < figures["gain_db"] < 90
    assert figures["gain_spread_db"] < figures["gain_db"]
    assert math.isclose(figures["idd_ua"], 20.0, rel_tol=0.02)


def test_corner_outside_the_tables_fails(typical_tables):
    with pytest.raises(lookup.LookupRangeError, match="corner"):
        fc_ota.predict(typical_tables, fc_ota.sizes_from_netlist(HAND_NETLIST), fc_ota.bench_corner("ss", 27, 1.8))


# VDS AXIS AT 1.98 V

ROOT = Path(__file__).resolve().parents[1]


def node_vds(point, row, vdd):
    """|VDS| of every device of a core solved in batch, from its node voltages at one row."""
    tail = point.tail_node[row]
    values = {"M0": tail}
    for names, output, fold, source in zip(batch.SIDES, point.outputs, point.folds, point.sources):
        pair, top, cascode_p, cascode_n, sink = names
        values.update({pair: fold[row] - tail, top: vdd - fold[row], cascode_p: fold[row] - output[row],
                       cascode_n: output[row] - source[row], sink: source[row]})
    return values


def test_largest_vds_at_1v98_lies_inside_the_axis(built):
    from nascol import agreement, cgm_bias, sweep

    core_path, bias_path = ROOT / "build" / "netlist" / "fc_ota.spice", ROOT / "build" / "netlist" / "cgm_bias.spice"
    for path in (core_path, bias_path):
        assert path.is_file(), f"{path} is missing, run make netlist first"
    core = fc_ota.sizes_from_netlist(core_path)
    sizing = cgm_bias.sizing_from_netlist(bias_path)
    resistance = cgm_bias.kit_resistance(built.folder)
    vdd = 1.98

    # every locked corner at each temperature, solved in one batch on the lines of the drawn bias block
    points = [(process, temp, res) for process, _, _, res, _ in agreement.locked_corners() for temp in (-40.0, 27.0, 125.0)]
    count = len(points)
    keys = [(process, temp) for process, temp, _ in points]
    lengths = sorted({item.length for item in core.values()} | {cgm_bias.MIRROR_LENGTH})
    stacks = {device: batch.Stack(built, device, keys, lengths) for device in ("nfet_01v8", "pfet_01v8")}
    rows = batch.Rows(np.arange(count), np.full(count, vdd))
    loops = [cgm_bias.solve_loop(cgm_bias.devices_at(built, process, temp, vdd), vdd, sizing.rb.value(resistance, temp, res))
             for process, temp, res in points]
    roles = {name: batch.role(stacks[item.device], item.length, item.fingers, count) for name, item in core.items()}
    legs = {name: batch.role(stacks["nfet_01v8" if name in ("branch_sink", "pair_sink", "vcp_sink") else "pfet_01v8"],
                             cgm_bias.MIRROR_LENGTH, number, count)
            for name, number in cgm_bias.leg_fingers(sizing.itail, sizing.ip).items()}
    legs["vcp_diode"] = batch.role(batch.Stack(built, "pfet_01v8", keys, [sizing.vcp_length]), sizing.vcp_length, 1, count)
    legs["vcn_diode"] = batch.role(batch.Stack(built, "nfet_01v8", keys, [sizing.vcn_length]), sizing.vcn_length, 1, count)
    rcm = [sizing.rcm.value(resistance, temp, res) for _, temp, res in points]
    lines = batch.block_lines(rows, legs, roles, np.array([loop.nb for loop in loops]),
                              np.array([loop.pb for loop in loops]), np.array(rcm))
    rest = batch.core_point(rows, roles, lines)

    # The core is symmetric, so outp low gives the mirror image of outp high.
    largest = (0.0, "")
    for spread, point in ((0.0, rest), (2 * fc_ota.SWING, batch.core_point(rows, roles, lines, 2 * fc_ota.SWING, rest))):
        for row, (process, temp, _) in enumerate(points):
            for device, vds in node_vds(point, row, vdd).items():
                largest = max(largest, (float(vds), f"{device} at {process} {temp:g} C {vdd:g} V, spread {spread:+g} V"))
    assert not rows.bad.any(), rows.why[rows.bad]

    # E1: the pair stands above the old 1.5 V end of the axis at every 1.98 V point
    print(f"largest |VDS| at 1.98 V: {largest[0]:.3f} V, {largest[1]}")
    assert 1.5 < largest[0] < sweep.VDS[-1], largest
