import math
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from nascol import ic, lookup, tables

SLICE = Path(__file__).parent / "cases" / "tables"

# tt, 27 C, as stored in the slice
STORED = {  # (L, VSB): (n0, I0)
    (1.0, 0.0): (1.365048, 7.617546e-07),
    (1.0, 0.1): (1.345699, 7.235103e-07),
    (2.0, 0.0): (1.438064, 1.106392e-06),
    (2.0, 0.1): (1.414223, 1.055490e-06),
}


@pytest.fixture(scope="module")
def technology():
    return ic.Technology(SLICE)


@pytest.fixture
def slice_copy(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(SLICE, folder)
    return folder


# HAND CALCULATIONS

def test_coefficient_from_current_by_hand():
    # IC = ID / (I0 W/L) = 2 uA / (0.8 uA x 5)
    assert ic.coefficient_from_current(2e-6, 5.0, 0.8e-6) == pytest.approx(2e-6 / (0.8e-6 * 5.0), rel=1e-12)
    assert ic.coefficient_from_current(2e-6, 5.0, 0.8e-6) == pytest.approx(0.5, rel=1e-12)


def test_aspect_from_coefficient_by_hand():
    # W/L = ID / (I0 IC) = 2 uA / (0.8 uA x 0.5)
    assert ic.aspect_from_coefficient(0.5, 2e-6, 0.8e-6) == pytest.approx(5.0, rel=1e-12)
    assert ic.coefficient_from_current(2e-6, ic.aspect_from_coefficient(3.0, 2e-6, 0.8e-6), 0.8e-6) == pytest.approx(3.0)


def test_ekv_gm_id_by_hand():
    # UT = k T / q at 300.15 K, IC = 3, n0 = 1.4
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    by_hand = 1 / (1.4 * thermal * (0.5 + math.sqrt(0.25 + 3)))
    assert by_hand == pytest.approx(11.99, abs=0.01)
    assert ic.ekv_gm_id(3.0, 1.4, 27) == pytest.approx(by_hand, rel=1e-12)


def test_ekv_vdsat_by_hand():
    # 2 UT sqrt(3 + 0.25) + 3 UT at 300.15 K
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    by_hand = 2 * thermal * math.sqrt(3.25) + 3 * thermal
    assert by_hand == pytest.approx(0.1708, abs=1e-4)
    assert ic.ekv_vdsat(3.0, 27) == pytest.approx(by_hand, rel=1e-12)


def test_ekv_estimates_follow_temperature():
    # UT at 398.15 K
    thermal = 1.380649e-23 * 398.15 / 1.602176634e-19
    assert ic.ekv_vdsat(0.5, 125) == pytest.approx(2 * thermal * math.sqrt(0.75) + 3 * thermal, rel=1e-12)
    assert ic.ekv_gm_id(0.5, 1.3, 125) == pytest.approx(1 / (1.3 * thermal * (0.5 + math.sqrt(0.75))), rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: ic.coefficient_from_current(-1e-6, 5.0, 0.8e-6),
    lambda: ic.coefficient_from_current(1e-6, 0.0, 0.8e-6),
    lambda: ic.coefficient_from_current(1e-6, 5.0, float("nan")),
    lambda: ic.aspect_from_coefficient(0.0, 1e-6, 0.8e-6),
    lambda: ic.aspect_from_coefficient(1.0, float("inf"), 0.8e-6),
    lambda: ic.region(float("nan")),
    lambda: ic.region(-0.5),
    lambda: ic.ekv_gm_id(1.0, 0.0, 27),
    lambda: ic.ekv_gm_id(-1.0, 1.3, 27),
    lambda: ic.ekv_vdsat(float("nan"), 27),
])
def test_garbled_design_input_fails(call):
    with pytest.raises(ValueError):
        call()


# REGIONS

@pytest.mark.parametrize("coefficient, expected", [
    (0.0999, "weak"),
    (0.1, "moderate"),
    (0.1001, "moderate"),
    (9.999, "moderate"),
    (10.0, "moderate"),
    (10.001, "strong"),
])
def test_region_boundaries(coefficient, expected):
    assert ic.region(coefficient) == expected


# N0 AND I0 FROM THE STORED FILE

@pytest.mark.parametrize("point", list(STORED))
def test_swept_point_returns_the_stored_value(technology, point):
    stored = pd.read_parquet(SLICE / tables.I0_FILE)
    row = stored[(stored["l"] == point[0]) & (stored["vsb"] == point[1])]
    n0, i0 = technology.at("nfet_01v8", "tt", 27, *point)
    assert n0 == pytest.approx(row["n0"].item(), rel=1e-12)
    assert i0 == pytest.approx(row["i0"].item(), rel=1e-12)
    assert (n0, i0) == pytest.approx(STORED[point], rel=1e-6)


def test_between_swept_points_lies_between_neighbours(technology):
    n0, i0 = technology.at("nfet_01v8", "tt", 27, 1.5, 0.05)
    for index, value in ((0, n0), (1, i0)):
        neighbours = [pair[index] for pair in STORED.values()]
        assert min(neighbours) < value < max(neighbours)


def test_interpolation_is_log_linear_in_length(technology):
    # weight of L = 2 at L = 1.5 is ln 1.5 / ln 2
    weight = math.log(1.5) / math.log(2.0)
    n0, i0 = technology.at("nfet_01v8", "tt", 27, 1.5, 0.0)
    assert i0 == pytest.approx(7.617546e-07 + weight * (1.106392e-06 - 7.617546e-07), rel=1e-6)
    assert n0 == pytest.approx(1.365048 + weight * (1.438064 - 1.365048), rel=1e-6)


def test_interpolation_is_linear_in_source_bulk_voltage(technology):
    n0, i0 = technology.at("nfet_01v8", "tt", 27, 1.0, 0.025)
    assert i0 == pytest.approx(0.75 * 7.617546e-07 + 0.25 * 7.235103e-07, rel=1e-6)
    assert n0 == pytest.approx(0.75 * 1.365048 + 0.25 * 1.345699, rel=1e-6)


@pytest.mark.parametrize("axis, outside, inside", [
    ("l", 0.999, 1.001),
    ("l", 2.001, 1.999),
    ("vsb", -0.001, 0.001),
    ("vsb", 0.601, 0.599),
])
def test_swept_range_limits(technology, axis, outside, inside):
    where = dict(l=1.5, vsb=0.2)
    where[axis] = inside
    n0, i0 = technology.at("nfet_01v8", "tt", 27, **where)
    assert n0 > 1 and i0 > 0
    where[axis] = outside
    with pytest.raises(lookup.LookupRangeError, match=f"{axis} = .* outside the swept range"):
        technology.at("nfet_01v8", "tt", 27, **where)


def test_corner_and_temperature_not_swept_fail(technology):
    with pytest.raises(lookup.LookupRangeError, match="corner"):
        technology.at("nfet_01v8", "ss", 27, 1.0, 0.0)
    with pytest.raises(lookup.LookupRangeError, match="temp"):
        technology.at("nfet_01v8", "tt", 28, 1.0, 0.0)


def test_unknown_device_fails(technology):
    with pytest.raises(tables.TableError, match="nokit"):
        technology.at("nokit", "tt", 27, 1.0, 0.0)


def test_device_not_in_the_file_fails(technology):
    with pytest.raises(lookup.LookupRangeError, match="pfet_01v8"):
        technology.at("pfet_01v8", "tt", 27, 1.0, 0.0)


def test_missing_i0_file_fails(slice_copy):
    (slice_copy / tables.I0_FILE).unlink()
    with pytest.raises(tables.TableError, match="missing"):
        ic.Technology(slice_copy).at("nfet_01v8", "tt", 27, 1.0, 0.0)


def test_truncated_i0_file_fails(slice_copy):
    path = slice_copy / tables.I0_FILE
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(tables.TableError, match="cannot be read"):
        ic.Technology(slice_copy).at("nfet_01v8", "tt", 27, 1.0, 0.0)


@pytest.mark.parametrize("damage, message", [
    ("text", "cannot be read"),
    ("nan", "not finite"),
    ("drop_column", "missing"),
    ("negative", "positive"),
    ("duplicate", "twice"),
    ("drop_point", "full grid"),
    ("empty", "empty"),
])
def test_garbled_i0_file_fails(slice_copy, damage, message):
    path = slice_copy / tables.I0_FILE
    frame = pd.read_parquet(path)
    if damage == "text":
        path.write_text("device,corner,temp,l,vsb,n0,i0\nnfet_01v8,tt,27,1,0,1.3,7e-7\n")
    else:
        if damage == "nan":
            frame.loc[3, "i0"] = np.nan
        elif damage == "drop_column":
            frame = frame.drop(columns=["n0"])
        elif damage == "negative":
            frame.loc[3, "i0"] = -frame.loc[3, "i0"]
        elif damage == "duplicate":
            frame = pd.concat([frame, frame.iloc[[2]]])
        elif damage == "drop_point":
            frame = frame.drop(index=8)
        else:
            frame = frame.iloc[:0]
        frame.to_parquet(path, index=False)
    with pytest.raises(tables.TableError, match=message):
        ic.Technology(slice_copy).at("nfet_01v8", "tt", 27, 1.0, 0.0)


# ESTIMATES AGAINST THE SLICE

def test_comparison_on_the_slice():
    rows = ic.compare(SLICE, devices=["nfet_01v8"], lengths=[1.0])
    assert list(rows["ic"]) == list(ic.COMPARED_COEFFICIENTS)
    assert (rows["note"] == "").all()

    # I0 is defined where gm/ID is 0.618 of its plateau, which the EKV curve has at IC = 1
    at_one = rows[rows["ic"] == 1].iloc[0]
    assert at_one["ratio"] == pytest.approx(1.0, abs=0.01)
    assert at_one["gm_id"] == pytest.approx(tables.IC_ONE_RATIO / (at_one["n0"] * ic.thermal_voltage(27)), rel=0.01)
    assert at_one["i0"] == pytest.approx(7.617546e-07, rel=1e-6)

    text = ic.markdown(rows)
    assert text.count("\n") == 2 + len(ic.COMPARED_COEFFICIENTS)


def test_comparison_keeps_a_point_out_of_range_with_its_reason():
    rows = ic.compare(SLICE, devices=["nfet_01v8"], lengths=[1.0], coefficients=[1.0, 1e4])
    assert rows.iloc[1]["note"].startswith("ic = 10000 is outside")
    assert math.isnan(rows.iloc[1]["gm_id"])
    assert "out of range" in ic.markdown(rows).splitlines()[3]


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert ic.main(["--tables", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
