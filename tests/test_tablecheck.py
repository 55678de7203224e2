import math

import pytest

from nascol import design, spice, sweep, tablecheck
from nascol.tablecheck import Point, Result, TableCheckError


def point(index=0, device="nfet_01v8"):
    return Point(index, device, "tt", 27.0, 1.0, 0.8, 0.5, 0.1)


def result(index, id_error=0.0, gm_id_error=0.0, gm_gds_error=0.0):
    direct = {"id": 1e-6, "gm_id": 10.0, "gm_gds": 100.0}
    table = {"id": 1e-6 * (1 + id_error), "gm_id": 10.0 * (1 + gm_id_error), "gm_gds": 100.0 * (1 + gm_gds_error)}
    return Result(point(index), table, direct)


def clean(count=40):
    return [result(index) for index in range(count)]


# POINTS

def test_points_repeat_for_a_seed_and_cover_every_set():
    first, second = tablecheck.draw(), tablecheck.draw()
    assert first == second
    assert len(first) >= 60
    assert {(p.device, p.corner, p.temp) for p in first} == {
        (device, corner, float(temp)) for device in sweep.DEVICES for corner in sweep.CORNERS for temp in sweep.TEMPERATURES}
    assert tablecheck.draw(seed=tablecheck.SEED + 1) != first


def test_points_lie_inside_the_swept_ranges():
    for p in tablecheck.draw():
        assert sweep.LENGTHS[0] <= p.l <= sweep.LENGTHS[-1]
        assert sweep.VDS[0] <= p.vds <= sweep.VDS[-1]
        assert sweep.VSB[0] <= p.vsb <= sweep.VSB[-1]
        assert tablecheck.VGS_RANGE[0] <= p.vgs <= tablecheck.VGS_RANGE[1]


# PERCENTILE

def test_percentile_by_hand():
    errors = [0.01 * step for step in range(1, 21)]  # 1% to 20%
    assert tablecheck.percentile(errors, 95) == pytest.approx(0.19)
    assert tablecheck.percentile(errors, 50) == pytest.approx(0.10)
    assert tablecheck.percentile(list(reversed(errors)), 95) == pytest.approx(0.19)
    assert tablecheck.percentile([-0.3, 0.1], 95) == pytest.approx(0.3)


@pytest.mark.parametrize("errors", [[], [math.nan, 0.1]])
def test_percentile_refuses_bad_input(errors):
    with pytest.raises(TableCheckError):
        tablecheck.percentile(errors)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    results = [result(0, gm_gds_error=0.01), result(1, gm_gds_error=-0.03)][::order]
    assert tablecheck.statistics(results)["gm_gds"]["worst"].point.index == 1


# JUDGEMENT

def test_clean_points_pass():
    assert tablecheck.judge(clean(), {}) == []


@pytest.mark.parametrize("figure, bound", [("id", 0.02), ("gm_id", 0.02), ("gm_gds", 0.05)])
def test_one_point_just_inside_and_just_past_its_bound(figure, bound):
    inside = clean()
    inside[3] = result(3, **{f"{figure}_error": bound * 0.999})
    assert tablecheck.judge(inside, {}) == []

    past = clean()
    past[3] = result(3, **{f"{figure}_error": -bound * 1.001})
    problems = tablecheck.judge(past, {})
    assert len(problems) == 1 and "not listed" in problems[0] and f"p03:{figure}" in problems[0]


def test_listed_miss_passes_and_a_grown_one_fails():
    results = clean()
    results[5] = result(5, gm_gds_error=-0.08)
    key = "nascol:tables:p05:gm_gds"
    assert tablecheck.judge(results, {key: 8.0}) == []
    problems = tablecheck.judge(results, {key: 7.99})
    assert len(problems) == 1 and "more than the recorded" in problems[0]


def test_listed_point_that_now_agrees_fails():
    problems = tablecheck.judge(clean(), {"nascol:tables:p01:id": 3.0})
    assert len(problems) == 1 and "agrees now" in problems[0]


def test_listed_row_without_a_point_fails():
    problems = tablecheck.judge(clean(), {"nascol:tables:p99:id": 3.0})
    assert any("names no checked point" in problem for problem in problems)


@pytest.mark.parametrize("figure, bound", [("id", 0.02), ("gm_gds", 0.05)])
def test_percentile_just_past_its_bound_fails_unless_listed(figure, bound):
    results = clean(20)
    listed = {}
    for index in (18, 19):  # two points of twenty put the 95th percentile on the better of them
        results[index] = result(index, **{f"{figure}_error": bound * (1.01 + 0.01 * (index - 18))})
        listed[f"nascol:tables:p{index:02d}:{figure}"] = 100 * bound * 1.03
    problems = tablecheck.judge(results, listed)
    assert len(problems) == 1 and "percentile" in problems[0] and "not listed" in problems[0]

    key = f"nascol:tables:percentile:{figure}"
    assert tablecheck.judge(results, {**listed, key: round(100 * bound * 1.01, 2)}) == []
    problems = tablecheck.judge(results, {**listed, key: round(100 * bound * 1.01, 2) - 0.01})
    assert len(problems) == 1 and "more than the recorded" in problems[0]

    results[18] = result(18)
    del listed["nascol:tables:p18:" + figure]
    assert tablecheck.judge(results, listed) == []
    problems = tablecheck.judge(results, {**listed, key: 5.0})
    assert len(problems) == 1 and "within its bound now" in problems[0]


# PENDING LIST

def test_listed_misses_read_their_error(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# TABLES\nnascol:tables:p05:gm_gds      gm/gds error 8.1 % low at p05\nnascol:other  x\n")
    assert tablecheck.listed_misses(path) == {"nascol:tables:p05:gm_gds": 8.1}


def test_listed_miss_without_an_error_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("nascol:tables:p05:gm_gds      gm/gds is low\n")
    with pytest.raises(TableCheckError, match="records no error"):
        tablecheck.listed_misses(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(TableCheckError, match="missing"):
        tablecheck.listed_misses(tmp_path / "pending")


# DIRECT OPERATING POINT

def fake_run(output):
    def run_deck(deck, folder):
        return output
    return run_deck


def test_direct_point_reads_its_three_values(monkeypatch, tmp_path):
    path = "@m.xdut.msky130_fd_pr__nfet_01v8"
    monkeypatch.setattr(spice, "run_deck", fake_run(f"{path}[id] = 2e-06\n{path}[gm] = 3e-05\n{path}[gds] = 1e-07\n"))
    values = tablecheck.direct(point(), tmp_path)
    assert values == pytest.approx({"id": 2e-6, "gm_id": 15.0, "gm_gds": 300.0})


@pytest.mark.parametrize("output", [
    "",
    "@m.xdut.msky130_fd_pr__nfet_01v8[id] = 2e-06\n@m.xdut.msky130_fd_pr__nfet_01v8[gm] = 3e-05\n",
    "@m.xdut.msky130_fd_pr__nfet_01v8[id] = 2e-06\n@m.xdut.msky130_fd_pr__nfet_01v8[gm] = 3e-05\n"
    "@m.xdut.msky130_fd_pr__nfet_01v8[gds] = nonsense\n",
    "@m.xdut.msky130_fd_pr__nfet_01v8[id] = 0\n@m.xdut.msky130_fd_pr__nfet_01v8[gm] = 3e-05\n"
    "@m.xdut.msky130_fd_pr__nfet_01v8[gds] = 1e-07\n",
])
def test_missing_or_garbled_output_fails(monkeypatch, tmp_path, output):
    monkeypatch.setattr(spice, "run_deck", fake_run(output))
    with pytest.raises(TableCheckError):
        tablecheck.direct(point(), tmp_path)


def test_deck_reverses_the_pmos_sources():
    deck = tablecheck.deck_text(point(device="pfet_01v8"))
    assert "vg 0 g 0.8" in deck and "vd 0 d 0.5" in deck and "vb b 0 0.1" in deck
    deck = tablecheck.deck_text(point())
    assert "vg g 0 0.8" in deck and "vd d 0 0.5" in deck and "vb 0 b 0.1" in deck


# SIZED DEVICES BETWEEN SWEPT LENGTHS

def cell(*lengths, name="bias"):
    devices = {f"M{index}": design.Size(f"M{index}", "nfet_01v8", 1.0, length, 1) for index, length in enumerate(lengths)}
    pins = {device: ("d", "g", "vss", "vss") for device in devices}
    return design.Cell(name, (), devices, pins, "")


@pytest.mark.parametrize("lengths, found", [((1.0, 1.85), ["M1"]), ((1.85, 1.0), ["M0"]), ((0.15, 8.0), []),
                                            ((2.12, 2.12), ["M0", "M1"])])
def test_only_lengths_between_swept_values_are_taken(lengths, found):
    taken = tablecheck.between_lengths([cell(*lengths)])
    assert [name for _, name, _ in taken] == found


def test_segments_are_not_transistors():
    bias = cell(1.85)
    bias.devices["RB"] = design.Segment("generic_nd", 2.5)
    assert [name for _, name, _ in tablecheck.between_lengths([bias])] == ["M0"]


def test_device_bias_in_the_sense_of_each_type():
    nmos = design.Cell("bias", (), {"MN": design.Size("MN", "nfet_01v8", 1.0, 2.12, 1)},
                       {"MN": ("vcn", "vcn", "rs", "vss")}, "")
    assert tablecheck.device_bias(nmos, "MN", {"vcn": 0.8, "rs": 0.1}, 1.8) == pytest.approx((0.7, 0.7, 0.1))
    pmos = design.Cell("bias", (), {"MP": design.Size("MP", "pfet_01v8", 1.0, 1.85, 1)},
                       {"MP": ("vcp", "vcp", "top", "vdd")}, "")
    assert tablecheck.device_bias(pmos, "MP", {"vcp": 0.3, "top": 1.7}, 1.8) == pytest.approx((1.4, 1.4, 0.1))


def test_device_at_an_unpredicted_node_fails():
    with pytest.raises(TableCheckError, match="no predicted voltage at g"):
        tablecheck.device_bias(cell(1.85), "M0", {"d": 0.5}, 1.8)


def test_garbled_or_missing_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt fc_ota a b\nXM0 a b\n")
    for path in (garbled, tmp_path / "missing.spice"):
        with pytest.raises(TableCheckError):
            tablecheck.design_points(None, path, path)


def sized(label, gm_gds_error=0.0):
    base = result(0, gm_gds_error=gm_gds_error)
    return Result(Point(0, "nfet_01v8", "tt", 27.0, 2.12, 0.8, 0.8, 0.0, label=label), base.table, base.direct)


def test_sized_point_just_past_its_bound_fails_unless_listed():
    assert tablecheck.judge(clean(), {}, sized=[sized("MDN_tt_27C_1.8V", 0.0499)]) == []
    problems = tablecheck.judge(clean(), {}, sized=[sized("MDN_tt_27C_1.8V", 0.0501)])
    assert len(problems) == 1 and "MDN_tt_27C_1.8V:gm_gds" in problems[0] and "not listed" in problems[0]
    assert tablecheck.judge(clean(), {"nascol:tables:MDN_tt_27C_1.8V:gm_gds": 5.02},
                            sized=[sized("MDN_tt_27C_1.8V", 0.0501)]) == []


def test_sized_points_stay_out_of_the_percentiles():
    # 40 clean random points and 40 sized misses: a percentile over both would miss its bound
    misses = [sized(f"MDN_{index}", 0.08) for index in range(40)]
    listed = {f"nascol:tables:MDN_{index}:gm_gds": 8.0 for index in range(40)}
    assert tablecheck.judge(clean(), listed, sized=misses) == []
