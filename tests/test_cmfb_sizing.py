import math

import numpy as np
import pytest

from nascol import cmfb_sizing, pdk, pvt, spice, switch
from nascol.cmfb_sizing import CmfbError, Mim

NOMINAL = Mim("nom", 2e-15, 0.15)
HIGH = Mim("high", 2.23e-15, 0.245)


# MIM CAPACITORS

def test_kit_parameters_at_each_corner():
    nominal, high, low = (cmfb_sizing.mim(corner) for corner in ("nom", "high", "low"))
    assert (nominal.area, nominal.grow) == (pytest.approx(2e-15), pytest.approx(0.15))
    assert high.area > nominal.area > low.area and high.grow > nominal.grow > low.grow


def test_capacitance_against_ngspice(tmp_path):
    # second simulation: the kit's own subcircuit in an AC run, 4.25 um square at the nominal corner
    deck = "\n".join(["mim capacitance", pdk.model_header("tt", 27), "vin a 0 dc 0 ac 1",
                      "xc a 0 sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25", ".control", "ac lin 1 1meg 1meg",
                      "let farad = mag(i(vin)) / (2 * pi * 1e6)", 'echo "c_farad = $&farad"', ".endc", ".end", ""])
    simulated = spice.run(deck, tmp_path, ["c_farad"])["c_farad"]
    assert cmfb_sizing.mim("nom").capacitance(4.25, 4.25) == pytest.approx(simulated, rel=2e-3)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(CmfbError, match="nokit"):
        cmfb_sizing.mim("nokit")


def test_side_is_the_smallest_on_the_grid():
    side = NOMINAL.side_for(40e-15)
    assert NOMINAL.capacitance(side, side) >= 40e-15
    smaller = side - cmfb_sizing.MIM_STEP
    assert NOMINAL.capacitance(smaller, smaller) < 40e-15
    assert NOMINAL.side_for(1e-18) == cmfb_sizing.MIM_SMALLEST


# REFRESH

def test_ratio_brings_the_start_error_to_the_residual():
    ratio = cmfb_sizing.largest_ratio(0.2, 5e-3, 10)
    assert ratio == pytest.approx(0.025 ** 0.1)
    assert cmfb_sizing.residual_after(0.2, ratio * 0.999, 10) < 5e-3 < cmfb_sizing.residual_after(0.2, ratio * 1.001, 10)


@pytest.mark.parametrize("values", [(0.0, 5e-3, 10), (0.2, -1e-3, 10), (0.2, 5e-3, 0), (math.nan, 5e-3, 10)])
def test_ratio_refuses_garbled_inputs(values):
    with pytest.raises(CmfbError):
        cmfb_sizing.largest_ratio(*values)


@pytest.mark.parametrize("order", [(NOMINAL, HIGH), (HIGH, NOMINAL)])
def test_refresh_side_holds_at_every_corner_in_either_order(order):
    ratio = cmfb_sizing.largest_ratio(0.2, 5e-3, 10)
    side = cmfb_sizing.refresh_side(4.25, ratio, list(order))

    def worst_ratio(cr_side):
        return max(m.capacitance(4.25, 4.25) / (m.capacitance(4.25, 4.25) + m.capacitance(cr_side, cr_side)) for m in order)

    assert worst_ratio(side) <= ratio < worst_ratio(side - cmfb_sizing.MIM_STEP)


# COMMON-MODE LOOP

def test_needed_share_by_hand():
    # beta 0.18, pair 94 uS, sinks 125 uS: the loops cross over together at a share of 0.1354
    assert cmfb_sizing.needed_share([0.18], [94.0], [125.0], 1.0)[0] == pytest.approx(0.18 * 94 / 125)


@pytest.mark.parametrize("gm_sink", [[10.0], [math.nan], [0.0]])
def test_needed_share_refuses_what_no_capacitor_gives(gm_sink):
    with pytest.raises(CmfbError):
        cmfb_sizing.needed_share([0.5], [94.0], gm_sink, 1.0)


def test_worst_picks_in_either_order():
    points = ["a", "b"]
    assert cmfb_sizing.worst([0.2, 0.1], points, "min") == (0.1, "b")
    assert cmfb_sizing.worst([0.1, 0.2], points, "min") == (0.1, "a")
    assert cmfb_sizing.worst([0.1, 0.2], points, "max") == (0.2, "b")
    with pytest.raises(CmfbError):
        cmfb_sizing.worst([0.1, math.nan], points, "min")
    with pytest.raises(CmfbError):
        cmfb_sizing.worst([0.1], points, "min")


# SWITCHES

def test_switch_limit_by_hand():
    # 200 ns over 2 x 18 fF x ln(1000)
    assert cmfb_sizing.switch_limit(18e-15, 200e-9) == pytest.approx(200e-9 / (36e-15 * 6.9078), rel=1e-4)


def readings_with(values):
    """Two points, one node each, for every kind; VALUES maps (point, width) to an on-resistance."""
    found = []
    for place in range(2):
        found.append({(kind, width, 0): values.get((place, width), 1e3)
                      for kind in cmfb_sizing.KINDS for width in cmfb_sizing.SWITCH_WIDTHS})
    return found


NODES = [{kind: [0.9] for kind in cmfb_sizing.KINDS}] * 2


@pytest.mark.parametrize("first", [0, 1])
def test_narrowest_width_that_holds_everywhere(first):
    # the narrowest gate misses at one point only, in either order of the points
    narrow, wider = cmfb_sizing.SWITCH_WIDTHS[:2]
    readings = readings_with({(first, narrow): 101e3, (1 - first, narrow): 50e3, (first, wider): 99e3})
    runs = cmfb_sizing.choose_switches(readings, [100e3, 100e3], ["p0", "p1"], NODES)
    assert runs["out"].width == wider and runs["out"].worst == pytest.approx(99e3) and runs["out"].point == f"p{first}"


def test_worst_point_is_against_its_own_limit():
    narrow = cmfb_sizing.SWITCH_WIDTHS[0]
    readings = readings_with({(0, narrow): 80e3, (1, narrow): 60e3})
    runs = cmfb_sizing.choose_switches(readings, [200e3, 100e3], ["p0", "p1"], NODES)
    assert (runs["vcm"].point, runs["vcm"].limit) == ("p1", 100e3)


def test_no_width_holds_fails():
    readings = readings_with({(0, width): 2e5 for width in cmfb_sizing.SWITCH_WIDTHS})
    with pytest.raises(CmfbError, match="no width up to"):
        cmfb_sizing.choose_switches(readings, [100e3, 100e3], ["p0", "p1"], NODES)


@pytest.mark.parametrize("value", [None, math.nan, -1.0])
def test_missing_or_garbled_reading_fails(value):
    readings = readings_with({})
    if value is None:
        del readings[1][("cmfb", cmfb_sizing.SWITCH_WIDTHS[0], 0)]
    else:
        readings[1][("cmfb", cmfb_sizing.SWITCH_WIDTHS[0], 0)] = value
    with pytest.raises(CmfbError, match="no on-resistance"):
        cmfb_sizing.choose_switches(readings, [100e3, 100e3], ["p0", "p1"], NODES)


def test_bank_deck_agrees_with_the_single_gate_run(tmp_path):
    # second simulation: one gate of the bank against nascol.switch's own deck at the same node
    point = pvt.block_corner("ss", -40, 1.62)
    nodes = [cmfb_sizing.node_ranges(0.85, 0.62, 0.25)]
    bank = cmfb_sizing.measure_switches([point], nodes, tmp_path / "bank", workers=1)[0]
    gate = cmfb_sizing.gate_of(cmfb_sizing.SWITCH_WIDTHS[0])
    alone = switch.measure(gate, point, nodes[0]["out"][4], tmp_path / "alone")
    assert bank[("out", cmfb_sizing.SWITCH_WIDTHS[0], 4)] == pytest.approx(alone, rel=1e-6)
    assert np.all(np.isfinite(list(bank.values())))
