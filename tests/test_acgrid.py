import csv
import math
import shutil
from pathlib import Path

import pytest

from conftest import git
from nascol import acgrid, agreement, headroom, pvt, size, spec, spice

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "tests" / "cases" / "headroom" / "fc_ota_hand.spice"
CASES = ROOT / "tests" / "cases" / "acgrid"
BIAS = CASES / "cgm_bias_ports.spice"
SECTION = CASES / "sizing.md"
GRID = [pvt.block_corner("tt", 27, 1.62), pvt.block_corner("ss", -40, 1.98, "high", "high")]
TARGET = 70.0


def write_predictions(path, grid, gain=73.0, skip=None, change=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        margins = [f"margin_{name}_mv" for name in headroom.DEVICES]
        writer.writerow(["point", "swing", "outputs_v", "gain_db", "idd_ua", "ugf_hz", *margins])
        for corner in grid:
            for swing in acgrid.SWINGS:
                if (corner.name, swing) == skip:
                    continue
                row = [corner.name, swing, 0 if swing == "rest" else 0.25, gain, 18.0, 2.7e7]
                row += [100.0 + index for index in range(len(margins))]
                if (corner.name, swing) == change:
                    row[3] = "garbage"
                writer.writerow(row)


def ac_values(gain=73.0, spread=72.0, ugf=2.5e7):
    return {"gain_db": gain, "gain_spread_db": spread, "ugf_hz": ugf, "idd_ua": 18.0, "vcm": 0.88}


def corner_result(corner, low=None, current=0.0):
    """A headroom run that read 150 mV on every device, or LOW = (case, device, V) on one."""
    rows = []
    for case in headroom.CASES:
        for name in headroom.DEVICES:
            value = low[2] if low and (case, name) == low[:2] else 0.15
            rows.append(headroom.Row(case, name, 0.1 + value, 0.1))
    values = {f"{case}_{port}_current": current for case in headroom.CASES for port in ("outp", "outn")}
    return headroom.CornerResult(corner, headroom.Verdict(rows, {}, []), values)


def margins(grid):
    return {corner.name: acgrid.least_margins(corner_result(corner)) for corner in grid}


# LEAST AND SHORTFALL

def test_least_takes_the_smaller_in_either_order():
    assert acgrid.least({"a": 71.0, "b": 69.5}) == ("b", 69.5)
    assert acgrid.least({"a": 69.5, "b": 71.0}) == ("a", 69.5)


def test_least_of_a_value_that_is_not_a_number_fails():
    with pytest.raises(acgrid.GridError, match="not a number"):
        acgrid.least({"a": 71.0, "b": math.nan})
    with pytest.raises(acgrid.GridError):
        acgrid.least({})


def test_point_just_under_the_target_is_listed_and_one_at_it_is_not():
    found = acgrid.shortfalls({"under": 69.99, "at": 70.0}, TARGET)
    assert [point for point, _, _ in found] == ["under"]
    assert found[0][2] == pytest.approx(0.01)


def test_least_margin_of_the_spread_takes_either_case():
    corner = GRID[0]
    high = acgrid.least_margins(corner_result(corner, ("hi", "M6", 0.07)))["spread"]
    low = acgrid.least_margins(corner_result(corner, ("lo", "M5", 0.07)))["spread"]
    assert (high.device, high.case, high.mv) == ("M6", "hi", pytest.approx(70.0))
    assert (low.device, low.case, low.mv) == ("M5", "lo", pytest.approx(70.0))
    assert acgrid.least_margins(corner_result(corner, ("lo", "M5", 0.07)))["rest"].mv == pytest.approx(150.0)


def test_summary_picks_least_gain_ugf_and_margin_in_either_order():
    for first, second in ((69.9, 71.0), (71.0, 69.9)):
        ac = {GRID[0].name: ac_values(spread=first, ugf=2e7), GRID[1].name: ac_values(spread=second, ugf=3e7)}
        found = margins(GRID)
        found[GRID[1].name] = acgrid.least_margins(corner_result(GRID[1], ("rest", "M9", 0.06)))
        predictions = {(corner.name, swing): acgrid.Prediction(72.0, 2.6e7, 18.0, 0.0, 101.0, "M1")
                       for corner in GRID for swing in acgrid.SWINGS}
        summary = acgrid.summarize(acgrid.grid_rows(GRID, predictions, ac, found), TARGET)
        expected = GRID[0].name if first < second else GRID[1].name
        assert acgrid.least(summary.gain) == (expected, 69.9)
        assert acgrid.least(summary.ugf) == (GRID[0].name, 2e7)
        assert summary.margin[GRID[1].name][0].device == "M9"
        assert [point for point, _, _ in summary.short] == [expected]


# PREDICTIONS

def test_predictions_read_every_point(tmp_path):
    path = tmp_path / "predictions.csv"
    write_predictions(path, GRID)
    found = acgrid.read_predictions(path, GRID)
    assert len(found) == 4
    assert found[(GRID[0].name, "spread")].margin_device == "M0"


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(acgrid.GridError, match="cannot read"):
        acgrid.read_predictions(tmp_path / "predictions.csv", GRID)


def test_prediction_missing_a_point_fails(tmp_path):
    path = tmp_path / "predictions.csv"
    write_predictions(path, GRID, skip=(GRID[1].name, "spread"))
    with pytest.raises(acgrid.GridError, match="no row for"):
        acgrid.read_predictions(path, GRID)


def test_garbled_prediction_fails(tmp_path):
    path = tmp_path / "predictions.csv"
    write_predictions(path, GRID, change=(GRID[0].name, "rest"))
    with pytest.raises(acgrid.GridError, match="gain_db = 'garbage' is not a number"):
        acgrid.read_predictions(path, GRID)
    path.write_text("point,swing\n" + GRID[0].name + ",rest\n")
    with pytest.raises(acgrid.GridError, match="no column"):
        acgrid.read_predictions(path, GRID)


# AC VALUES

@pytest.mark.parametrize("value", [math.nan, "73", None])
def test_ac_value_that_is_not_a_number_fails(value):
    values = ac_values()
    values["gain_spread_db"] = value
    with pytest.raises(acgrid.GridError, match="gain_spread_db"):
        acgrid.ac_figures("tt_27C_1.62V", values)


def ngspice_output(**changes):
    values = dict(idd_rest="1.8e-05", vod_rest="0", vod_spread="0.5", voc_rest="0.88", voc_spread="0.88",
                  bias_vcm="0.88", vsink_rest="0.6", vsink_spread="0.6", gain_rest_db="73.1", gain_spread_db="72.4",
                  ugf_rest="2.5e+07")
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def run_one(monkeypatch, tmp_path, text):
    monkeypatch.setattr(spice, "run_deck", lambda deck, folder: text)
    cell = headroom.read_netlist(CORE)
    return acgrid.simulate_ac(cell, CORE, BIAS, GRID[:1], tmp_path, jobs=1)


def test_ac_run_through_the_agreement_deck(monkeypatch, tmp_path):
    found = run_one(monkeypatch, tmp_path, ngspice_output())
    assert found[GRID[0].name]["gain_spread_db"] == pytest.approx(72.4)


def test_garbled_ac_output_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SpiceError, match="ugf_rest"):
        run_one(monkeypatch, tmp_path, ngspice_output(ugf_rest="failed"))
    with pytest.raises(spice.SpiceError, match="gain_rest_db is missing"):
        run_one(monkeypatch, tmp_path, ngspice_output().replace("gain_rest_db = 73.1\n", ""))


def test_servo_that_did_not_hold_fails(monkeypatch, tmp_path):
    with pytest.raises(agreement.AgreementError, match="vod_spread"):
        run_one(monkeypatch, tmp_path, ngspice_output(vod_spread="0.45"))


# HEADROOM RESULTS

def test_headroom_run_that_did_not_complete_fails():
    result = headroom.CornerResult(GRID[0], headroom.Verdict([], {}, ["ngspice failed"]), {})
    with pytest.raises(acgrid.GridError, match="did not complete"):
        acgrid.least_margins(result)


def test_headroom_servo_that_did_not_hold_fails():
    with pytest.raises(acgrid.GridError, match="servo left"):
        acgrid.least_margins(corner_result(GRID[0], current=2e-9))


def test_headroom_device_missing_fails():
    result = corner_result(GRID[0])
    result.verdict.rows.pop()
    with pytest.raises(acgrid.GridError, match="read 21 of 22"):
        acgrid.least_margins(result)


def test_point_missing_from_the_ac_run_fails():
    predictions = {(corner.name, swing): acgrid.Prediction(72.0, 2.6e7, 18.0, 0.0, 101.0, "M1")
                   for corner in GRID for swing in acgrid.SWINGS}
    with pytest.raises(acgrid.GridError, match=f"{GRID[1].name}: no AC result"):
        acgrid.grid_rows(GRID, predictions, {GRID[0].name: ac_values()}, margins(GRID))
    with pytest.raises(acgrid.GridError, match=f"{GRID[0].name}: no headroom result"):
        acgrid.grid_rows(GRID, predictions, {corner.name: ac_values() for corner in GRID}, margins(GRID[1:]))


# DOCUMENT

SIZING = "# Sizing of the OTA core\n\nThe tool chose a tail.\n\n## Search\n\nThe run took 74 s.\n"


def test_section_replaces_only_itself():
    old = SIZING + "\n" + size.AC_HEADING + "\n\nold figures\n\n## Notes\n\nkept text\n"
    text = acgrid.replace_section(old, size.AC_HEADING + "\n\nnew figures\n\n")
    assert text.startswith(SIZING)
    assert "new figures" in text and "old figures" not in text
    assert text.endswith("## Notes\n\nkept text\n")
    assert text.count(size.AC_HEADING) == 1


def test_section_is_added_to_a_document_without_one():
    text = acgrid.replace_section(SIZING, size.AC_HEADING + "\n\nnew figures\n")
    assert text == SIZING + "\n" + size.AC_HEADING + "\n\nnew figures\n"


def test_size_keeps_the_section_when_it_rewrites_the_document(tmp_path):
    doc = tmp_path / "sizing.md"
    section = size.AC_HEADING + "\n\nfigures of the AC run\n"
    doc.write_text(SIZING + "\n" + section)
    size.write_doc(doc, SIZING.replace("74 s", "80 s"))
    assert doc.read_text() == SIZING.replace("74 s", "80 s") + "\n" + section
    size.write_doc(tmp_path / "new.md", SIZING)
    assert (tmp_path / "new.md").read_text() == SIZING


# RUN NAME

def test_clean_tree_names_its_commit(committed_tree):
    root = committed_tree
    assert acgrid.run_name(root) == f"on commit {git(root, 'rev-parse', '--short', 'HEAD')}"


def test_outputs_of_size_and_schematics_rewritten_as_committed_keep_the_commit(committed_tree):
    root = committed_tree
    (root / "doc" / "sizing.md").write_text("sizing of this run\n")
    (root / "doc" / "sizing" / "current_settling.svg").write_text("<svg/>\n")
    (root / "xschem" / "fc_ota.sch").write_text("committed xschem/fc_ota.sch\n")
    assert acgrid.run_name(root).startswith("on commit ")


@pytest.mark.parametrize("change", ["edited", "staged", "untracked", "schematic", "deleted"])
def test_tree_with_local_changes_names_no_run(committed_tree, change):
    root = committed_tree
    changed = {"schematic": "xschem/fc_ota.sch", "untracked": "nascol/new.py"}.get(change, "nascol/size.py")
    if change == "deleted":
        (root / changed).unlink()
    else:
        (root / changed).write_text("local change\n")
    if change == "staged":
        git(root, "add", changed)
    with pytest.raises(acgrid.GridError, match=f"differs from commit .* in {changed}, so"):
        acgrid.run_name(root)


def test_tree_outside_git_names_no_run(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    (tmp_path / "plain").mkdir()
    with pytest.raises(acgrid.GridError, match="not a git checkout"):
        acgrid.run_name(tmp_path / "plain")


# COMMAND

@pytest.fixture
def sizing(tmp_path, monkeypatch, committed_tree):
    monkeypatch.setattr(acgrid, "ROOT", committed_tree)
    design = spec.load()
    folder = tmp_path / "sizing"
    (folder / "netlist").mkdir(parents=True)
    shutil.copy(CORE, folder / "netlist" / "fc_ota.spice")
    shutil.copy(BIAS, folder / "netlist" / "cgm_bias.spice")
    write_predictions(folder / "predictions.csv", design.grid)
    (tmp_path / "sizing.md").write_text(SIZING)
    return design, folder


def fake_runs(monkeypatch, design, short=None, drop=None):
    def ac(cell, netlist_path, bias_path, grid, runs, jobs=2):
        found = {corner.name: ac_values(spread=69.99 if corner.name == short else 72.0) for corner in grid}
        found.pop(drop, None)
        return found

    monkeypatch.setattr(acgrid, "simulate_ac", ac)
    monkeypatch.setattr(acgrid, "simulate_margins", lambda netlist_path, bias_path, grid, runs, jobs=2: margins(grid))


def test_command_passes_and_lists_a_point_under_the_target(monkeypatch, sizing, tmp_path):
    design, folder = sizing
    point = design.grid[7]
    fake_runs(monkeypatch, design, short=point.name)
    assert acgrid.main(["--sizing", str(folder), "--doc", str(tmp_path / "sizing.md")]) == 0
    text = (tmp_path / "sizing.md").read_text()
    assert text.startswith(SIZING)
    assert f"| {point} | 69.99 dB | 0.01 dB |" in text
    assert "not met at 1 of 30 points" in text
    assert "above the 60 dB of the locked gain row" in text
    assert len(list(csv.DictReader(open(folder / "ac.csv")))) == 60


def test_command_with_every_point_at_target_lists_none(monkeypatch, sizing, tmp_path):
    design, folder = sizing
    fake_runs(monkeypatch, design)
    assert acgrid.main(["--sizing", str(folder), "--doc", str(tmp_path / "sizing.md")]) == 0
    assert "target is met at every point" in (tmp_path / "sizing.md").read_text()


def test_command_fails_on_a_missing_point(monkeypatch, sizing, tmp_path):
    design, folder = sizing
    fake_runs(monkeypatch, design, drop=design.grid[3].name)
    assert acgrid.main(["--sizing", str(folder), "--doc", str(tmp_path / "sizing.md")]) == 1
    assert not (folder / "ac.csv").exists()
    assert (tmp_path / "sizing.md").read_text() == SIZING


def test_command_fails_on_garbled_predictions(monkeypatch, sizing, tmp_path, capsys):
    design, folder = sizing
    write_predictions(folder / "predictions.csv", design.grid, change=(design.grid[0].name, "spread"))
    fake_runs(monkeypatch, design)
    assert acgrid.main(["--sizing", str(folder), "--doc", str(tmp_path / "sizing.md")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_command_on_a_changed_tree_writes_no_section(monkeypatch, sizing, tmp_path, capsys):
    design, folder = sizing
    fake_runs(monkeypatch, design)
    (acgrid.ROOT / "nascol" / "size.py").write_text("local change\n")
    (folder / "ac.csv").write_text("left by an earlier run\n")
    assert acgrid.main(["--sizing", str(folder), "--doc", str(tmp_path / "sizing.md")]) == 1
    assert "FAIL the tree differs from commit" in capsys.readouterr().out
    assert not (folder / "ac.csv").exists()
    assert (tmp_path / "sizing.md").read_text() == SIZING

    assert acgrid.main(["--sizing", str(folder), "--doc", str(tmp_path / "sizing.md"), "--no-doc"]) == 0
    assert "no section written" in capsys.readouterr().out
    assert len(list(csv.DictReader(open(folder / "ac.csv")))) == 60
    assert (tmp_path / "sizing.md").read_text() == SIZING


def test_command_names_the_commit_in_the_section(monkeypatch, sizing, tmp_path):
    design, folder = sizing
    fake_runs(monkeypatch, design)
    assert acgrid.main(["--sizing", str(folder), "--doc", str(tmp_path / "sizing.md")]) == 0
    assert f"points, on commit {git(acgrid.ROOT, 'rev-parse', '--short', 'HEAD')}. Each" in (tmp_path / "sizing.md").read_text()


# CHECK OF THE SECTION AGAINST THE RUN

LEAST = {"gain": 70.98, "ugf": 20.83e6, "margin": 61.2}  # the figures of the section in tests/cases/acgrid


def write_run(path, grid, first=True, **changes):
    """An ac.csv whose least figures, LEAST with CHANGES, lie at the first grid point or the last."""
    figures = {**LEAST, **changes}
    low = grid[0 if first else -1].name
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, acgrid.FIELDS, restval="")
        writer.writeheader()
        for corner in grid:
            for swing in acgrid.SWINGS:
                gain = figures["gain"] if (corner.name, swing) == (low, "spread") else 72.5
                row = {"point": corner.name, "swing": swing, "gain_db": str(gain), "margin_device": "M4 hi",
                       "margin_mv": str(figures["margin"] if (corner.name, swing) == (low, "rest") else 75.0)}
                if swing == "rest":
                    row["ugf_hz"] = str(figures["ugf"] if corner.name == low else 25e6)
                writer.writerow(row)


def section_with(old, new):
    """The case's text with the first OLD, in the AC section, made NEW."""
    text = SECTION.read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_section_of_the_run_passes(tmp_path):
    for first in (True, False):
        write_run(tmp_path / "ac.csv", GRID, first)
        lines, held = acgrid.check(SECTION, tmp_path / "ac.csv", GRID)
        assert held
        assert lines[0] == "least gain over the swing 70.980 dB in the section, 70.980 dB simulated, 0.000 dB apart, within 0.05 dB"


def test_run_takes_the_least_in_either_order(tmp_path):
    for first in (True, False):
        write_run(tmp_path / "ac.csv", GRID, first)
        found = acgrid.read_run(tmp_path / "ac.csv", GRID)
        assert found == {"gain": 70.98, "ugf": 20.83e6, "margin": 61.2}


def ugf_apart(relative):
    return LEAST["ugf"] / (1 + relative)


@pytest.mark.parametrize("figure, inside, past", [
    ("gain", [70.98 + 0.049, 70.98 - 0.049], [70.98 + 0.051, 70.98 - 0.051]),
    ("ugf", [ugf_apart(0.0049), ugf_apart(-0.0049)], [ugf_apart(0.0051), ugf_apart(-0.0051)]),
    ("margin", [61.2 + 0.49, 61.2 - 0.49], [61.2 + 0.51, 61.2 - 0.51]),
])
def test_section_just_past_a_bound_fails_and_just_inside_passes(tmp_path, figure, inside, past):
    for value, expected in [(value, True) for value in inside] + [(value, False) for value in past]:
        write_run(tmp_path / "ac.csv", GRID, **{figure: value})
        lines, held = acgrid.check(SECTION, tmp_path / "ac.csv", GRID)
        assert held == expected, value
        line = next(line for line in lines if line.startswith(acgrid.FIGURES[figure]))
        assert ("within" if expected else "more than") in line
        assert all("within" in other for other in lines if other != line)


@pytest.mark.parametrize("figure", list(acgrid.FIGURES.values()))
def test_section_without_a_figure_fails(tmp_path, figure):
    write_run(tmp_path / "ac.csv", GRID)
    line = next(line for line in SECTION.read_text().splitlines() if line.startswith(f"| {figure} |"))
    (tmp_path / "sizing.md").write_text(section_with(line + "\n", ""))
    with pytest.raises(acgrid.GridError, match=f"no {figure} in the summary table"):
        acgrid.check(tmp_path / "sizing.md", tmp_path / "ac.csv", GRID)


@pytest.mark.parametrize("old, new, message", [
    ("| 70.98 dB |", "| 7O.98 dB |", "least gain over the swing = '7O.98 dB' is not a figure in dB"),
    ("| 20.83 MHz |", "| 20.83 kHz |", "least UGF = '20.83 kHz' is not a figure in MHz"),
    ("| 61.2 mV (M4, hi) |", "| mV (M4, hi) |", "least margin above VDSsat = 'mV \\(M4, hi\\)' is not"),
    ("| least UGF | 20.83 MHz | ss -40 C 1.98 V |", "| least UGF | 20.83 MHz |", "unexpected row"),
    ("| least UGF |", "| least GBW |", "unexpected row"),
    ("|---|---|---|---|\n| least gain", "| least gain", "no rule under its header"),
    ("| figure | simulated | at | predicted there |\n|---|---|---|---|\n| least gain",
     "| figure | simulated |\n|---|---|\n| least gain", "0 summary tables"),
    ("## AC run of the sized core", "## AC run", "no section"),
])
def test_garbled_section_fails(tmp_path, old, new, message):
    write_run(tmp_path / "ac.csv", GRID)
    (tmp_path / "sizing.md").write_text(section_with(old, new))
    with pytest.raises(acgrid.GridError, match=message):
        acgrid.check(tmp_path / "sizing.md", tmp_path / "ac.csv", GRID)


def test_figure_given_twice_fails(tmp_path):
    write_run(tmp_path / "ac.csv", GRID)
    row = "| least UGF | 20.83 MHz | ss -40 C 1.98 V | 22.11 MHz |\n"
    (tmp_path / "sizing.md").write_text(section_with(row, row + row))
    with pytest.raises(acgrid.GridError, match="least UGF appears twice"):
        acgrid.check(tmp_path / "sizing.md", tmp_path / "ac.csv", GRID)


def test_missing_section_or_run_fails(tmp_path):
    with pytest.raises(acgrid.GridError, match="cannot read .*sizing.md"):
        acgrid.check(tmp_path / "sizing.md", tmp_path / "ac.csv", GRID)
    with pytest.raises(acgrid.GridError, match="cannot read .*ac.csv"):
        acgrid.check(SECTION, tmp_path / "ac.csv", GRID)


def test_garbled_or_partial_run_fails(tmp_path):
    path = tmp_path / "ac.csv"
    write_run(path, GRID, ugf="failed")
    with pytest.raises(acgrid.GridError, match="ugf_hz = 'failed' is not a number"):
        acgrid.read_run(path, GRID)
    write_run(path, GRID, ugf=0.0)
    with pytest.raises(acgrid.GridError, match="UGF of 0 Hz"):
        acgrid.read_run(path, GRID)
    write_run(path, GRID[:1])
    with pytest.raises(acgrid.GridError, match=f"differ from the grid at {GRID[1].name} rest"):
        acgrid.read_run(path, GRID)
    path.write_text("point,swing,gain_db\n")
    with pytest.raises(acgrid.GridError, match="no rows"):
        acgrid.read_run(path, GRID)


def test_section_as_written_reads_back():
    ac = {GRID[0].name: ac_values(spread=70.98, ugf=2.5e7), GRID[1].name: ac_values(spread=72.0, ugf=20.83e6)}
    found = margins(GRID)
    found[GRID[1].name] = acgrid.least_margins(corner_result(GRID[1], ("rest", "M4", 0.0612)))
    predictions = {(corner.name, swing): acgrid.Prediction(72.0, 2.6e7, 18.0, 0.0, 101.0, "M1")
                   for corner in GRID for swing in acgrid.SWINGS}
    rows = acgrid.grid_rows(GRID, predictions, ac, found)
    section = acgrid.section_text(acgrid.summarize(rows, TARGET), rows, GRID, 3.0, "on commit 0123abc")
    assert acgrid.read_section(SIZING + "\n" + section, "written") == pytest.approx(LEAST)


def test_check_command_names_the_figure_both_values_and_the_bound(tmp_path, capsys):
    design = spec.load()
    write_run(tmp_path / "ac.csv", design.grid)
    assert acgrid.main(["--sizing", str(tmp_path), "--check", str(SECTION)]) == 0
    assert "ac-grid check: PASS" in capsys.readouterr().out

    write_run(tmp_path / "ac.csv", design.grid, margin=61.8)
    assert acgrid.main(["--sizing", str(tmp_path), "--check", str(SECTION)]) == 1
    out = capsys.readouterr().out
    assert ("least margin above VDSsat 61.200 mV in the section, 61.800 mV simulated, 0.600 mV apart, more than 0.5 mV"
            in out)
    assert "ac-grid check: FAIL" in out

    (tmp_path / "ac.csv").unlink()
    assert acgrid.main(["--sizing", str(tmp_path), "--check", str(SECTION)]) == 1
    assert "FAIL cannot read" in capsys.readouterr().out
