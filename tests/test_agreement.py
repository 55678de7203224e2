from pathlib import Path

import pytest

from nascol import agreement, cgm_bias, fc_ota, headroom, pdk, spice

ROOT = Path(__file__).resolve().parents[1]
HAND_NETLIST = Path(__file__).parent / "cases" / "headroom" / "fc_ota_hand.spice"
BIAS_NETLIST = ROOT / "build" / "netlist" / "cgm_bias.spice"
TABLES = ROOT / "build" / "tables"
TYPICAL, SLOW = agreement.corners()[:2]


def row(figure, predicted, simulated, corner="ss", block="ota"):
    return agreement.Row(corner, figure, predicted, simulated, block)


def line(figure, predicted, simulated, corner="ss"):
    return row(figure, predicted, simulated, corner, "bias")


def bias_netlist():
    assert BIAS_NETLIST.is_file(), f"{BIAS_NETLIST} is missing, run make netlist first"
    return BIAS_NETLIST


# BOUNDS

@pytest.mark.parametrize("figure, inside, outside, simulated", [
    ("gain_db", 72.99, 73.01, 70.0),
    ("gain_spread_db", 67.01, 66.99, 70.0),
    ("ugf_hz", 12.49e6, 12.51e6, 10e6),
    ("ugf_hz", 7.51e6, 7.49e6, 10e6),
    ("idd_ua", 22.99, 23.01, 20.0),
    ("idd_ua", 17.01, 16.99, 20.0),
])
def test_bound_just_inside_and_outside(figure, inside, outside, simulated):
    assert row(figure, inside, simulated).agrees
    assert not row(figure, outside, simulated).agrees


def test_bias_lines_are_compared_only_in_the_bias_rows():
    assert not {"vbn", "vbp", "vcp", "vcn", "vcm"} & set(agreement.BOUNDS)
    assert {"vbn", "vbp", "vcp", "vcn", "vcm", "vbcm"} <= set(agreement.BIAS_BOUNDS)
    with pytest.raises(KeyError):
        row("vbn", 0.6, 0.6).agrees


def test_errors_by_hand():
    assert row("ugf_hz", 11e6, 10e6).error == pytest.approx(0.1)
    assert row("ugf_hz", 11e6, 10e6).shown_error == 10.0
    assert line("vbp", 0.61, 0.6).shown_error == 10.0
    assert row("gain_db", 70.0, 72.5).error == pytest.approx(-2.5)


def test_non_numbers_never_agree():
    assert not row("gain_db", float("nan"), 70.0).agrees
    assert not row("gain_db", 70.0, float("inf")).agrees
    assert not row("idd_ua", 20.0, 0.0).agrees


# AIMS AND WORST ERRORS

@pytest.mark.parametrize("figure, inside, outside, simulated", [
    ("gain_db", 70.99, 71.01, 70.0),
    ("gain_db", 69.01, 68.99, 70.0),
    ("gain_spread_db", 69.01, 68.99, 70.0),
    ("ugf_hz", 10.99e6, 11.01e6, 10e6),
    ("ugf_hz", 9.01e6, 8.99e6, 10e6),
    ("idd_ua", 20.99, 21.01, 20.0),
    ("idd_ua", 19.01, 18.99, 20.0),
])
def test_aim_just_inside_and_outside(figure, inside, outside, simulated):
    assert row(figure, inside, simulated).meets_aim
    assert not row(figure, outside, simulated).meets_aim
    assert row(figure, outside, simulated).agrees


def test_aims_are_tighter_than_the_bounds():
    assert set(agreement.AIMS) == set(agreement.BOUNDS)
    for figure, aim in agreement.AIMS.items():
        assert 0 < aim < agreement.BOUNDS[figure][1]


def test_non_numbers_never_meet_the_aim():
    assert not row("gain_db", float("nan"), 70.0).meets_aim
    assert not row("ugf_hz", 1e7, 0.0).meets_aim


def test_bias_rows_have_no_aim():
    with pytest.raises(agreement.AgreementError, match="no aim"):
        line("vbn", 0.6, 0.6).aim


@pytest.mark.parametrize("figure, small, large", [
    ("gain_db", (70.5, 70.0), (69.2, 70.0)),
    ("ugf_hz", (10.4e6, 10e6), (9.3e6, 10e6)),
    ("idd_ua", (20.1, 20.0), (21.0, 20.0)),
])
def test_worst_error_in_both_orders(figure, small, large):
    rows = [row(figure, *small, corner="tt"), row(figure, *large, corner="fs")]
    assert agreement.worst_errors(rows, (figure,))[figure].corner == "fs"
    assert agreement.worst_errors(rows[::-1], (figure,))[figure].corner == "fs"
    swapped = [row(figure, *large, corner="tt"), row(figure, *small, corner="fs")]
    assert agreement.worst_errors(swapped, (figure,))[figure].corner == "tt"
    assert agreement.worst_errors(swapped[::-1], (figure,))[figure].corner == "tt"


def test_worst_error_takes_every_figure_and_only_the_ota_rows():
    rows = [row(figure, 1.0, 1.0, corner) for figure in agreement.BOUNDS for corner in ("tt", "ss")]
    rows.append(line("vbn", 0.7, 0.6, "ff"))
    worst = agreement.worst_errors(rows)
    assert list(worst) == list(agreement.BOUNDS)
    assert all(item.block == "ota" for item in worst.values())


def test_worst_error_of_a_missing_figure_fails():
    rows = [row(figure, 1.0, 1.0) for figure in agreement.BOUNDS if figure != "idd_ua"]
    with pytest.raises(agreement.AgreementError, match="no idd_ua row"):
        agreement.worst_errors(rows)


@pytest.mark.parametrize("garbled", [
    row("gain_db", float("nan"), 70.0, "sf"),
    row("ugf_hz", 2e7, float("inf"), "sf"),
    row("idd_ua", 20.0, 0.0, "sf"),
])
def test_worst_error_of_a_garbled_value_fails(garbled):
    rows = [row(figure, 1.0, 1.0) for figure in agreement.BOUNDS] + [garbled]
    with pytest.raises(agreement.AgreementError, match="not a number"):
        agreement.worst_errors(rows)


# LISTED MISSES

def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(["# TOOL", "nascol:tool:cli  not built yet", *lines]) + "\n")
    return path


def test_unlisted_miss_fails(tmp_path):
    rows = [line("vbn", 0.65, 0.6)]
    problems = agreement.judge(rows, agreement.listed_misses(pending(tmp_path)))
    assert len(problems) == 1 and "nascol:agree:bias:ss:vbn misses" in problems[0]


def test_listed_miss_within_its_error_passes(tmp_path):
    rows = [line("vbn", 0.65, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:bias:ss:vbn  vbn reads high, error 50.0 mV"))
    assert agreement.judge(rows, listed) == []


def test_listed_miss_that_grew_fails(tmp_path):
    rows = [line("vbn", 0.6502, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:bias:ss:vbn  vbn reads high, error 50.0 mV"))
    assert "more than the recorded" in agreement.judge(rows, listed)[0]


def test_listed_miss_in_other_units_fails(tmp_path):
    rows = [line("vbn", 0.65, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:bias:ss:vbn  error 60 dB"))
    assert agreement.judge(rows, listed)


def test_listed_row_that_agrees_now_fails(tmp_path):
    rows = [line("vbn", 0.61, 0.6)]
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:bias:ss:vbn  error 50.0 mV"))
    assert "remove its pending row" in agreement.judge(rows, listed)[0]


def test_listed_row_without_a_figure_fails(tmp_path):
    listed = agreement.listed_misses(pending(tmp_path, "nascol:agree:bias:ss:nokit  error 5.0 mV"))
    assert "names no compared figure" in agreement.judge([line("vbn", 0.6, 0.6)], listed)[0]


def test_listed_row_without_an_error_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="records no error"):
        agreement.listed_misses(pending(tmp_path, "nascol:agree:bias:ss:vbn  reads high"))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(OSError):
        agreement.listed_misses(tmp_path / "none")


def test_committed_pending_list_parses():
    agreement.listed_misses()


# CORNERS AND FIGURES

def test_corners_come_from_the_locked_table():
    names = [(corner.process, corner.temp, corner.vdd, corner.res, corner.cap) for corner in agreement.corners()]
    assert names == [("tt", 27, 1.8, "nom", "nom"), ("ss", 125, 1.62, "high", "high"), ("ff", -40, 1.98, "low", "low"),
                     ("sf", -40, 1.62, "nom", "nom"), ("fs", 125, 1.98, "nom", "nom")]
    assert all(corner.vcm is None for corner in agreement.corners())


def test_garbled_corner_table_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(agreement.AgreementError):
        agreement.corners(path)


def test_missing_figure_fails():
    with pytest.raises(agreement.AgreementError, match="ugf_hz"):
        agreement.compare(TYPICAL, {name: 1.0 for name in agreement.BOUNDS if name != "ugf_hz"},
                          {name: 1.0 for name in agreement.BOUNDS})


# PREDICTION ON THE BLOCK'S LINES

def test_prediction_runs_on_given_lines_and_vcm(built):
    table = built
    sizes = fc_ota.sizes_from_netlist(HAND_NETLIST)
    devices = cgm_bias.devices_at(table, "tt", 27.0, 1.8)
    block = cgm_bias.predict_block(devices, sizes, cgm_bias.sizing_from_netlist(bias_netlist()), 1.8,
                                   cgm_bias.kit_resistance(TABLES))
    prediction = fc_ota.predict(table, sizes, TYPICAL, lines=block.lines, vcm=block.lines["vcm"])
    assert prediction.rest.lines is block.lines and prediction.spread.lines is block.lines
    assert prediction.rest.halves[0].output == pytest.approx(block.lines["vcm"])
    assert prediction.spread.halves[1].output == pytest.approx(block.lines["vcm"] + fc_ota.SWING)
    assert prediction.figures["vcn"] == block.lines["vcn"]

    # the replica references of the bench still serve the old callers
    bench = fc_ota.predict(table, sizes, fc_ota.bench_corner("tt", 27, 1.8))
    assert bench.rest.halves[0].output == pytest.approx(0.99)
    assert bench.figures["idd_ua"] == pytest.approx(20.0, rel=0.01)


def test_prediction_without_a_vcm_fails():
    with pytest.raises(fc_ota.SolveError, match="no vcm"):
        fc_ota.predict(None, fc_ota.sizes_from_netlist(HAND_NETLIST), TYPICAL)


def test_run_without_the_bias_netlist_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="--bias"):
        agreement.run(HAND_NETLIST, TABLES, tmp_path, bias_path=None)


# SIMULATION

def deck(corner=TYPICAL):
    return agreement.deck(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, bias_netlist(), corner)


def test_deck_names_every_printed_value():
    text = deck()
    for name in agreement.OP_VALUES:
        assert f"print {name}" in text
    for name in agreement.AC_VALUES:
        assert f"meas ac {name} " in text
    assert " m=" not in text.lower()


def test_deck_runs_both_cores_on_the_lines_of_cgm_bias():
    text = deck(SLOW)
    lines = text.splitlines()
    assert f".include {BIAS_NETLIST.resolve()}" in lines
    assert "xbias vdd vss vbn vbp vcp vcn vcm vbcm cgm_bias" in lines
    assert (".nodeset v(xbias.nb)=0.65 v(xbias.pb)=0.52 v(xbias.rbf)=1.32 v(xbias.rbs)=0.25 v(xbias.rbt)=0.2 "
            "v(vbcm)=0.6") in lines
    assert "res_high__cap_high.spice" in text and "parameters_res_high.spice" in text
    # no forced reference current or fixed vcm is left on the bench
    assert not [item for item in lines if item.split()[:1] and item.split()[0].lower().startswith(("i", "vcm"))]
    # the CMFB of each core in the amplify state, its clocks on that core's own supply
    clocks = {"phi1": "vss", "phi1_b": "vddc", "phi2": "vddc", "phi2_b": "vss"}
    for case in ("rest", "spread"):
        assert f"vddc_{case} vddc_{case} 0 1.62" in lines
        error = next(item for item in lines if item.startswith(f"bcme_{case} "))
        assert error.endswith("- v(vcm))")
        core = next(item for item in lines if item.startswith(f"x{case} ")).split()
        assert core[1:-1] == [f"{port}_{case}" if port in ("inp", "inn", "outp", "outn", "cmfb") else
                              f"vddc_{case}" if port == "vdd" or clocks.get(port) == "vddc" else
                              clocks.get(port, port) for port in headroom.PORTS]
        assert core[headroom.PORTS.index("vcm") + 1] == "vcm" and core[headroom.PORTS.index("vbcm") + 1] == "vbcm"


def test_deck_holds_cmfb_through_a_teraohm_from_a_filtered_servo():
    lines = deck().splitlines()
    for case in ("rest", "spread"):
        feed = [item.split() for item in lines if len(item.split()) == 4 and f"cmfb_{case}" in item.split()[1:3]]
        assert feed == [[f"rcm_{case}", f"cset_{case}", f"cmfb_{case}", "1e+12"]]
        assert f"ccme_{case} cfil_{case} 0 1" in lines
        servo = next(item for item in lines if item.startswith(f"bcm_{case} cset_{case} 0 "))
        assert f"v(cfil_{case})" in servo and "max(-100, min(100," in servo
    assert next(item for item in lines if item.startswith(".option")).endswith("gmin=1e-15")


def test_deck_follows_the_port_order_of_the_core(tmp_path):
    path = tmp_path / "fc_ota.spice"
    path.write_text(HAND_NETLIST.read_text().replace(".subckt fc_ota inp inn outp outn", ".subckt fc_ota outp outn inp inn"))
    text = agreement.deck(headroom.read_netlist(path), path, bias_netlist(), TYPICAL)
    core = next(item for item in text.splitlines() if item.startswith("xrest ")).split()
    assert core[1:5] == ["outp_rest", "outn_rest", "inp_rest", "inn_rest"]


def test_bias_netlist_in_another_port_order_fails(tmp_path):
    path = tmp_path / "cgm_bias.spice"
    path.write_text(bias_netlist().read_text().replace(".subckt cgm_bias vdd vss vbn vbp", ".subckt cgm_bias vdd vss vbp vbn"))
    with pytest.raises(agreement.AgreementError, match="ports"):
        agreement.deck(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, path, TYPICAL)


def test_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.deck(headroom.read_netlist(HAND_NETLIST), HAND_NETLIST, tmp_path / "none.spice", TYPICAL)


def simulate(folder):
    """The core of the schematic on its own bias block, which copies it."""
    core = BIAS_NETLIST.parent / "fc_ota.spice"
    assert core.is_file(), f"{core} is missing, run make netlist first"
    return agreement.simulate(headroom.read_netlist(core), core, bias_netlist(), TYPICAL, folder)


def test_typical_simulation_of_the_core(tmp_path):
    figures = simulate(tmp_path)
    # cgm_bias sets vcm near 0.81 V and the core's current near 20.6 uA at this corner (doc/equations.md)
    assert 0.75 < figures["vcm"] < 0.87
    assert figures["idd_ua"] == pytest.approx(20.6, rel=0.05)
    assert 60 < figures["gain_db"] < 90
    # gm1 / (2 pi CL) with a gm1 near 80 uS into 510.6 fF and the 106 fF of the CMFB is near 21 MHz; the load
    # and gm must be counted once
    assert 15e6 < figures["ugf_hz"] < 30e6
    assert 0 < figures["vsink"] < 1.8


SERVOED = {"vod_rest": 0.0, "vod_spread": 0.5, "voc_rest": 0.81, "voc_spread": 0.81, "bias_vcm": 0.81,
           "vsink_rest": 0.6, "vsink_spread": 0.6}


@pytest.mark.parametrize("name, held, lost", [
    ("vod_rest", 0.0009, 0.0011),
    ("vod_spread", 0.5009, 0.4989),
    ("voc_rest", 0.8109, 0.8111),
    ("voc_spread", 0.8091, 0.8089),
])
def test_servo_that_does_not_hold_fails(tmp_path, monkeypatch, name, held, lost):
    values = {item: 0.0 for item in agreement.OP_VALUES + agreement.AC_VALUES}
    values.update(SERVOED)
    monkeypatch.setattr(spice, "run", lambda deck, folder, names: dict(values))
    values[name] = lost
    with pytest.raises(agreement.AgreementError, match=name):
        simulate(tmp_path)
    values[name] = held
    assert simulate(tmp_path)["vcm"] == 0.81


@pytest.mark.parametrize("name", ["vsink_rest", "vsink_spread"])
@pytest.mark.parametrize("held, lost", [(0.001, -0.001), (1.799, 1.801)])
def test_sink_gate_outside_the_rails_fails(tmp_path, monkeypatch, name, held, lost):
    values = {item: 0.0 for item in agreement.OP_VALUES + agreement.AC_VALUES}
    values.update(SERVOED)
    monkeypatch.setattr(spice, "run", lambda deck, folder, names: dict(values))
    values[name] = lost
    with pytest.raises(agreement.AgreementError, match=f"{name} at .* outside the rails"):
        simulate(tmp_path)
    values[name] = held
    assert simulate(tmp_path)["vcm"] == 0.81


def test_missing_printed_value_fails(tmp_path, monkeypatch):
    original = agreement.deck
    monkeypatch.setattr(agreement, "deck", lambda *args: original(*args).replace("print bias_vcm\n", ""))
    with pytest.raises(spice.SpiceError, match="bias_vcm is missing"):
        simulate(tmp_path)


def test_csv_holds_every_row(tmp_path):
    rows = [line("vbn", 0.65, 0.6), row("gain_db", 70.0, 71.0, "tt")]
    agreement.write_csv(rows, tmp_path / "ota.csv")
    lines = (tmp_path / "ota.csv").read_text().splitlines()
    assert lines[0].startswith("block,corner,figure,predicted,simulated,error")
    assert lines[1].endswith(",0") and lines[2].endswith(",1")


# CMFB LOAD

def with_capacitors(tmp_path, capacitors):
    """The hand core with CMFB capacitors added, each as (name, model, W, L)."""
    lines = [f"X{name} cmfb {'outp' if name.endswith('P') else 'outn'} sky130_fd_pr__{model} W={width:g} L={length:g} m=1"
             for name, model, width, length in capacitors]
    path = tmp_path / "fc_ota.spice"
    path.write_text(HAND_NETLIST.read_text().replace(".ends", "\n".join(lines) + "\n.ends"))
    return headroom.read_netlist(path)


UNEQUAL = [("CCP", "cap_mim_m3_1", 5, 5), ("CCN", "cap_mim_m3_1", 5, 5),
           ("CRP", "cap_mim_m3_1", 4, 6), ("CRN", "cap_mim_m3_1", 4, 6)]


def test_bare_core_adds_no_load():
    assert agreement.cmfb_load(headroom.read_netlist(HAND_NETLIST)) == 0.0


@pytest.mark.parametrize("cap, expected", [
    # 2 fF/um2 on each side grown by 0.15 um: 5.15 x 5.15 and 4.15 x 6.15 um
    ("nom", 2e-15 * (5.15 * 5.15 + 4.15 * 6.15)),
    # 2.23 fF/um2, grown by 0.245 um
    ("high", 2.23e-15 * (5.245 * 5.245 + 4.245 * 6.245)),
])
def test_load_is_one_sense_and_one_refresh_capacitor(tmp_path, cap, expected):
    cell = with_capacitors(tmp_path, UNEQUAL)
    assert agreement.cmfb_load(cell, cap) == pytest.approx(expected, rel=1e-9)
    assert agreement.cmfb_load(with_capacitors(tmp_path, UNEQUAL[::-1]), cap) == pytest.approx(expected, rel=1e-9)


def test_core_with_part_of_the_capacitors_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="no CRN, CRP"):
        agreement.cmfb_load(with_capacitors(tmp_path, UNEQUAL[:2]))


def test_capacitor_of_another_kind_fails(tmp_path):
    cell = with_capacitors(tmp_path, UNEQUAL[:3] + [("CRN", "cap_mim_m4_2", 4, 6)])
    with pytest.raises(agreement.AgreementError, match="XCRN"):
        agreement.cmfb_load(cell)


def test_capacitance_against_ngspice(tmp_path):
    # second source: the kit's own model of one 5 by 5 um capacitor, read as a current at 1 MHz
    for cap in ("nom", "high"):
        deck = "\n".join([
            f"* mim capacitor, cap {cap}",
            pdk.model_header("tt", 27, res=cap, cap=cap).rstrip(),
            "xc top 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5",
            "vin top 0 dc 0 ac 1",
            ".control", "ac lin 1 1e6 1e6", "let cap = -imag(i(vin)) / (2 * pi * 1e6)", "print cap", ".endc", ".end", ""])
        value = spice.run(deck, tmp_path / cap, ["cap"])["cap"]
        assert pdk.mim_capacitance("cap_mim_m3_1", 5, 5, cap) == pytest.approx(value, rel=1e-3)


def fake_kit(tmp_path, monkeypatch, text=None):
    folder = tmp_path / "kit" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_fet.spice").write_text("")
    if text is not None:
        (folder / "parameters_cap_nom.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return "kit"


def test_kit_parameters_by_hand(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, monkeypatch, ".param sw_cap_mim_ca = {1e-15+corner_factor*5e-16} + x\n"
                                          ".param sw_cap_mim_dw = {1e-07+corner_factor*-1e-07} + y\n")
    assert pdk.mim_parameters("nom", kit) == pytest.approx((1.5e-15, 0.0))
    assert pdk.mim_capacitance("cap_mim_m3_1", 2, 3, "nom", kit) == pytest.approx(9e-15)


@pytest.mark.parametrize("text", [None, "", ".param sw_cap_mim_ca = {2e-15+corner_factor*x}\n"
                                  ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n",
                                  ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n"])
def test_missing_or_garbled_kit_parameters_fail(tmp_path, monkeypatch, text):
    kit = fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(pdk.KitMissing):
        pdk.mim_capacitance("cap_mim_m3_1", 5, 5, "nom", kit)


@pytest.mark.parametrize("model, width, cap", [("cap_mim_m4_2", 5, "nom"), ("cap_mim_m3_1", 0, "nom"),
                                                ("cap_mim_m3_1", 5, "typical")])
def test_capacitor_the_model_does_not_cover_fails(model, width, cap):
    with pytest.raises(ValueError):
        pdk.mim_capacitance(model, width, 5, cap)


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
    path.write_text("".join(item for item in BIAS_NETLIST.read_text().splitlines(keepends=True)
                            if not item.startswith("XMN2 ")))
    with pytest.raises(agreement.AgreementError, match="XMN2"):
        agreement.bias_deck(path, "tt", 27.0, 1.8, body_on_source=True)


def test_typical_bias_simulation(tmp_path):
    figures = agreement.simulate_bias(BIAS_NETLIST, "tt", 27.0, 1.8, "nom", "nom", tmp_path)
    assert figures["loop_ua"] == pytest.approx(2.5, rel=0.05)
    assert figures["startup_ua"] < 0.01 * figures["loop_ua"]
    assert 0.7 < figures["vcm"] < 0.9
