import math
import re
from pathlib import Path

import pytest

from nascol import pvt, schematic, startup_bench as bench

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 2.5e-6
STOP = 1.2e-3


def waves(finals=None, legs=None, entries=None, points=200):
    """A settled transient: each case steps to its final current at its entry time and stays there."""
    time = [STOP * index / (points - 1) for index in range(points)]
    found = {"time": time}
    for case in bench.CASES:
        final = (finals or {}).get(case, REFERENCE)
        entry = (entries or {}).get(case, 100e-6)
        found[case] = [0.0 if moment < entry else final for moment in time]
        found[f"{case}_leg"] = [(legs or {}).get(case, 1e-12)] * points
    return found


def started(reference=REFERENCE, leg=0.0, prediction=REFERENCE, data=None):
    return bench.judge(reference, leg, prediction, data or waves()).started


# JUDGEMENT

def test_settled_cases_start():
    verdict = bench.judge(REFERENCE, 1e-12, 2.4e-6, waves())
    assert verdict.started and not verdict.problems
    step = STOP / 199
    assert verdict.t_start_us == pytest.approx(step * math.ceil(100e-6 / step) * 1e6)
    assert verdict.i_startup_ua == pytest.approx(1e-6)


@pytest.mark.parametrize("case", bench.CASES)
def test_five_percent_just_inside_and_outside(case):
    assert started(data=waves({case: REFERENCE * 0.951}))
    assert started(data=waves({case: REFERENCE * 1.049}))
    assert not started(data=waves({case: REFERENCE * 0.949}))
    assert not started(data=waves({case: REFERENCE * 1.051}))


@pytest.mark.parametrize("case", bench.CASES)
def test_one_percent_leg_just_inside_and_outside(case):
    assert started(data=waves(legs={case: 0.0099 * REFERENCE}))
    assert not started(data=waves(legs={case: 0.0101 * REFERENCE}))
    assert not started(data=waves(legs={case: -0.0101 * REFERENCE}))


def test_one_percent_leg_in_the_on_state():
    assert started(leg=0.0099 * REFERENCE)
    assert not started(leg=0.0101 * REFERENCE)
    assert not started(leg=-0.0101 * REFERENCE)


def test_reference_must_exceed_half_of_the_prediction():
    assert started(prediction=1.99 * REFERENCE)
    assert not started(prediction=2.01 * REFERENCE)


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-6, None, "2.5e-6"])
def test_a_reference_or_prediction_that_is_not_a_current_fails(value):
    assert not started(reference=value)
    assert not started(prediction=value)


@pytest.mark.parametrize("value", [math.nan, None])
def test_an_on_state_leg_that_is_not_a_number_fails(value):
    assert not started(leg=value)


def test_a_current_that_leaves_the_band_late_is_not_settled():
    data = waves()
    data["dead"][-1] = 0.5 * REFERENCE
    assert math.isnan(bench.entry_time(data["time"], data["dead"], REFERENCE))
    verdict = bench.judge(REFERENCE, 0.0, REFERENCE, data)
    assert not verdict.started and math.isnan(verdict.t_start_us)


def test_latest_case_sets_the_start_time_in_both_orders():
    early, late = 50e-6, 500e-6
    for first, second in (("fast", "dead"), ("dead", "fast")):
        verdict = bench.judge(REFERENCE, 0.0, REFERENCE, waves(entries={first: early, second: late}))
        assert verdict.t_start_us > 490 and verdict.times[second] > verdict.times[first]


def test_largest_leg_sets_the_startup_current_in_both_orders():
    for small, large in ((1e-10, -2e-9), (-2e-9, 1e-10)):
        verdict = bench.judge(REFERENCE, 0.0, REFERENCE, waves(legs={"fast": small, "slow": large}))
        assert verdict.i_startup_ua == pytest.approx(max(abs(small), abs(large)) * 1e6)


# DECK OUTPUT

def log_text(**values):
    printed = {"reference_ua": 2.5, "reference_leg_ua": 1e-9, "stop_us": 1200.0, **values}
    return "Circuit: startup\n" + "".join(f"{name} = {value}\n" for name, value in printed.items() if value is not None)


def test_log_values_read():
    assert bench.read_log(log_text()) == {"reference_ua": 2.5, "reference_leg_ua": 1e-9, "stop_us": 1200.0}


@pytest.mark.parametrize("text, message", [
    (log_text(reference_ua=None), "printed 0 times"),
    (log_text() + "reference_ua = 2.6\n", "printed 2 times"),
    (log_text(stop_us="1.2e+O3"), "not a number"),
    (log_text(reference_ua="nan"), "not a number"),
])
def test_missing_or_garbled_log_values_fail(text, message):
    with pytest.raises(bench.StartupError, match=message):
        bench.read_log(text)


def write_waves(path, rows, header=None):
    names = header or bench.columns()
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def good_rows(points=20):
    return [[STOP * index / (points - 1)] + [REFERENCE, 1e-12] * 3 for index in range(points)]


def test_waveform_file_reads(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows())
    data = bench.read_waves(tmp_path / "w.dat", STOP)
    assert data["dead"][-1] == pytest.approx(REFERENCE) and data["time"][-1] == pytest.approx(STOP)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(bench.StartupError, match="not written"):
        bench.read_waves(tmp_path / "none.dat", STOP)


def test_short_transient_fails(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows()[:-3])
    with pytest.raises(bench.StartupError, match="short of"):
        bench.read_waves(tmp_path / "w.dat", STOP)


def test_time_that_runs_back_fails(tmp_path):
    rows = good_rows()
    rows[5][0] = rows[4][0]
    write_waves(tmp_path / "w.dat", rows)
    with pytest.raises(bench.StartupError, match="short of"):
        bench.read_waves(tmp_path / "w.dat", STOP)


def test_garbled_waveform_fails(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows())
    lines = (tmp_path / "w.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "w.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.StartupError, match="does not parse"):
        bench.read_waves(tmp_path / "w.dat", STOP)


def test_short_row_fails(tmp_path):
    rows = good_rows()
    rows[5] = rows[5][:-1]
    write_waves(tmp_path / "w.dat", rows)
    with pytest.raises(bench.StartupError, match="short or not finite"):
        bench.read_waves(tmp_path / "w.dat", STOP)


def test_other_columns_fail(tmp_path):
    write_waves(tmp_path / "w.dat", good_rows(), header=["time"] + ["x"] * 6)
    with pytest.raises(bench.StartupError, match="unexpected columns"):
        bench.read_waves(tmp_path / "w.dat", STOP)


# PREDICTIONS

def test_committed_predictions_cover_every_point_of_the_row():
    predictions = bench.read_predictions(bench.PREDICTIONS)
    corners = pvt.grid()
    assert len(predictions) == len(corners) == 30
    for corner in corners:
        assert 1e-6 < bench.prediction_at(predictions, corner.process, corner.temp, corner.vdd) < 5e-6


def test_prediction_text_reads_back(tmp_path):
    path = tmp_path / "p.csv"
    path.write_text(bench.prediction_text([("ss", 125.0, 1.62, "high", "high", 2.5721e-6),
                                           ("ss", -40.0, 1.62, "high", "high", 2.0823e-6)]))
    predictions = bench.read_predictions(path)
    assert bench.prediction_at(predictions, "ss", 125, 1.62) == pytest.approx(2.572e-6)
    assert bench.prediction_at(predictions, "ss", -40, 1.62) == pytest.approx(2.082e-6)
    with pytest.raises(bench.StartupError, match="no prediction"):
        bench.prediction_at(predictions, "ss", 27, 1.62)


@pytest.mark.parametrize("body, message", [
    (None, "missing"),
    ("process,temp,vdd,mn1_ua\ntt,27,1.8,2.5\n", "header"),
    ("process,temp,vdd,res,cap,mn1_ua\ntt,27,1.8,nom,2.5\n", "fields"),
    ("process,temp,vdd,res,cap,mn1_ua\ntt,27,1.8,nom,nom,2.5u\n", "does not parse"),
    ("process,temp,vdd,res,cap,mn1_ua\ntt,27,1.8,nom,nom,2.5\ntt,27,1.80,nom,nom,2.6\n", "listed twice"),
])
def test_missing_or_garbled_predictions_fail(tmp_path, body, message):
    path = tmp_path / "p.csv"
    if body is not None:
        path.write_text(body)
    with pytest.raises(bench.StartupError, match=message):
        bench.read_predictions(path)


# POST SCRIPT

def run_folder(tmp_path, log=None, rows=None):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log if log is not None else log_text())
    write_waves(folder / bench.DATA, rows or good_rows())
    predictions = tmp_path / "p.csv"
    predictions.write_text(bench.prediction_text([("ss", 125.0, 1.62, "high", "high", 2.4e-6)]))
    return folder, predictions


def environment(folder, **values):
    found = {"SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "1.62"}
    found.update(values)
    return {name: value for name, value in found.items() if value is not None}


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    folder, predictions = run_folder(tmp_path)
    monkeypatch.setattr(bench, "PREDICTIONS", predictions)
    assert bench.main(environment(folder)) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^started = 1$", printed, re.MULTILINE)
    assert re.search(r"^t_start_us = 0$", printed, re.MULTILINE)
    assert re.search(r"^i_startup_ua = 1e-06$", printed, re.MULTILINE)
    assert re.search(r"^prediction_ua = 2.4$", printed, re.MULTILINE)


def test_post_script_prints_a_failed_start(tmp_path, monkeypatch, capsys):
    rows = good_rows()
    rows[-1][5] = 0.5 * REFERENCE
    folder, predictions = run_folder(tmp_path, rows=rows)
    monkeypatch.setattr(bench, "PREDICTIONS", predictions)
    assert bench.main(environment(folder)) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^started = 0$", printed, re.MULTILINE)
    assert "t_start_us" not in printed
    assert "dead: ends at 1.25 uA" in printed


@pytest.mark.parametrize("change", ["no log", "no waves", "no corner", "other corner", "garbled temperature"])
def test_post_script_without_its_inputs_prints_no_figure(tmp_path, monkeypatch, capsys, change):
    folder, predictions = run_folder(tmp_path)
    monkeypatch.setattr(bench, "PREDICTIONS", predictions)
    values = {}
    if change == "no log":
        (folder / "run.log").unlink()
    elif change == "no waves":
        (folder / bench.DATA).unlink()
    elif change == "no corner":
        values["SIGNOFF_PROCESS"] = None
    elif change == "other corner":
        values["SIGNOFF_PROCESS"] = "ff"
    else:
        values["SIGNOFF_TEMP"] = "hot"
    assert bench.main(environment(folder, **values)) == 1
    captured = capsys.readouterr()
    assert "started" not in captured.out and captured.err.startswith("startup: ")


# BENCH SCHEMATIC

def test_bench_places_the_three_cases_and_the_reference(tmp_path):
    deck = schematic.bench_netlist(ROOT / "xschem" / "benches" / "startup.sch", tmp_path / "benches").read_text()
    for case in ("on", *bench.CASES):
        assert re.search(rf"^x{case} \S+ GND( \S+){{6}} cgm_bias$", deck, re.MULTILINE), case
    assert re.search(r"^\.ic v\(xdead\.pb\)=\{vdd\} v\(xdead\.nb\)=0$", deck, re.MULTILINE)
    transient = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert transient == ["tran 10n $&stop 0 $&largest_step"]
    assert "set num_threads=1" in deck
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    assert wrdata.split()[1:] == [bench.DATA, *bench.columns()[1:]]
