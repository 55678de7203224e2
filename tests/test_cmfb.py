import math
from pathlib import Path

import pytest

from nascol import cmfb, design, pdk, pvt, spec, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cmfb"
CORE = ROOT / "build" / "netlist" / "fc_ota.spice"
BIAS = ROOT / "build" / "netlist" / "cgm_bias.spice"
CYCLES = 10
COLD = pvt.block_corner("ss", -40.0, 1.62, "high", "high")
HOT = pvt.block_corner("fs", 125.0, 1.62)


def figures(last=2.0, start=200.0, **changed):
    """The figures of a run whose error halves every cycle down to LAST."""
    found = {"cm_initial_mv": start, "sink_offset_mv": last, "cm_autozero_mv": 9.0, "cm_end_mv": last,
             "step_mv": -0.3, "step_at_ns": 4199.0}
    for k in range(1, CYCLES + 1):
        found[f"cm_cycle_{k}_mv"] = last + (start - last) * 0.5 ** k
    found[f"cm_cycle_{CYCLES}_mv"] = last
    found.update(changed)
    return found


# LOGS

def test_complete_log_gives_every_figure():
    found = cmfb.read_log((CASES / "tt_27C_1.8V.out").read_text(), CYCLES)
    assert set(found) == set(cmfb.figure_names(CYCLES))
    assert found["cm_cycle_10_mv"] == pytest.approx(6.085595)
    assert found["step_mv"] == pytest.approx(-0.2991)


@pytest.mark.parametrize("case", ["missing.out", "garbled.out", "nan.out"])
def test_missing_or_garbled_log_fails(case):
    with pytest.raises(spice.SpiceError):
        cmfb.read_log((CASES / case).read_text(), CYCLES)


def test_figure_printed_twice_fails():
    text = (CASES / "tt_27C_1.8V.out").read_text() + "cm_end_mv = 1.0\n"
    with pytest.raises(spice.SpiceError):
        cmfb.read_log(text, CYCLES)


def test_missing_figure_fails_the_run():
    found = figures()
    del found["cm_end_mv"]
    assert not cmfb.judge(COLD, found, CYCLES).passed


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "6.1", True])
def test_figure_that_is_not_a_number_fails_the_run(value):
    assert not cmfb.judge(COLD, figures(step_mv=value), CYCLES).passed


# BOUNDS

@pytest.mark.parametrize("sign", [1, -1])
def test_five_millivolts_just_inside_and_outside(sign):
    assert cmfb.judge(COLD, figures(last=sign * 4.99), CYCLES).passed
    assert not cmfb.judge(COLD, figures(last=sign * 5.01), CYCLES).passed


def test_ungated_run_is_not_held_to_five_millivolts():
    assert cmfb.judge(cmfb.TYPICAL, figures(last=6.0), CYCLES, gated=False).passed


@pytest.mark.parametrize("start", [195.01, 204.99])
def test_start_just_inside_its_band(start):
    assert cmfb.judge(COLD, figures(start=start), CYCLES).passed


@pytest.mark.parametrize("start", [194.99, 205.01, 0.0])
def test_start_outside_its_band_fails(start):
    assert not cmfb.judge(COLD, figures(start=start), CYCLES, gated=False).passed


@pytest.mark.parametrize("factor", [0.801, 1.199])
def test_hand_ratio_just_inside_twenty_percent(factor):
    assert cmfb.agrees(0.48 * factor, 0.48)


@pytest.mark.parametrize("factor", [0.799, 1.201, 2.0, 0.5])
def test_hand_ratio_outside_twenty_percent_fails(factor):
    assert not cmfb.agrees(0.48 * factor, 0.48)


@pytest.mark.parametrize("pair", [(math.nan, 0.48), (0.5, math.nan), (0.5, 0.0)])
def test_hand_ratio_against_no_number_fails(pair):
    assert not cmfb.agrees(*pair)


# WORST POINT

def test_worst_point_in_both_orders():
    cold, hot = ("ss -40 C", -7.4), ("fs 125 C", 7.2)
    assert cmfb.worst_point([cold, hot]) == cold
    assert cmfb.worst_point([hot, cold]) == cold
    assert cmfb.worst_point([("a", 3.0), ("b", 5.0)]) == ("b", 5.0)
    assert cmfb.worst_point([("b", 5.0), ("a", 3.0)]) == ("b", 5.0)


def test_worst_point_of_nothing_or_no_number_fails():
    with pytest.raises(cmfb.BenchError):
        cmfb.worst_point([])
    with pytest.raises(cmfb.BenchError):
        cmfb.worst_point([("a", 3.0), ("b", math.nan)])


# RATIO

def test_simulated_ratio_of_a_halving_error():
    assert cmfb.simulated_ratio(figures(last=6.0), CYCLES) == pytest.approx(0.5, rel=0.02)


def test_simulated_ratio_of_the_committed_log():
    found = cmfb.read_log((CASES / "tt_27C_1.8V.out").read_text(), CYCLES)
    assert cmfb.simulated_ratio(found, CYCLES) == pytest.approx(0.4732, abs=1e-4)


def test_error_that_never_moves_gives_no_ratio():
    with pytest.raises(cmfb.BenchError):
        cmfb.simulated_ratio(figures(last=200.0), CYCLES)


def test_capacitors_of_one_cell():
    found = {item.name: item for item in cmfb.read_capacitors(CASES / "capacitors.spice", "fc_ota")}
    assert sorted(found) == [f"C{k}" for k in range(10)]
    assert found["C1"].farads == pytest.approx(50e-15)
    assert found["C3"].farads == pytest.approx(48e-15)
    assert found["C5"].farads == pytest.approx(2e-15)
    assert (found["C4"].a, found["C4"].b) == ("cmfb", "vss")


def test_sums_and_hand_ratio_by_hand():
    found = cmfb.read_capacitors(CASES / "capacitors.spice", "fc_ota")
    assert cmfb.touching(found, "cmfb") == pytest.approx((50 + 50 + 750 + 0.25) * 1e-15)
    assert cmfb.touching(found, "rbp") == pytest.approx((48 + 2 + 0.5) * 1e-15)
    assert cmfb.touching(found, "cmfb", leave=("C0", "C1")) == pytest.approx(750.25e-15)
    ratio, sense, refresh = cmfb.hand_ratio(found)
    assert sense == pytest.approx(100.5e-15)  # C0, C1 and C7
    assert refresh == pytest.approx(96.25e-15)  # C2, C3 and C8
    assert ratio == pytest.approx(100.5 / 196.75)


def test_capacitors_of_a_whole_netlist():
    assert len(cmfb.read_capacitors(CASES / "capacitors.spice")) == 12


@pytest.mark.parametrize("case, cell", [("garbled_capacitor.spice", "fc_ota"), ("capacitors.spice", "cds_column"),
                                        ("no_such_file.spice", "fc_ota")])
def test_garbled_capacitor_missing_cell_or_file_fails(case, cell):
    with pytest.raises(cmfb.BenchError):
        cmfb.read_capacitors(CASES / case, cell)


def test_no_refresh_capacitance_fails():
    sense_only = [cmfb.Capacitor("C0", "cmfb", "outp", 50e-15)]
    with pytest.raises(cmfb.BenchError):
        cmfb.hand_ratio(sense_only)


# BENCH

def test_corners_are_the_locked_processes_cold_and_hot_at_both_supplies():
    found = cmfb.corners()
    locked = pvt.locked_corners()
    assert len(found) == 4 * len(locked)
    assert {(corner.process, corner.res, corner.cap) for corner in found} == \
        {(process, res, cap) for process, _, _, res, cap in locked}
    assert {(corner.temp, corner.vdd) for corner in found} == {(-40.0, 1.62), (125.0, 1.62), (-40.0, 1.98), (125.0, 1.98)}
    assert len({corner.name for corner in found}) == len(found)


def test_timing_from_the_design_file():
    timing = cmfb.Timing.of(spec.load())
    assert timing.period == pytest.approx(420e-9)
    assert timing.stop == pytest.approx(10 * 420e-9 + 20e-9 + 1e-6 + 2.5e-6)


def test_setup_carries_the_corner_and_timing():
    timing = cmfb.Timing(3, 100e-9, 5e-9, 1e-6, 2e-6)
    text = cmfb.setup_text(HOT, timing, 500e-15, CORE, BIAS)
    assert ".temp 125" in text and "parameters_fet_fs.spice" in text
    assert ".param vdd = 1.62" in text and ".param cycles = 3" in text and ".param load = 5e-13" in text
    assert f".include {CORE.resolve()}" in text


def test_strip_cells():
    text = "* bench\nx1 a b fc_ota\n.subckt fc_ota a b\nr1 a b 1\n.ends\n.subckt cgm_bias c\n.ends\n.end\n"
    deck, cells = cmfb.strip_cells(text)
    assert cells == ["fc_ota", "cgm_bias"]
    assert deck == "* bench\nx1 a b fc_ota\n.end\n"
    with pytest.raises(cmfb.BenchError):
        cmfb.strip_cells("x1 a b fc_ota\n.subckt fc_ota a b\n.end\n")


def test_bench_places_both_cells_and_the_clocks(tmp_path):
    deck = cmfb.bench_deck(tmp_path / "xschem")
    lines = [line.split() for line in deck.splitlines()]
    instances = {words[0].lower(): words for words in lines if words}
    assert instances["xota"][-1] == "fc_ota" and instances["xbias"][-1] == "cgm_bias"
    assert instances["xota"][1:3] == ["vcm", "vcm"]
    for name in ("vphi1", "vautozero", "vphi2", "vamplify"):
        assert instances[name][3].startswith("pulse(0")
    assert instances["ephi1_b"][1:6] == ["phi1_b", "vss", "vdd", "phi1", "1"]
    assert instances["clp"][1:4] == ["outp", "vss", "{load}"]


def test_model_capacitance_of_the_mim_by_hand(tmp_path):
    # The kit's cap_mim_m3_1 is 2 fF/um2 on its drawn sides each grown by 0.15 um at the nominal cap corner.
    try:
        found = cmfb.model_capacitors(CORE, BIAS, tmp_path)
    except pdk.KitMissing as error:
        pytest.fail(str(error))
    cell = {item.name: item for item in found}
    drawn = design.read(CORE, "fc_ota").devices
    for name in cmfb.DESIGNED:
        width, length = drawn[name[1:]].width, drawn[name[1:]].length
        assert cell[name].farads == pytest.approx(2e-15 * (width + 0.15) * (length + 0.15), rel=1e-6)
    assert cell["XM9.cgs"].farads > 0 and cell["XM9.cgs"].a == "cmfb"


def test_core_in_another_port_order_is_refused(tmp_path):
    text = CORE.read_text()
    swapped = tmp_path / "fc_ota.spice"
    swapped.write_text(text.replace(".subckt fc_ota inp inn outp outn", ".subckt fc_ota inp inn outn outp", 1))
    cmfb.check_ports(CORE, "fc_ota")
    with pytest.raises(cmfb.BenchError):
        cmfb.check_ports(swapped, "fc_ota")


def test_pieces_of_a_net_join_their_net(tmp_path):
    # Magic's resistance extraction names the pieces of cmfb cmfb__label3xt1 and so on
    path = tmp_path / "pieces.spice"
    path.write_text(".subckt fc_ota a b\nC1 cmfb__label3xt1 outp__label7xt0 20f\nC2 cmfb__label3xt4 rtp 10f\n"
                    "C3 CMFB outp 1f\n.ends\n")
    found = cmfb.read_capacitors(path, "fc_ota")
    assert {(item.a, item.b) for item in found} == {("cmfb", "outp"), ("cmfb", "rtp")}
    assert cmfb.between(found, ["cmfb"], ["outp"]) == pytest.approx(21e-15)
