import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nascol import schematic, startup

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
NETLIST = ROOT / "build" / "netlist" / "cgm_bias.spice"
COLD = startup.corner("ss", -40.0, 1.62, "high", "high")
HOT = startup.corner("ff", 125.0, 1.98, "low", "low")
REFERENCE = 2.5e-6


def waves(finals=None, legs=None, entry=100e-6):
    """A settled transient: every case reaches its final current at entry and stays there."""
    time = np.linspace(0, startup.STOP, 200)
    found = {"time": time}
    for case in startup.CASES:
        final = (finals or {}).get(case, REFERENCE)
        found[case] = np.where(time < entry, 0.0, final)
        found[f"{case}_leg"] = np.full_like(time, (legs or {}).get(case, 1e-12))
    return found


# JUDGEMENT

def test_settled_cases_start():
    result = startup.judge(COLD, REFERENCE, 1e-12, 2.4e-6, waves())
    assert result.started and not result.problems
    assert result.t_start_us == pytest.approx(startup.STOP / 199 * math.ceil(100e-6 / (startup.STOP / 199)) * 1e6, rel=1e-6)


@pytest.mark.parametrize("case", startup.CASES)
def test_five_percent_just_inside_and_outside(case):
    assert startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves({case: REFERENCE * 0.951})).started
    assert startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves({case: REFERENCE * 1.049})).started
    assert not startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves({case: REFERENCE * 0.949})).started
    assert not startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves({case: REFERENCE * 1.051})).started


@pytest.mark.parametrize("case", startup.CASES)
def test_one_percent_just_inside_and_outside(case):
    assert startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves(legs={case: 0.0099 * REFERENCE})).started
    assert not startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves(legs={case: 0.0101 * REFERENCE})).started
    assert not startup.judge(COLD, REFERENCE, -0.0101 * REFERENCE, REFERENCE, waves()).started


def test_reference_must_exceed_half_of_the_prediction():
    assert startup.judge(COLD, REFERENCE, 0.0, 1.99 * REFERENCE, waves()).started
    assert not startup.judge(COLD, REFERENCE, 0.0, 2.01 * REFERENCE, waves()).started


@pytest.mark.parametrize("reference", [math.nan, 0.0, -1e-6, None])
def test_a_reference_that_is_not_a_current_fails(reference):
    assert not startup.judge(COLD, reference, 0.0, REFERENCE, waves()).started


def test_current_that_leaves_the_band_late_is_not_settled():
    data = waves()
    data["dead"] = data["dead"].copy()
    data["dead"][-1] = 0.5 * REFERENCE
    assert math.isnan(startup.entry_time(data["time"], data["dead"], REFERENCE))
    assert not startup.judge(COLD, REFERENCE, 0.0, REFERENCE, data).started


def test_slowest_in_both_orders():
    early = startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves(entry=50e-6))
    late = startup.judge(HOT, REFERENCE, 0.0, REFERENCE, waves(entry=500e-6))
    assert startup.slowest([early, late]).corner == HOT
    assert startup.slowest([late, early]).corner == HOT
    assert startup.slowest([startup.judge(HOT, REFERENCE, 0.0, REFERENCE, waves(entry=50e-6)),
                            startup.judge(COLD, REFERENCE, 0.0, REFERENCE, waves(entry=500e-6))]).corner == COLD


def test_grid_covers_every_locked_corner():
    corners = startup.grid()
    assert len(corners) == 30
    assert startup.corner("ss", 125.0, 1.62, "high", "high") in corners
    assert startup.corner("sf", -40.0, 1.98, "nom", "nom") in corners


# WAVEFORM FILE

def write_waves(path, rows, header=None):
    names = header or ["time"] + [startup.device(case, name) for case in startup.CASES for name in ("mn1", "ms1")]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def good_rows():
    return [[t] + [REFERENCE, 1e-12] * 3 for t in np.linspace(0, startup.STOP, 20)]


def test_waveform_file_reads(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows())
    data = startup.read_waves(tmp_path / "w.dat")
    assert data["dead"][-1] == pytest.approx(REFERENCE)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(startup.StartupError, match="not written"):
        startup.read_waves(tmp_path / "none.dat")


def test_short_transient_fails(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows()[:-3])
    with pytest.raises(startup.StartupError, match="short of"):
        startup.read_waves(tmp_path / "w.dat")


def test_garbled_waveform_fails(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows())
    text = (tmp_path / "w.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "w.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(startup.StartupError, match="does not parse"):
        startup.read_waves(tmp_path / "w.dat")


def test_other_columns_fail(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows(), header=["time"] + ["x"] * 6)
    with pytest.raises(startup.StartupError, match="unexpected columns"):
        startup.read_waves(tmp_path / "w.dat")


def test_a_run_that_printed_nothing_never_starts(tmp_path, monkeypatch):
    monkeypatch.setattr(startup.spice, "run_deck", lambda deck, folder: "")
    result = startup.run_corner(NETLIST.read_text(), COLD, REFERENCE, tmp_path)
    assert not result.started
    assert "missing" in result.problems[0]


# PLANTED CASES ON THE SIZED SCHEMATIC

def patched_netlist(tmp_path, patch):
    folder = tmp_path / "copy"
    (folder / "xschem").mkdir(parents=True)
    for name in ("cgm_bias.sch", "cgm_bias.sym"):
        shutil.copy(ROOT / "xschem" / name, folder / "xschem" / name)
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    return schematic.netlist(folder / "xschem" / "cgm_bias.sch", tmp_path / "netlist").read_text()


@pytest.mark.parametrize("corner", [COLD, HOT])
def test_sized_block_starts(tmp_path, corner):
    result = startup.run_corner(patched_netlist(tmp_path, None), corner, 2.2e-6, tmp_path / "run")
    assert result.started, result.problems
    assert result.i_startup_ua < 1e-3


def test_leg_without_its_pull_up_never_starts_from_the_zero_current_state(tmp_path):
    text = patched_netlist(tmp_path, "startup_no_pullup.patch")
    cold = startup.run_corner(text, COLD, 2.2e-6, tmp_path / "cold")
    hot = startup.run_corner(text, HOT, 2.2e-6, tmp_path / "hot")
    assert not cold.started
    assert math.isnan(cold.times["dead"]) and math.isnan(cold.times["slow"])
    # As recorded: cold, the 1 ns ramp alone would not have started it either. Hot (ff, 125 C, 1.98 V) the
    # block leaves the zero-current state on its own leakage in every case, so that corner alone would pass.
    assert math.isnan(cold.times["fast"])
    assert hot.started


def test_leg_that_stays_on_fails_the_one_percent_bound(tmp_path):
    result = startup.run_corner(patched_netlist(tmp_path, "startup_stays_on.patch"), HOT, 2.2e-6, tmp_path / "run")
    assert not result.started
    assert any("the start-up leg carries" in problem for problem in result.problems)
