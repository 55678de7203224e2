import importlib.util
import math
import re
from pathlib import Path

import pytest

from nascol import loopcheck, schematic, spice

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ROOT / "xschem"
NETLISTS = ROOT / "build" / "netlist"
GOOD = {"in_cm_mv": 0.0002, "loop_gain_db": 57.4, "loop_ugf_hz": 3.3e6, "pm_deg": 87.0}


def printed(values=GOOD, extra=""):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n" + extra


# DRAWING

def generator():
    spec_ = importlib.util.spec_from_file_location("draw_ac_loop", DRAWN / "draw_ac_loop.py")
    module = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(module)
    return module


def test_committed_benches_are_their_generator_output():
    drawn = generator()
    for name, variant in drawn.VARIANTS.items():
        assert (DRAWN / "benches" / f"{name}.sch").read_text() == drawn.schematic(variant)


# DECKS

DECK = """** sch_path: bench
vdd vdd vss {vdd}
xcol a b cds_column
* expanding   symbol:  cds_column.sym # of pins=2
.subckt cds_column a b
xota a b fc_ota
.ends
.subckt helper a b
r1 a b 1k
.ends
.control
op
.endc
.end
"""


def test_standalone_deck_takes_the_cell_netlists(tmp_path):
    for cell in loopcheck.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    deck = loopcheck.standalone(DECK, tmp_path)
    assert ".subckt cds_column" not in deck and "xota a b fc_ota" not in deck
    assert ".subckt helper a b" in deck and deck.rstrip().endswith(".end")
    assert ".temp 27" in deck and ".param vdd=1.8" in deck and "parameters_fet_tt.spice" in deck
    assert all(f".include {(tmp_path / f'{cell}.spice').resolve()}" in deck for cell in loopcheck.CELLS)


def test_standalone_deck_without_a_netlist_fails(tmp_path):
    for cell in ("cgm_bias", "cds_column"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    with pytest.raises(loopcheck.LoopError, match="fc_ota.spice is missing"):
        loopcheck.standalone(DECK, tmp_path)


@pytest.mark.parametrize("broken, message", [
    (DECK.replace(".end\n", ""), "does not end with .end"),
    (DECK.replace("\n.ends\n.subckt helper", "\n.subckt helper"), "starts inside another"),
    (DECK.replace(".control\nop\n.endc\n", ""), "no control block"),
    (DECK.split(".subckt helper")[0].replace(".ends\n", ""), "no .ends"),
])
def test_garbled_deck_fails(broken, message, tmp_path):
    for cell in loopcheck.CELLS:
        (tmp_path / f"{cell}.spice").write_text("")
    with pytest.raises(loopcheck.LoopError, match=message):
        loopcheck.standalone(broken, tmp_path)


# PRINTED FIGURES

def test_figures_of_a_run():
    assert loopcheck.figures(printed(extra="loop_deg_at_ugf = -93\n")) == GOOD


@pytest.mark.parametrize("name", loopcheck.FIGURES)
def test_missing_figure_fails(name):
    values = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(loopcheck.LoopError, match=name):
        loopcheck.figures(printed(values))


@pytest.mark.parametrize("text", ["nan", "87.0deg", "", "8.7.0", "inf"])
def test_garbled_figure_fails(text):
    with pytest.raises(loopcheck.LoopError, match="pm_deg"):
        loopcheck.figures(printed({**GOOD, "pm_deg": text}))


def test_figure_printed_twice_fails():
    with pytest.raises(loopcheck.LoopError, match="printed 2 times"):
        loopcheck.figures(printed(extra="pm_deg = 80\n"))


def test_crossover_at_zero_fails():
    with pytest.raises(loopcheck.LoopError, match="loop_ugf_hz"):
        loopcheck.figures(printed({**GOOD, "loop_ugf_hz": 0}))


# PREDICTION

HEADER = "point,process,temp,vdd,res,swing,loop_ugf_hz,fold_pole_hz"


def prediction_file(tmp_path, rows):
    path = tmp_path / "predictions.csv"
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


ROWS = ["tt_27C_1.62V,tt,27,1.62,nom,rest,3.2e6,60e6", "tt_27C_1.98V,tt,27,1.98,nom,rest,3.4e6,70e6",
        "tt_27C_1.62V,tt,27,1.62,nom,spread,1,1", "tt_m40C_1.62V,tt,-40,1.62,nom,rest,1,1",
        "ss_27C_1.62V,ss,27,1.62,high,rest,1,1"]


def test_prediction_between_the_two_supplies(tmp_path):
    found = loopcheck.read_prediction(prediction_file(tmp_path, ROWS))
    assert found.crossover_hz == pytest.approx(3.3e6)
    assert found.pole_hz == pytest.approx(65e6)
    assert found.pm_deg == pytest.approx(90 - math.degrees(math.atan(3.3 / 65)))


@pytest.mark.parametrize("rows, message", [
    (ROWS[1:], "no row at rest for tt 27 C 1.62 V"),
    (ROWS + ROWS[:1], "appears twice"),
    ([ROWS[0].replace("3.2e6", "3.2e6x"), *ROWS[1:]], "loop_ugf_hz"),
    ([ROWS[0].replace("60e6", "nan"), *ROWS[1:]], "fold_pole_hz"),
    ([ROWS[0].replace("60e6", "-60e6"), *ROWS[1:]], "fold_pole_hz"),
    ([ROWS[0].replace(",27,", ",warm,"), *ROWS[1:]], "temp"),
    ([], "no rows"),
])
def test_garbled_prediction_fails(tmp_path, rows, message):
    with pytest.raises(loopcheck.LoopError, match=message):
        loopcheck.read_prediction(prediction_file(tmp_path, rows))


def test_prediction_without_a_loop_column_fails(tmp_path):
    path = tmp_path / "predictions.csv"
    path.write_text("point,process,temp,vdd,res,swing,ugf_hz\ntt_27C_1.62V,tt,27,1.62,nom,rest,2e7\n")
    with pytest.raises(loopcheck.LoopError, match="loop_ugf_hz fold_pole_hz"):
        loopcheck.read_prediction(path)


def test_missing_prediction_fails(tmp_path):
    with pytest.raises(loopcheck.LoopError, match="make size"):
        loopcheck.read_prediction(tmp_path / "predictions.csv")


AZ_HEADER = "point,process,temp,vdd,res,swing,az_ugf_hz,az_pm_deg"
AZ_ROWS = ["ss_m40C_1.62V,ss,-40,1.62,high,rest,9.97e6,60.01", "ss_m40C_1.62V,ss,-40,1.62,high,spread,1,1",
           "ss_m40C_1.98V,ss,-40,1.98,high,rest,1,1", "tt_m40C_1.62V,tt,-40,1.62,nom,rest,1,1"]


def autozero_file(tmp_path, rows, header=AZ_HEADER):
    path = tmp_path / "predictions.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_autozero_prediction_at_its_point(tmp_path):
    found = loopcheck.read_autozero_prediction(autozero_file(tmp_path, AZ_ROWS))
    assert (found.crossover_hz, found.pm_deg) == (9.97e6, 60.01)


@pytest.mark.parametrize("rows, message", [
    (AZ_ROWS[1:], "0 rows at rest for ss -40 C 1.62 V"),
    (AZ_ROWS + AZ_ROWS[:1], "2 rows at rest"),
    ([AZ_ROWS[0].replace(",high,", ",low,"), *AZ_ROWS[1:]], "has res low, not high"),
    ([AZ_ROWS[0].replace("60.01", "nan"), *AZ_ROWS[1:]], "az_pm_deg"),
    ([AZ_ROWS[0].replace("9.97e6", "fast"), *AZ_ROWS[1:]], "az_ugf_hz"),
    ([], "no rows"),
])
def test_garbled_autozero_prediction_fails(tmp_path, rows, message):
    with pytest.raises(loopcheck.LoopError, match=message):
        loopcheck.read_autozero_prediction(autozero_file(tmp_path, rows))


def test_prediction_without_autozero_columns_fails(tmp_path):
    path = prediction_file(tmp_path, ROWS)
    with pytest.raises(loopcheck.LoopError, match="az_ugf_hz az_pm_deg"):
        loopcheck.read_autozero_prediction(path)


def test_missing_autozero_prediction_fails(tmp_path):
    with pytest.raises(loopcheck.LoopError, match="make size"):
        loopcheck.read_autozero_prediction(tmp_path / "predictions.csv")


# COMPARISON BOUNDS

def crossover(other):
    return loopcheck.Comparison("loop_ugf_hz", 1e6, other, "inductor break", "relative", loopcheck.CROSSOVER_BOUND)


def phase(other):
    return loopcheck.Comparison("pm_deg", 80.0, other, "inductor break", "difference", loopcheck.PHASE_BOUND)


def test_crossover_just_inside_and_past_its_bound():
    assert crossover(1.249e6).holds and crossover(0.751e6).holds
    assert not crossover(1.251e6).holds and not crossover(0.749e6).holds


def test_crossover_off_by_two_fails_in_both_directions():
    assert not crossover(2e6).holds and not crossover(0.5e6).holds


def test_phase_just_inside_and_past_its_bound():
    assert phase(89.99).holds and phase(70.01).holds
    assert not phase(90.01).holds and not phase(69.99).holds


def test_phase_of_the_wrong_sign_fails():
    assert not phase(80.0 - 180.0).holds and not phase(80.0 + 180.0).holds


def test_gain_just_inside_and_past_its_bound():
    items = loopcheck.comparisons({**GOOD, "loop_gain_db": 57.0}, {**GOOD, "loop_gain_db": 57.99},
                                  loopcheck.Prediction(3.3e6, 65e6))
    assert all(item.holds for item in items)
    items = loopcheck.comparisons({**GOOD, "loop_gain_db": 57.0}, {**GOOD, "loop_gain_db": 58.01},
                                  loopcheck.Prediction(3.3e6, 65e6))
    assert [item.figure for item in items if not item.holds] == ["loop_gain_db"]


def test_nan_never_holds():
    assert not crossover(math.nan).holds and not phase(math.nan).holds


def test_prediction_past_its_bound_is_named():
    items = loopcheck.comparisons(GOOD, GOOD, loopcheck.Prediction(3.3e6 * 1.26, 65e6))
    assert [(item.figure, item.source) for item in items if not item.holds] == [("loop_ugf_hz", "prediction")]


def autozero(pm_deg, crossover_hz=10e6):
    bench = {**GOOD, "pm_deg": 59.0, "loop_ugf_hz": 10e6}
    return loopcheck.autozero_comparisons(bench, loopcheck.AutozeroPrediction(crossover_hz, pm_deg))


def test_autozero_phase_just_inside_and_past_its_bound():
    assert all(item.holds for item in autozero(61.99)) and all(item.holds for item in autozero(56.01))
    for value in (62.01, 55.99):
        assert [item.figure for item in autozero(value) if not item.holds] == ["autozero pm_deg"]


def test_autozero_crossover_off_by_two_fails_in_both_directions():
    for value in (20e6, 5e6):
        assert [item.figure for item in autozero(59.0, value) if not item.holds] == ["autozero loop_ugf_hz"]


def test_input_common_mode_just_inside_and_past_its_bound():
    assert not loopcheck.input_problems({"middlebrook": {**GOOD, "in_cm_mv": 29.9}, "inductor": {**GOOD, "in_cm_mv": -29.9}})
    assert len(loopcheck.input_problems({"middlebrook": {**GOOD, "in_cm_mv": 30.1}, "inductor": {**GOOD, "in_cm_mv": -30.1}})) == 2


# SIGN-OFF RUN FOLDERS

def run_folder(root, name, **values):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(printed({**GOOD, **values}))
    return folder


@pytest.mark.parametrize("first, second", [(86.0, 87.0), (87.0, 86.0)])
def test_summary_takes_the_least_in_either_order(tmp_path, first, second):
    run_folder(tmp_path, "tt_temp_-40_vdd_1.62", pm_deg=first, loop_ugf_hz=first * 1e5, loop_gain_db=first / 2,
               in_cm_mv=-first / 100)
    run_folder(tmp_path, "tt_temp_27_vdd_1.62", pm_deg=second, loop_ugf_hz=second * 1e5, loop_gain_db=second / 2,
               in_cm_mv=second / 100)
    run_folder(tmp_path, "ss_temp_125_vdd_1.98", pm_deg=60.0)
    summary = loopcheck.corner_summary(tmp_path)
    where = "-40 C 1.62 V" if first < second else "27 C 1.62 V"
    assert summary["tt"]["pm_deg"] == loopcheck.Least(86.0, where)
    assert summary["tt"]["loop_ugf_hz"] == loopcheck.Least(86.0e5, where)
    assert summary["tt"]["loop_gain_db"] == loopcheck.Least(43.0, where)
    assert summary["tt"]["count"] == 2 and summary["ss"]["pm_deg"].value == 60.0
    largest = summary["tt"]["in_cm_mv"]
    assert abs(largest.value) == pytest.approx(0.87)
    assert largest.where == ("-40 C 1.62 V" if first > second else "27 C 1.62 V")
    table = loopcheck.summary_text(summary)
    assert table.index("| tt |") < table.index("| ss |")


def test_summary_of_a_gated_run_fails(tmp_path):
    folder = run_folder(tmp_path, "tt_temp_27_vdd_1.62")
    (folder / "run.log").write_text("in_cm_mv = 31.0\nac_loop: the operating point is off its servos\n")
    with pytest.raises(loopcheck.LoopError, match="loop_gain_db"):
        loopcheck.corner_summary(tmp_path)


def test_summary_without_a_log_fails(tmp_path):
    (tmp_path / "tt_temp_27_vdd_1.62").mkdir()
    with pytest.raises(loopcheck.LoopError, match="run.log is missing"):
        loopcheck.corner_summary(tmp_path)


def test_summary_of_a_strange_folder_fails(tmp_path):
    run_folder(tmp_path, "tt_27C")
    with pytest.raises(loopcheck.LoopError, match="not a run folder"):
        loopcheck.corner_summary(tmp_path)


def test_summary_of_nothing_fails(tmp_path):
    with pytest.raises(loopcheck.LoopError, match="no run folders"):
        loopcheck.corner_summary(tmp_path)
    with pytest.raises(loopcheck.LoopError, match="no run folders"):
        loopcheck.corner_summary(tmp_path / "absent")


# THE BENCH'S OWN GATES (ngspice at tt, 27 C, 1.8 V)

@pytest.fixture(scope="module")
def bench_deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    path = schematic.bench_netlist(DRAWN / "benches" / "ac_loop.sch", folder / "decks", rundir=folder / "xschem")
    return path.read_text()


SHIFTS = {
    # summing nodes held this far above vcm
    "in_cm": [("V = v(vcm) - 0.5 * v(dfil)", "V = v(vcm) + {shift} - 0.5 * v(dfil)"),
              ("V = v(vcm) + 0.5 * v(dfil)", "V = v(vcm) + {shift} + 0.5 * v(dfil)")],
    # outputs servoed this far above vcm, and this far apart
    "out_cm": [("V = (v(outp) + v(outn)) / 2 - v(vcm)", "V = (v(outp) + v(outn)) / 2 - v(vcm) - {shift}")],
    "out_diff": [("10 * (v(outp) - v(outn))", "10 * (v(outp) - v(outn) - {shift})")],
}


def shifted(deck, kind, shift):
    for old, new in SHIFTS[kind]:
        assert deck.count(old) == 1
        deck = deck.replace(old, new.format(shift=shift))
    return deck


@pytest.mark.parametrize("kind, shift, gated", [
    ("in_cm", 0.0295, False), ("in_cm", 0.0305, True), ("in_cm", -0.0305, True),
    ("out_cm", 0.0009, False), ("out_cm", 0.0011, True),
    ("out_diff", -0.0009, False), ("out_diff", -0.0011, True),
])
def test_gate_just_inside_and_past_its_bound(bench_deck, tmp_path, kind, shift, gated):
    output = spice.run_deck(loopcheck.standalone(shifted(bench_deck, kind, shift), NETLISTS), tmp_path / "run")
    values = spice.parse_values(output, ["in_cm_mv", "out_cm_mv", "out_diff_mv"])
    assert values[f"{kind}_mv"] == pytest.approx(shift * 1000, abs=0.02)
    if gated:
        assert "pm_deg" not in output and "no loop figure is printed" in output
        with pytest.raises(loopcheck.LoopError):
            loopcheck.figures(output)
    else:
        assert loopcheck.figures(output)["pm_deg"] > 55


# REVIEW CASE D2

def test_plain_resistor_servo_reads_the_loop_gain_low(bench_deck, tmp_path):
    # Without its 1e13 H the 1 Gohm takes the summing nodes over from Cs and Cf at 1 Hz.
    plain, count = re.subn(r"^(lsum_[pn] sum[pn] \S+) 1e13 ", r"\1 0 ", bench_deck, flags=re.MULTILINE)
    assert count == 2
    held = loopcheck.figures(spice.run_deck(loopcheck.standalone(bench_deck, NETLISTS), tmp_path / "held"))
    shunted = loopcheck.figures(spice.run_deck(loopcheck.standalone(plain, NETLISTS), tmp_path / "plain"))
    assert held["loop_gain_db"] > 50
    assert shunted["loop_gain_db"] < held["loop_gain_db"] - 40
    assert shunted["loop_ugf_hz"] == pytest.approx(held["loop_ugf_hz"], rel=0.01)
