import io
import re

import pandas as pd
import pytest

from nascol import pdk, resistors

SMALL_TYPES = ("xhigh_po_0p35", "high_po_0p35")


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """The two 0.35 um poly types at res nom and the five temperatures, from the build code."""
    root = tmp_path_factory.mktemp("resistors")
    frame = resistors.build(root / "tables", root / "runs", types=SMALL_TYPES, corners=("nom",))
    return root, frame


# KIT PARAMETERS

def kit_text(*parts):
    return pdk.combined_models().joinpath(*parts).read_text()


def assignment(text, name):
    match = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[-+\w.]+)", text)
    assert match, f"{name} not found in the kit file"
    return match[1].strip("{}")


def evaluate(expression, **names):
    return eval(expression, {"__builtins__": {}}, {"max": max, "min": min, **names})


def corner_parameter(file, name):
    """The corner value of a .param line of the kit, without its Monte Carlo term."""
    return evaluate(assignment(kit_text("continuous", file), name), corner_factor=1.0)


def subcircuit(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\s+{cell}\b", text, re.MULTILINE | re.DOTALL)
    assert match, f"{cell} not found in the kit file"
    return match[0]


def model_line(text, model):
    match = re.search(rf"^\.model\s+{model}\s+r\b(.*(?:\n\+.*)*)", text, re.MULTILINE)
    assert match, f"model {model} not found in the kit file"
    return match[1]


def fixed_width(cell):
    block = subcircuit(kit_text("rescap", "sky130_fd_pr__model__res.model.spice"), cell)
    return float(re.search(r"\sw=([\d.]+)", block)[1])


def about_reference(tc1, tc2, tnom, rsq_tnom):
    """Rsq, tc1 and tc2 of the kit's form around tnom, taken around 27 C."""
    shift = resistors.REFERENCE - tnom
    factor = 1 + tc1 * shift + tc2 * shift**2
    return rsq_tnom * factor, (tc1 + 2 * tc2 * shift) / factor, tc2 / factor


def xhigh_by_hand():
    width = fixed_width("sky130_fd_pr__res_xhigh_po_0p35")
    rs = corner_parameter("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    polycd = corner_parameter("parameters_fet_tt.spice", "sw_polycd")
    block = subcircuit(kit_text("continuous", "models_resistors.spice"), "sky130_fd_pr__res_xhigh_po")
    weff = evaluate(assignment(block, "weff"), w=width, sw_polycd=polycd)
    per_length = evaluate(assignment(block, "rbody0"), w=width, weff=weff, leff=1.0,
                          sw_sky130_fd_pr__res_xhigh_po_rs=rs)
    body = model_line(block, "resbody")
    tc1 = evaluate(assignment(body, "tc1"), sw_sky130_fd_pr__res_xhigh_po_rs=rs)
    tc2 = evaluate(assignment(body, "tc2"))
    tnom = evaluate(assignment(body, "tnom"))
    return about_reference(tc1, tc2, tnom, per_length * width)


def high_by_hand():
    width = fixed_width("sky130_fd_pr__res_high_po_0p35")
    rs = corner_parameter("parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs")
    polycd = corner_parameter("parameters_fet_tt.spice", "sw_polycd")
    text = kit_text("continuous", "models_resistors.spice")
    block = subcircuit(text, "sky130_fd_pr__res_high_po")
    rbody_dw = evaluate(assignment(block, "rbody_dw"), sw_polycd=polycd)
    weff = evaluate(assignment(block, "weff"), w=width, rbody_dw=rbody_dw, sw_polycd=polycd)
    body = model_line(block, "rbody_model")
    tc1 = evaluate(assignment(text, "tc1sky130_fd_pr__res_generic_pobody"))
    tc2 = evaluate(assignment(text, "tc2sky130_fd_pr__res_generic_pobody"))
    tnom = evaluate(assignment(body, "tnom"))
    return about_reference(tc1, tc2, tnom, rs * width / weff)


def measured(frame, type_name):
    row = resistors.coefficients(frame).set_index(["type", "corner"]).loc[(type_name, "nom")]
    return row.rsq, row.tc1, row.tc2


# ONE POINT AGAINST THE KIT

def test_xhigh_sheet_against_kit(small):
    rsq, _, _ = xhigh_by_hand()
    assert measured(small[1], "xhigh_po_0p35")[0] == pytest.approx(rsq, rel=0.01)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="ngspice-45 applies no model tc1/tc2 to a resistor whose value is an expression "
                          "of node voltages, which is how the kit writes the xhigh_po body, so the run reads "
                          "its sheet resistance flat (google/skywater-pdk issue 169)")
def test_xhigh_tc_against_kit(small):
    _, tc1, tc2 = xhigh_by_hand()
    _, run_tc1, run_tc2 = measured(small[1], "xhigh_po_0p35")
    assert run_tc1 == pytest.approx(tc1, rel=0.01)
    assert run_tc2 == pytest.approx(tc2, rel=0.01)


def test_high_sheet_and_tc_against_kit(small):
    rsq, tc1, tc2 = high_by_hand()
    run_rsq, run_tc1, run_tc2 = measured(small[1], "high_po_0p35")
    assert run_rsq == pytest.approx(rsq, rel=0.01)
    assert run_tc1 == pytest.approx(tc1, rel=0.01)
    assert run_tc2 == pytest.approx(tc2, rel=0.01)


def test_hand_values_are_not_trivial():
    rsq, tc1, _ = xhigh_by_hand()
    assert 2000 < rsq < 3000 and tc1 < -1e-3
    rsq, tc1, _ = high_by_hand()
    assert 300 < rsq < 400 and tc1 > 1e-4


# RUNS

def test_one_run_folder_per_deck(small):
    root, _ = small
    folders = sorted(path.name for path in (root / "runs").iterdir())
    assert folders == sorted(f"nom_{temp:g}C".replace("-", "m") for temp in resistors.TEMPERATURES)
    for folder in folders:
        assert "set num_threads=1" in (root / "runs" / folder / ".spiceinit").read_text()


def test_resistance_at_a_run_point_is_the_reading(small):
    _, frame = small
    for row in frame[frame["temp"] == 75].itertuples():
        value = resistors.resistance(row.type, row.length, row.corner, row.temp, frame)
        assert value == pytest.approx(row.volts / row.current, rel=1e-9)


def test_resistance_between_runs_against_a_direct_run(small, tmp_path):
    rows = resistors.measure("nom", 50, tmp_path / "run", types=("high_po_0p35",))
    for _, _, temp, _, length, volts, current in rows:
        value = resistors.resistance("high_po_0p35", length, "nom", temp, small[1])
        assert value == pytest.approx(volts / current, rel=1e-6)


# RANGE

@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_temperature_at_the_ends_passes(small, temp):
    assert resistors.resistance("xhigh_po_0p35", 10, "nom", temp, small[1]) > 0


@pytest.mark.parametrize("temp", [-40.5, 125.5])
def test_temperature_past_the_ends_fails(small, temp):
    with pytest.raises(resistors.ResistorError, match=f"temperature {temp:g} C"):
        resistors.resistance("xhigh_po_0p35", 10, "nom", temp, small[1])


def test_corner_not_run_fails(small):
    with pytest.raises(resistors.ResistorError, match="res corner 'high' was not run"):
        resistors.resistance("xhigh_po_0p35", 10, "high", 27, small[1])
    with pytest.raises(resistors.ResistorError, match="res corner 'typical' was not run"):
        resistors.resistance("xhigh_po_0p35", 10, "typical", 27, small[1])


def test_type_not_run_fails(small):
    with pytest.raises(resistors.ResistorError, match="type 'generic_po' was not run"):
        resistors.resistance("generic_po", 10, "nom", 27, small[1])


def test_length_must_be_positive(small):
    with pytest.raises(resistors.ResistorError, match="length"):
        resistors.resistance("xhigh_po_0p35", 0, "nom", 27, small[1])


# SERIES SPLIT

def made_up(ratios, rsq=1000.0, rend=200.0):
    """Readings whose sheet resistance is linear in temperature with the given 125 C / 27 C ratios."""
    rows = []
    for type_name, ratio in ratios.items():
        slope = (ratio - 1) / (resistors.HOT - resistors.REFERENCE)
        width = resistors.TYPES[type_name].width
        for temp in resistors.TEMPERATURES:
            for length in resistors.LENGTHS:
                value = rend + rsq * (1 + slope * (temp - resistors.REFERENCE)) * length / width
                rows.append((type_name, "nom", float(temp), width, length, resistors.VOLTS, resistors.VOLTS / value))
    return pd.DataFrame(rows, columns=list(resistors.COLUMNS))


RATIOS = {"generic_nd": 1.12, "xhigh_po_0p35": 0.80}


def both_orders(mobility_ratio, ratios=RATIOS):
    frame = made_up(ratios)
    first, second = ratios
    forward = resistors.best_split(first, second, mobility_ratio, frame)
    backward = resistors.best_split(second, first, mobility_ratio, frame)
    assert forward.fraction == pytest.approx(1 - backward.fraction, abs=1e-12)
    assert forward.current_ratio == pytest.approx(backward.current_ratio, rel=1e-12)
    return forward


def test_split_that_meets_the_target():
    split = both_orders(1.0)
    assert split.fraction == pytest.approx((1 - 0.80) / (1.12 - 0.80), rel=1e-9)
    assert split.current_ratio == pytest.approx(1.0, rel=1e-9)


def test_split_past_the_upper_end_takes_the_whole_positive_type():
    split = both_orders(0.65)
    assert split.fraction == 1.0
    assert split.current_ratio == pytest.approx(1 / (0.65 * 1.12**2), rel=1e-9)


def test_split_just_inside_the_upper_end():
    edge = 1 / 1.12**2
    assert both_orders(edge * (1 + 1e-6)).fraction < 1.0
    assert both_orders(edge * (1 - 1e-6)).fraction == 1.0


def test_split_just_inside_the_lower_end():
    edge = 1 / 0.80**2
    assert both_orders(edge * (1 - 1e-6)).fraction > 0.0
    assert both_orders(edge * (1 + 1e-6)).fraction == 0.0


def test_split_of_equal_types_is_half():
    assert both_orders(0.65, {"generic_nd": 1.05, "generic_pd": 1.05}).fraction == 0.5


@pytest.mark.parametrize("mobility_ratio", [0.0, -0.5, float("nan")])
def test_split_refuses_a_mobility_ratio_that_is_not_positive(mobility_ratio):
    with pytest.raises(resistors.ResistorError, match="mobility ratio"):
        resistors.best_split("generic_nd", "xhigh_po_0p35", mobility_ratio, made_up(RATIOS))


def test_flat_band_edges():
    span = resistors.HOT - resistors.REFERENCE
    ratios = {
        "generic_nd": 1 + 1.01 * resistors.FLAT_TC * span,
        "generic_pd": 1 + 0.99 * resistors.FLAT_TC * span,
        "generic_po": 1 - 0.99 * resistors.FLAT_TC * span,
        "xhigh_po_0p35": 1 - 1.01 * resistors.FLAT_TC * span,
    }
    pairs, flat, positive = resistors.opposite_pairs(made_up(ratios))
    assert pairs == [("xhigh_po_0p35", "generic_nd")]
    assert sorted(flat) == ["generic_pd", "generic_po"]
    assert positive == ["generic_nd"]


def test_report_pairs_negative_with_positive():
    output = io.StringIO()
    resistors.report(made_up({**RATIOS, "generic_po": 1.08}), 0.65, out=output)
    lines = [line for line in output.getvalue().splitlines() if "share of" in line]
    assert [line.split()[:3] for line in lines] == [["xhigh_po_0p35", "+", "generic_nd"], ["xhigh_po_0p35", "+", "generic_po"]]


# STORED TABLE

def test_table_reads_back(small):
    root, frame = small
    pd.testing.assert_frame_equal(resistors.load(root / "tables"), frame, check_exact=False, rtol=1e-9)
    assert resistors.table_path(root / "tables").read_text().startswith("# generated by python3 -m nascol.resistors")


def test_missing_table_fails(tmp_path):
    with pytest.raises(resistors.ResistorError, match="missing"):
        resistors.load(tmp_path)


def damaged(small, tmp_path, change):
    root, _ = small
    text = resistors.table_path(root / "tables").read_text()
    resistors.table_path(tmp_path).write_text(change(text))
    return tmp_path


@pytest.mark.parametrize("change", [
    lambda text: text[:len(text) // 2],
    lambda text: "\n".join(text.splitlines()[:-3]) + "\n",
    lambda text: "\n".join(text.splitlines()[:-3] + text.splitlines()[-1:]) + "\n",
    lambda text: "",
], ids=["cut_in_a_line", "cut_at_a_line", "rows_dropped", "empty"])
def test_truncated_table_fails(small, tmp_path, change):
    with pytest.raises(resistors.ResistorError):
        resistors.load(damaged(small, tmp_path, change))


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r",[\d.e+-]+\n", ",1.2.3e-6\n", text, count=1),
    lambda text: re.sub(r",[\d.e+-]+\n", ",-1e-6\n", text, count=1),
    lambda text: text.replace("xhigh_po_0p35", "xhigh_po_0p36", 1),
    lambda text: text.replace("# generated", "# edited", 1),
    lambda text: text.replace(",length,", ",len,", 1),
    lambda text: text.replace(",nom,", ",nominal,", 1),
], ids=["number", "negative", "type", "header", "column", "corner"])
def test_garbled_table_fails(small, tmp_path, change):
    with pytest.raises(resistors.ResistorError):
        resistors.load(damaged(small, tmp_path, change))


# KIT NAME

def test_deck_on_a_missing_kit_fails(tmp_path):
    with pytest.raises(pdk.KitMissing):
        resistors.deck("nom", 27, kit="nokit")
    with pytest.raises(pdk.KitMissing):
        resistors.build(tmp_path / "tables", tmp_path / "runs", types=SMALL_TYPES, corners=("nom",), kit="nokit")
    assert not resistors.table_path(tmp_path / "tables").exists()
