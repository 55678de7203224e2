import itertools
import math
from pathlib import Path

import pytest

from nascol import headroom, pvt

ROOT = Path(__file__).resolve().parents[1]
HAND_NETLIST = ROOT / "tests" / "cases" / "headroom" / "fc_ota_hand.spice"

# Built by `make netlist` from the xschem schematic. The test fails while it is missing.
BUILT_NETLIST = ROOT / "build" / "netlist" / "fc_ota.spice"

# gm of one pair device at tt, 27 C: gm/ID of 19.3 /V from the single-device probe, times 3.75 uA
HAND_GM_PAIR = 19.3 * 3.75e-6


def device_table(headroom_v=0.2, tail=7.5e-6, source=10e-6):
    devices = {}
    for name in headroom.DEVICES:
        current = {"M0": tail, "M3": source, "M4": source}.get(name, 5e-6)
        devices[name] = {"vds": 0.1 + headroom_v, "vdsat": 0.1, "id": current}
    return {case: {name: dict(values) for name, values in devices.items()} for case in headroom.CASES}


def set_headroom(table, case, name, value):
    table[case][name]["vds"] = table[case][name]["vdsat"] + value


# MARGIN LIMIT

def test_margin_of_49_mv_fails():
    table = device_table()
    set_headroom(table, "hi", "M6", 0.049)
    verdict = headroom.judge(table)
    assert not verdict.passed
    assert any("M6" in problem for problem in verdict.problems)


def test_margin_of_51_mv_passes():
    table = device_table()
    set_headroom(table, "hi", "M6", 0.051)
    assert headroom.judge(table).passed


def test_pmos_signs_are_taken_as_magnitudes():
    table = device_table()
    table["lo"]["M4"].update(vds=-0.149, vdsat=-0.1)
    assert not headroom.judge(table).passed
    table["lo"]["M4"].update(vds=-0.151, vdsat=-0.1)
    assert headroom.judge(table).passed


# REST CASE

@pytest.mark.parametrize("value, passes", [(0.049, False), (0.051, True)])
def test_rest_case_margin_just_past_and_inside(value, passes):
    table = device_table()
    set_headroom(table, "rest", "M9", value)
    verdict = headroom.judge(table)
    assert verdict.passed == passes
    assert any(problem.startswith("rest: M9") for problem in verdict.problems) != passes


def test_rest_case_ratio_just_under_limit_fails():
    table = device_table(tail=8e-6, source=10.008e-6)
    table["rest"]["M4"]["id"] = 9.992e-6
    verdict = headroom.judge(table)
    assert not verdict.passed
    assert any(problem.startswith("rest: Ip/Itail") for problem in verdict.problems)


def test_table_without_the_rest_case_fails():
    table = device_table()
    del table["rest"]
    verdict = headroom.judge(table)
    assert "rest: no devices" in verdict.problems


def test_rest_core_holds_both_outputs_at_vcm():
    deck = headroom.bench_deck(headroom.read_netlist(HAND_NETLIST), headroom.TYPICAL)
    assert "vop_rest outp_rest vcm 0\n" in deck
    assert "von_rest outn_rest vcm 0\n" in deck
    assert "vop_hi outp_hi vcm 0.25\n" in deck and "vop_lo outp_lo vcm -0.25\n" in deck


def test_cmfb_stands_in_the_amplify_state_on_the_bench_supply():
    deck = headroom.bench_deck(headroom.read_netlist(HAND_NETLIST), headroom.TYPICAL)
    lines = deck.splitlines()
    for case in headroom.CASES:
        core = dict(zip(headroom.PORTS, next(line for line in lines if line.startswith(f"x{case} ")).split()[1:-1]))
        assert (core["phi1"], core["phi1_b"], core["phi2"], core["phi2_b"]) == ("vss", "vdd", "vdd", "vss")
        assert (core["vcm"], core["vbcm"]) == ("vcm", "vbcm")

        # cmfb hangs on the servo through 1 Tohm and nothing else of the bench drives it
        touching = [line.split()[0] for line in lines if f"cmfb_{case}" in line.split()[1:3]]
        assert touching == [f"rcm_{case}"]
        assert f"rcm_{case} cset_{case} cmfb_{case} 1e+12" in lines
        assert next(line for line in lines if line.startswith(f"bcm_{case} ")).startswith(f"bcm_{case} cset_{case} 0 v = ")
        assert f".nodeset v(cmfb_{case})=0.6" in lines
    assert ".option itl1=500 gmin=1e-15" in lines


def test_clock_nets_follow_the_supply_given():
    assert headroom.clock_nets("vddc_rest") == {"phi1": "vss", "phi1_b": "vddc_rest", "phi2": "vddc_rest", "phi2_b": "vss"}
    assert headroom.clock_nets("vdd", "0")["phi2_b"] == "0"


# CURRENT RATIO

def test_ratio_just_under_limit_fails():
    verdict = headroom.judge(device_table(tail=8e-6, source=9.992e-6))
    assert not verdict.passed
    assert any("Ip/Itail" in problem for problem in verdict.problems)


def test_ratio_just_above_limit_passes():
    assert headroom.judge(device_table(tail=8e-6, source=10.008e-6)).passed


@pytest.mark.parametrize("low, high", [("M3", "M4"), ("M4", "M3")])
def test_ratio_uses_the_smaller_source(low, high):
    table = device_table(tail=8e-6, source=11e-6)
    table["hi"][low]["id"] = 9.9e-6
    table["hi"][high]["id"] = 11e-6
    verdict = headroom.judge(table)
    assert verdict.ratios["hi"] == pytest.approx(9.9 / 8)
    assert not verdict.passed


# WORST MARGIN

@pytest.mark.parametrize("smaller, larger", [("M3", "M5"), ("M5", "M3")])
def test_worst_margin_is_the_smallest(smaller, larger):
    table = device_table()
    set_headroom(table, "lo", smaller, 0.060)
    set_headroom(table, "lo", larger, 0.080)
    worst = headroom.judge(table).worst
    assert (worst.case, worst.device) == ("lo", smaller)
    assert worst.margin == pytest.approx(0.010)


@pytest.mark.parametrize("first, second", [("hi", "lo"), ("lo", "hi")])
def test_worst_margin_across_cases(first, second):
    table = device_table()
    set_headroom(table, first, "M9", 0.070)
    set_headroom(table, second, "M9", 0.090)
    assert headroom.judge(table).worst.case == first


# MISSING OR GARBLED INPUT

def test_missing_device_fails():
    table = device_table()
    del table["hi"]["M5"]
    verdict = headroom.judge(table)
    assert not verdict.passed
    assert "hi: M5 missing" in verdict.problems


@pytest.mark.parametrize("garbled", ["0.3", None, math.nan, math.inf, True])
def test_non_number_fails(garbled):
    table = device_table()
    table["lo"]["M7"]["vdsat"] = garbled
    assert not headroom.judge(table).passed


def test_empty_table_fails():
    assert not headroom.judge({}).passed


def printed_log(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def good_values():
    values = {}
    for name in headroom.output_names():
        if name.endswith("_current"):
            values[name] = 1e-12
        elif name.endswith("_vds"):
            values[name] = 0.3
        elif name.endswith("_vdsat"):
            values[name] = 0.1
        elif name.endswith("_id"):
            values[name] = 10e-6 if "_m3_" in name or "_m4_" in name else 7.5e-6
        else:
            values[name] = 0.9
    return values


def test_good_log_passes():
    verdict, _ = headroom.judge_output(printed_log(good_values()))
    assert verdict.passed


def test_log_with_a_device_missing_fails():
    log = "".join(line for line in printed_log(good_values()).splitlines(True) if not line.startswith("lo_m8_"))
    verdict, _ = headroom.judge_output(log)
    assert not verdict.passed
    assert "lo_m8_vds" in verdict.problems[0]


def test_log_with_a_garbled_number_fails():
    log = printed_log(good_values()).replace("hi_m2_vdsat = 1.0000000000e-01", "hi_m2_vdsat = 1.0e-01.5")
    verdict, _ = headroom.judge_output(log)
    assert not verdict.passed


@pytest.mark.parametrize("current, passes", [(0.9e-9, True), (1.1e-9, False), (-1.1e-9, False)])
def test_servo_residual_limit(current, passes):
    values = good_values()
    values["lo_outn_current"] = current
    verdict, _ = headroom.judge_output(printed_log(values))
    assert verdict.passed == passes


# NETLIST

def edited_netlist(tmp_path, old, new):
    text = HAND_NETLIST.read_text()
    assert old in text
    path = tmp_path / "fc_ota.spice"
    path.write_text(text.replace(old, new))
    return path


def test_hand_netlist_is_read():
    cell = headroom.read_netlist(HAND_NETLIST)
    assert cell.ports == headroom.PORTS
    assert (cell.devices["M1"].width, cell.devices["M1"].fingers) == (8, 4)


def test_netlist_without_a_device_fails(tmp_path):
    path = edited_netlist(tmp_path, "XM5 ", "XM55 ")
    with pytest.raises(headroom.NetlistError, match="XM5"):
        headroom.read_netlist(path)


def test_netlist_with_other_ports_fails(tmp_path):
    path = edited_netlist(tmp_path, " phi2 phi2_b\n", " phi2\n")
    with pytest.raises(headroom.NetlistError, match="ports"):
        headroom.read_netlist(path)


def test_netlist_with_a_multiplier_fails(tmp_path):
    path = edited_netlist(tmp_path, "L=1.5 W=32 nf=8\n", "L=1.5 W=32 nf=8 m=2\n")
    with pytest.raises(headroom.NetlistError, match="m=2"):
        headroom.read_netlist(path)


def test_netlist_with_a_garbled_width_fails(tmp_path):
    path = edited_netlist(tmp_path, "L=2 W=4 nf=2", "L=2 W=4u4 nf=2")
    with pytest.raises(headroom.NetlistError, match="XM9: not a number"):
        headroom.read_netlist(path)


def test_missing_netlist_exits_nonzero(tmp_path, capsys):
    assert headroom.main([str(tmp_path / "fc_ota.spice")]) == 1
    assert "FAIL" in capsys.readouterr().out


# BENCH RUNS

def test_bench_passes_on_hand_netlist():
    results = headroom.run_all(HAND_NETLIST, build=ROOT / "build" / "test_headroom" / "hand")
    for result in results:
        assert result.verdict.passed, result.verdict.problems


class HeadroomMiss(Exception):
    pass


def test_bench_passes_on_built_netlist():
    assert BUILT_NETLIST.is_file(), f"{BUILT_NETLIST} is missing, run make netlist first"
    results = headroom.run_all(BUILT_NETLIST, build=ROOT / "build" / "test_headroom" / "built")
    assert len(results) == len(headroom.CORNERS)
    problems = [f"{result.corner}: {problem}" for result in results for problem in result.verdict.problems]
    if problems:
        raise HeadroomMiss("; ".join(problems))


def test_pair_gm_agrees_with_hand_calculation():
    cell = headroom.read_netlist(HAND_NETLIST)
    result = headroom.run_corner(cell, headroom.TYPICAL, ROOT / "build" / "test_headroom" / "typical")
    assert result.verdict.passed, result.verdict.problems
    for case in headroom.CASES:
        gm = result.values[headroom.value_name(case, "M1", "gm")]
        assert 0.8 < gm / HAND_GM_PAIR < 1.25


def test_table_without_a_case_fails():
    table = device_table()
    del table["lo"]
    assert not headroom.judge(table).passed


def test_hot_corner_at_low_supply_on_bench_references():
    # The first cut on the bench's own references at 1.8 times the 27 C current, the case that cgm_bias was
    # sized to avoid (it rises 1.11 times): M7 falls short there, and test_hot_corners_at_low_supply_on_the_bias_lines
    # runs the same corner on the block's lines.
    cell = headroom.read_netlist(HAND_NETLIST)
    corner = headroom.Corner("ff", 125, 1.62, headroom.VCM[1.62], 1.8)
    result = headroom.run_corner(cell, corner, ROOT / "build" / "test_headroom" / "hot")
    assert not result.verdict.passed
    assert result.verdict.worst.device in ("M7", "M8")


def test_device_vds_adds_up_to_the_output_voltages():
    # second source for the VDS readings: the stacks between the pinned outputs and the rails. The model's
    # source and drain resistance takes a fraction of a millivolt outside the intrinsic device, hence 1 mV.
    cell = headroom.read_netlist(BUILT_NETLIST)
    corner = headroom.TYPICAL
    result = headroom.run_corner(cell, corner, ROOT / "build" / "test_headroom" / "stack")
    values = result.values
    assert result.verdict.passed, result.verdict.problems
    for case in headroom.CASES:
        outp = values[f"{case}_outp"]
        outn = values[f"{case}_outn"]

        def vds(name):
            return abs(values[headroom.value_name(case, name, "vds")])

        assert vds("M4") + vds("M6") == pytest.approx(corner.vdd - outp, abs=1e-3)
        assert vds("M3") + vds("M5") == pytest.approx(corner.vdd - outn, abs=1e-3)
        assert vds("M8") + vds("M10") == pytest.approx(outp, abs=1e-3)
        assert vds("M7") + vds("M9") == pytest.approx(outn, abs=1e-3)


# ON THE LINES OF CGM_BIAS

BIAS_NETLIST = ROOT / "build" / "netlist" / "cgm_bias.spice"


def test_block_deck_takes_every_line_from_cgm_bias():
    cell = headroom.read_netlist(BUILT_NETLIST)
    deck = headroom.bench_deck(cell, headroom.BLOCK_CORNERS[0], block="* block\n")
    assert "xbias vdd vss vbn vbp vcp vcn vcm vbcm cgm_bias" in deck
    assert "vcm vcm 0" not in deck and "itail vdd vbn" not in deck
    assert "res_high__cap_high" in deck


def test_hot_corners_at_low_supply_on_the_bias_lines(tmp_path):
    assert BIAS_NETLIST.is_file(), f"{BIAS_NETLIST} is missing, run make netlist first"
    results = headroom.run_all(BUILT_NETLIST, headroom.BLOCK_CORNERS, build=tmp_path, block_path=BIAS_NETLIST)
    for result in results:
        assert result.verdict.passed, (str(result.corner), result.verdict.problems)


def test_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(headroom.NetlistError):
        headroom.run_all(BUILT_NETLIST, headroom.BLOCK_CORNERS, build=tmp_path, block_path=tmp_path / "none.spice")


# GRID ON THE LINES OF CGM_BIAS

LOCKED_RES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}


def test_grid_has_thirty_points_with_their_res_and_cap():
    points = pvt.grid()
    assert len(points) == 30
    assert len({point.name for point in points}) == 30
    assert {(point.process, point.temp, point.vdd) for point in points} == set(
        itertools.product(LOCKED_RES, (-40.0, 27.0, 125.0), (1.62, 1.98)))
    for point in points:
        assert point.res == point.cap == LOCKED_RES[point.process]
        assert point.vcm is None and point.current_scale == 1.0


@pytest.mark.parametrize("text", ["[[corner]]\nprocess = \"tt\"\nvdd = 1.8\n", "[[corner]\n", "kind = \"analog\"\n"])
def test_garbled_locked_table_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(pvt.CornerError):
        pvt.grid(path)


def test_missing_locked_table_fails(tmp_path):
    with pytest.raises(pvt.CornerError):
        pvt.grid(tmp_path / "none.toml")


def point(process, temp, vdd, table):
    return headroom.CornerResult(pvt.block_corner(process, temp, vdd), headroom.judge(table), {})


@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_is_picked_over_points(reverse):
    cold, hot = device_table(), device_table()
    set_headroom(cold, "hi", "M9", 0.060)
    set_headroom(hot, "rest", "M9", 0.070)
    set_headroom(cold, "lo", "M7", 0.090)
    set_headroom(hot, "rest", "M7", 0.080)
    results = [point("fs", -40, 1.98, cold), point("ss", 125, 1.62, hot)]
    least = headroom.least_margins(results[::-1] if reverse else results)
    assert (least["M9"].point, least["M9"].case) == ("fs_m40C_1.98V", "hi")
    assert least["M9"].margin == pytest.approx(0.010)
    assert (least["M7"].point, least["M7"].case) == ("ss_125C_1.62V", "rest")
    assert least["M7"].margin == pytest.approx(0.030)


@pytest.mark.parametrize("first, second", [("rest", "lo"), ("lo", "rest")])
def test_least_margin_is_picked_over_cases(first, second):
    table = device_table()
    set_headroom(table, first, "M3", 0.065)
    set_headroom(table, second, "M3", 0.075)
    assert headroom.least_margins([point("tt", 27, 1.62, table)])["M3"].case == first


@pytest.mark.parametrize("reverse", [False, True])
def test_tightest_point_is_the_least_device(reverse):
    cold, hot = device_table(), device_table()
    set_headroom(cold, "hi", "M9", 0.056)
    set_headroom(hot, "lo", "M4", 0.058)
    results = [point("fs", -40, 1.98, cold), point("sf", -40, 1.62, hot)]
    worst = headroom.tightest(headroom.least_margins(results[::-1] if reverse else results))
    assert (worst.point, worst.device, worst.case) == ("fs_m40C_1.98V", "M9", "hi")


def grid_run(monkeypatch, capsys, edit=None, drop=None, extra=()):
    """main on the grid with printed logs made up for each point; edit changes the log of one point."""
    def run_all(netlist_path, corners, **options):
        results = []
        for corner in corners:
            if corner.name == drop:
                continue
            log = printed_log(good_values())
            if edit and corner.name == edit[0]:
                log = edit[1](log)
            verdict, values = headroom.judge_output(log)
            results.append(headroom.CornerResult(corner, verdict, values))
        return results

    monkeypatch.setattr(headroom, "run_all", run_all)
    code = headroom.main([str(BUILT_NETLIST), "--bias", str(ROOT / "build" / "netlist" / "cgm_bias.spice"), *extra])
    return code, capsys.readouterr().out


def test_locked_corners_run_on_the_bias_lines(monkeypatch, capsys):
    code, out = grid_run(monkeypatch, capsys, extra=["--locked"])
    assert code == 0
    assert "headroom: PASS, 5 of 5 points pass" in out
    names = [corner.name for corner in headroom.locked_points()]
    assert names == ["tt_27C_1.8V", "ss_125C_1.62V", "ff_m40C_1.98V", "sf_m40C_1.62V", "fs_125C_1.98V"]
    assert [corner.res for corner in headroom.locked_points()] == ["nom", "high", "low", "nom", "nom"]
    assert all(corner.vcm is None for corner in headroom.locked_points())
    for name in names:
        assert f"\n{name} " in out


def test_locked_corners_with_a_point_left_out_fail(monkeypatch, capsys):
    code, out = grid_run(monkeypatch, capsys, drop="sf_m40C_1.62V", extra=["--locked"])
    assert code == 1
    assert "sf_m40C_1.62V: 0 results" in out


def test_locked_corners_need_the_bias_netlist(capsys):
    with pytest.raises(SystemExit) as stop:
        headroom.main([str(BUILT_NETLIST), "--locked"])
    assert stop.value.code == 2
    assert "needs --bias" in capsys.readouterr().err


def test_grid_run_passes_on_good_values(monkeypatch, capsys):
    code, out = grid_run(monkeypatch, capsys)
    assert code == 0
    assert "headroom: PASS, 30 of 30 points pass" in out
    assert "tightest point" in out


def test_grid_run_with_a_missing_value_fails(monkeypatch, capsys):
    edit = ("sf_m40C_1.62V", lambda log: "".join(line for line in log.splitlines(True) if not line.startswith("rest_m9_vds ")))
    code, out = grid_run(monkeypatch, capsys, edit)
    assert code == 1
    assert "rest_m9_vds is missing" in out


def test_grid_run_with_a_garbled_value_fails(monkeypatch, capsys):
    edit = ("ff_125C_1.98V", lambda log: log.replace("lo_m4_vdsat = 1.0000000000e-01", "lo_m4_vdsat = 1.0e-01.5"))
    code, out = grid_run(monkeypatch, capsys, edit)
    assert code == 1
    assert "headroom: FAIL, 29 of 30 points pass" in out


def test_grid_run_with_a_point_left_out_fails(monkeypatch, capsys):
    code, out = grid_run(monkeypatch, capsys, drop="tt_27C_1.62V")
    assert code == 1
    assert "tt_27C_1.62V: 0 results" in out


def test_grid_run_with_a_margin_just_past_the_limit_fails(monkeypatch, capsys):
    edit = ("fs_m40C_1.98V", lambda log: log.replace("hi_m9_vds = 3.0000000000e-01", "hi_m9_vds = 1.4900000000e-01"))
    code, out = grid_run(monkeypatch, capsys, edit)
    assert code == 1
    assert "fs_m40C_1.98V: hi: M9 |VDS| - |VDSsat| = 49.0 mV" in out
