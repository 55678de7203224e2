from pathlib import Path

import pytest

from nascol import agreement, fc_ota, headroom, spice

HAND_NETLIST = Path(__file__).parent / "cases" / "headroom" / "fc_ota_hand.spice"
TYPICAL = fc_ota.bench_corner("tt", 27, 1.8)


def row(figure, predicted, simulated, corner="ss"):
    return agreement.Row(corner, figure, predicted, simulated)


# BOUNDS

@pytest.mark.parametrize("figure, inside, outside, simulated", [
    ("gain_db", 72.99, 73.01, 70.0),
    ("gain_spread_db", 67.01, 66.99, 70.0),
    ("ugf_hz", 12.49e6, 12.51e6, 10e6),
    ("ugf_hz", 7.51e6, 7.49e6, 10e6),
    ("idd_ua", 22.99, 23.01, 20.0),
    ("vbn", 0.6249, 0.6251, 0.6),
    ("vcn", 0.5751, 0.5749, 0.6),
])
def test_bound_just_inside_and_outside(figure, inside, outside, simulated):
    assert row(figure, inside, simulated).agrees
    assert not row(figure, outside, simulated).agrees


def test_errors_by_hand():
    assert row("ugf_hz", 11e6, 10e6).error == pytest.approx(0.1)
    assert row("ugf_hz", 11e6, 10e6).shown_error == 10.0
    assert row("vbp", 0.61, 0.6).shown_error == 10.0
    assert row("gain_db", 70.0, 72.5).error == pytest.approx(-2.5)


def test_non_numbers_never_agree():
    assert not row("gain_db", float("nan"), 70.0).agrees
    assert not row("gain_db", 70.0, float("inf")).agrees


# LISTED MISSES

def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(["# TOOL", "nascol:tool:cli  not built yet", *lines]) + "\n")
    return path


def test_unlisted_miss_fails(tmp_path):
    rows = [row("vbn", 0.65, 0.6)]
    problems = agreement.judge(rows, agreement.listed_misses(pending(tmp_path)))
    assert len(problems) == 1 and "nascol:agree:ota:ss:vbn misses" in problems[0]


def test_listed_miss_within_its_error_passes(tmp_path):
    rows = [row("vbn", 0.65, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:ota:ss:vbn  vbn reads high, error 50.0 mV"))
    assert agreement.judge(rows, listed) == []


def test_listed_miss_that_grew_fails(tmp_path):
    rows = [row("vbn", 0.6502, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:ota:ss:vbn  vbn reads high, error 50.0 mV"))
    assert "more than the recorded" in agreement.judge(rows, listed)[0]


def test_listed_miss_in_other_units_fails(tmp_path):
    rows = [row("vbn", 0.65, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:ota:ss:vbn  error 60 dB"))
    assert agreement.judge(rows, listed)


def test_listed_row_that_agrees_now_fails(tmp_path):
    rows = [row("vbn", 0.61, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:ota:ss:vbn  error 50.0 mV"))
    assert "remove its pending row" in agreement.judge(rows, listed)[0]


def test_listed_row_without_a_figure_fails(tmp_path):
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:ota:ss:nokit  error 5.0 mV"))
    assert "names no compared figure" in agreement.judge([row("vbn", 0.6, 0.6)], listed)[0]


def test_listed_row_without_an_error_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="records no error"):
        agreement.listed_misses(pending(tmp_path, "nascol:agree:ota:ss:vbn  reads high"))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(OSError):
        agreement.listed_misses(tmp_path / "none")


def test_committed_pending_list_parses():
    agreement.listed_misses()


# CORNERS AND FIGURES

def test_corners_come_from_the_locked_table():
    names = [(corner.process, corner.temp, corner.vdd) for corner in agreement.corners()]
    assert names == [("tt", 27, 1.8), ("ss", 125, 1.62), ("ff", -40, 1.98), ("sf", -40, 1.62), ("fs", 125, 1.98)]


def test_garbled_corner_table_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(agreement.AgreementError):
        agreement.corners(path)


def test_missing_figure_fails():
    with pytest.raises(agreement.AgreementError, match="ugf_hz"):
        agreement.compare(TYPICAL, {name: 1.0 for name in agreement.BOUNDS if name != "ugf_hz"},
                          {name: 1.0 for name in agreement.BOUNDS})


# SIMULATION

def test_deck_names_every_printed_value():
    text = agreement.deck(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, TYPICAL)
    for name in agreement.OP_VALUES:
        assert f"print {name}" in text
    for name in agreement.AC_VALUES:
        assert f"meas ac {name} " in text
    assert " m=" not in text.lower()


def test_typical_simulation_of_the_hand_netlist(tmp_path):
    figures = agreement.simulate(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, TYPICAL, tmp_path)
    # the headroom bench reads vbn 0.619 V and vbp 0.695 V at this corner (doc/fc_ota.md)
    assert figures["vbn"] == pytest.approx(0.619, abs=0.002)
    assert figures["vbp"] == pytest.approx(0.695, abs=0.002)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=0.01)
    assert 60 < figures["gain_db"] < 90
    # gm1 / (2 pi CL) with gm1 of 72.5 uS into 510.6 fF is 22.6 MHz; the load and gm must be counted once
    assert 15e6 < figures["ugf_hz"] < 30e6


def test_servo_that_does_not_hold_fails(tmp_path, monkeypatch):
    values = {name: 0.0 for name in agreement.OP_VALUES + agreement.AC_VALUES}
    values.update(vod_spread=0.5, voc_rest=0.99, voc_spread=0.99)
    values["vod_rest"] = 0.0011
    monkeypatch.setattr(spice, "run", lambda deck, folder, names: dict(values))
    with pytest.raises(agreement.AgreementError, match="vod_rest"):
        agreement.simulate(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, TYPICAL, tmp_path)
    values["vod_rest"] = 0.0009
    agreement.simulate(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, TYPICAL, tmp_path)


def test_missing_printed_value_fails(tmp_path, monkeypatch):
    original = agreement.deck
    monkeypatch.setattr(agreement, "deck", lambda *args: original(*args).replace("print bias_vcn\n", ""))
    with pytest.raises(spice.SpiceError, match="bias_vcn is missing"):
        agreement.simulate(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, TYPICAL, tmp_path)


def test_csv_holds_every_row(tmp_path):
    rows = [row("vbn", 0.65, 0.6), row("gain_db", 70.0, 71.0, "tt")]
    agreement.write_csv(rows, tmp_path / "ota.csv")
    lines = (tmp_path / "ota.csv").read_text().splitlines()
    assert lines[0].startswith("block,corner,figure,predicted,simulated,error")
    assert lines[1].endswith(",0") and lines[2].endswith(",1")


# BIAS BLOCK

@pytest.mark.parametrize("figure, inside, outside, simulated", [
    ("loop_ua", 2.87, 2.88, 2.5),
    ("idd_bias_ua", 38.3, 38.2, 45.0),
    ("ratio_125_27", 1.16, 1.17, 1.11),
    ("vcm", 0.8249, 0.8251, 0.8),
    ("vbcm", 0.6751, 0.6749, 0.7),
])
def test_bias_bound_just_inside_and_outside(figure, inside, outside, simulated):
    assert agreement.Row("tt", figure, inside, simulated, "bias").agrees
    assert not agreement.Row("tt", figure, outside, simulated, "bias").agrees
    assert agreement.Row("tt", figure, inside, simulated, "bias").key == f"nascol:agree:bias:tt:{figure}"


def test_locked_corners_carry_their_resistor_corners():
    corners = agreement.locked_corners()
    assert corners[1] == ("ss", 125.0, 1.62, "high", "high")
    assert corners[2] == ("ff", -40.0, 1.98, "low", "low")
    assert corners[0][3:] == ("nom", "nom")


BIAS_NETLIST = Path(__file__).resolve().parents[1] / "build" / "netlist" / "cgm_bias.spice"


def test_body_case_moves_only_the_bulk_of_mn2():
    assert BIAS_NETLIST.is_file(), f"{BIAS_NETLIST} is missing, run make netlist first"
    normal = agreement.bias_deck(BIAS_NETLIST, "tt", 27.0, 1.8)
    moved = agreement.bias_deck(BIAS_NETLIST, "tt", 27.0, 1.8, body_on_source=True)
    changed = [(a, b) for a, b in zip(normal.splitlines(), moved.splitlines()) if a != b]
    assert len(changed) == 1
    assert changed[0][0].split()[:5] == ["XMN2", "pb", "nb", "rs", "vss"]
    assert changed[0][1].split()[:5] == ["XMN2", "pb", "nb", "rs", "rs"]


def test_body_case_without_mn2_fails(tmp_path):
    path = tmp_path / "cgm_bias.spice"
    path.write_text("".join(line for line in BIAS_NETLIST.read_text().splitlines(keepends=True)
                            if not line.startswith("XMN2 ")))
    with pytest.raises(agreement.AgreementError, match="XMN2"):
        agreement.bias_deck(path, "tt", 27.0, 1.8, body_on_source=True)


def test_typical_bias_simulation(tmp_path):
    figures = agreement.simulate_bias(BIAS_NETLIST, "tt", 27.0, 1.8, "nom", "nom", tmp_path)
    assert figures["loop_ua"] == pytest.approx(2.5, rel=0.05)
    assert figures["startup_ua"] < 0.01 * figures["loop_ua"]
    assert 0.7 < figures["vcm"] < 0.9
