import csv

import pytest

from nascol import acopen, pvt

GRID = pvt.grid()


def log_text(rest=73.0, spread=72.0, ugf=2e7):
    return (f"servo_mv = 1.2e-02\ngain_rest_db        =  {rest}\ngain_spread_db      =  {spread}\n"
            f"ugf_hz              =  {ugf}\ngain_db = {min(rest, spread)}\n")


def write_runs(folder, shift=None, skip=None):
    """One run folder of the bench for each grid point, at 73 dB at rest and 72 dB spread."""
    for corner in GRID:
        if corner.name == skip:
            continue
        run = folder / f"{corner.process}_temp_{corner.temp:g}_vdd_{corner.vdd:g}"
        run.mkdir(parents=True)
        extra = (shift or {}).get(corner.name, 0.0)
        (run / "run.log").write_text(log_text(73.0 + extra, 72.0))
    return folder


def write_grid_run(path, drop=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "swing", "gain_db", "ugf_hz"])
        for corner in GRID:
            for swing, gain in (("rest", 73.0), ("spread", 72.0)):
                if (corner.name, swing) != drop:
                    writer.writerow([corner.name, swing, gain, 2.1e7 if swing == "rest" else ""])
    return path


# RUN LOGS

def test_log_gives_its_three_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(73.5, 71.25, 1.9e7))
    assert acopen.read_log(path) == {"gain_rest_db": 73.5, "gain_spread_db": 71.25, "ugf_hz": 1.9e7}


@pytest.mark.parametrize("text, message", [
    ("gain_rest_db = 73\ngain_spread_db = 72\n", "ugf_hz is printed 0 times"),
    (log_text() + "gain_rest_db = 74\n", "gain_rest_db is printed 2 times"),
    (log_text().replace("=  73.0", "=  seventy"), "'seventy' is not a number"),
    (log_text().replace("=  73.0", "=  nan"), "'nan' is not a finite number"),
    (log_text(ugf=-5.0), "UGF of -5 Hz"),
])
def test_broken_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(acopen.CompareError, match=message):
        acopen.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(acopen.CompareError, match="cannot read"):
        acopen.read_log(tmp_path / "run.log")


# RUN FOLDERS

def test_runs_cover_the_grid(tmp_path):
    found = acopen.read_runs(write_runs(tmp_path / "runs"), GRID)
    assert list(found) == [corner.name for corner in GRID]
    assert found["fs_125C_1.62V"].rest_db == 73.0


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(acopen.CompareError, match="no run folder"):
        acopen.read_runs(tmp_path / "runs", GRID)


def test_missing_grid_point_fails(tmp_path):
    runs = write_runs(tmp_path / "runs", skip="sf_m40C_1.98V")
    with pytest.raises(acopen.CompareError, match="no run at sf_m40C_1.98V"):
        acopen.read_runs(runs, GRID)


def test_run_off_the_grid_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "tt_temp_27_vdd_1.8").mkdir()
    (runs / "tt_temp_27_vdd_1.8" / "run.log").write_text(log_text())
    with pytest.raises(acopen.CompareError, match="off the grid at tt_27C_1.8V"):
        acopen.read_runs(runs, GRID)


def test_two_runs_at_one_point_fail(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "tt_temp_27.0_vdd_1.62").mkdir()
    (runs / "tt_temp_27.0_vdd_1.62" / "run.log").write_text(log_text())
    with pytest.raises(acopen.CompareError, match="two runs at tt_27C_1.62V"):
        acopen.read_runs(runs, GRID)


# GRID RUN

def test_grid_run_gives_both_swings(tmp_path):
    found = acopen.read_grid_run(write_grid_run(tmp_path / "ac.csv"), GRID)
    assert (found["ss_125C_1.62V"].rest_db, found["ss_125C_1.62V"].spread_db, found["ss_125C_1.62V"].ugf_hz) == \
        (73.0, 72.0, 2.1e7)


def test_grid_run_without_a_row_fails(tmp_path):
    path = write_grid_run(tmp_path / "ac.csv", drop=("ff_m40C_1.98V", "spread"))
    with pytest.raises(acopen.CompareError, match="differ from the grid at ff_m40C_1.98V spread"):
        acopen.read_grid_run(path, GRID)


def test_grid_run_with_a_repeated_row_fails(tmp_path):
    path = write_grid_run(tmp_path / "ac.csv")
    with open(path, "a") as handle:
        handle.write("tt_27C_1.62V,rest,73.0,2e7\n")
    with pytest.raises(acopen.CompareError, match="appears twice"):
        acopen.read_grid_run(path, GRID)


def test_grid_run_with_a_garbled_gain_fails(tmp_path):
    path = tmp_path / "ac.csv"
    path.write_text(write_grid_run(tmp_path / "good.csv").read_text().replace("73.0", "7e.3", 1))
    with pytest.raises(acopen.CompareError, match="'7e.3' is not a number"):
        acopen.read_grid_run(path, GRID)


@pytest.mark.parametrize("text", ["", "point,swing,gain_db\ntt_27C_1.62V,rest,73\n"])
def test_grid_run_without_rows_or_columns_fails(tmp_path, text):
    path = tmp_path / "ac.csv"
    path.write_text(text)
    with pytest.raises(acopen.CompareError, match="no rows, or no column"):
        acopen.read_grid_run(path, GRID)


def test_missing_grid_run_fails(tmp_path):
    with pytest.raises(acopen.CompareError, match="cannot read"):
        acopen.read_grid_run(tmp_path / "ac.csv", GRID)


# BOUND AND WORST

@pytest.mark.parametrize("apart", [0.5, -0.5, 0.4999])
def test_difference_at_the_bound_is_within(apart):
    assert acopen.Difference("p", "rest", 73.0 + apart, 73.0).within


@pytest.mark.parametrize("apart", [0.5001, -0.5001])
def test_difference_just_past_the_bound_is_not(apart):
    assert not acopen.Difference("p", "rest", 73.0 + apart, 73.0).within


def test_worst_takes_the_larger_size_in_either_order():
    small = acopen.Difference("a", "rest", 73.3, 73.0)
    large = acopen.Difference("b", "spread", 71.4, 72.0)
    assert acopen.worst([small, large]) is large
    assert acopen.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(acopen.CompareError):
        acopen.worst([])


# COMMAND

def test_command_passes_within_the_bound(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs", shift={"tt_27C_1.62V": 0.5})
    assert acopen.main(["--runs", str(runs), "--grid-run", str(write_grid_run(tmp_path / "ac.csv"))]) == 0
    out = capsys.readouterr().out
    assert "largest difference +0.50 dB (bench less grid run) at tt_27C_1.62V rest; 0 of 60 beyond 0.5 dB" in out
    assert "| tt 27 C 1.62 V | 73.50 / 73.00 | 72.00 / 72.00 | 20.00 / 21.00 |" in out
    assert out.rstrip().endswith("ac_open compare: PASS")


def test_command_fails_just_past_the_bound(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs", shift={"fs_125C_1.98V": -0.51})
    assert acopen.main(["--runs", str(runs), "--grid-run", str(write_grid_run(tmp_path / "ac.csv"))]) == 1
    out = capsys.readouterr().out
    assert "-0.51 dB (bench less grid run) at fs_125C_1.98V rest; 1 of 60 beyond 0.5 dB" in out
    assert out.rstrip().endswith("ac_open compare: FAIL")


def test_command_fails_on_a_missing_input(tmp_path, capsys):
    assert acopen.main(["--runs", str(write_runs(tmp_path / "runs")), "--grid-run", str(tmp_path / "ac.csv")]) == 1
    assert "ac_open compare: FAIL cannot read" in capsys.readouterr().out
