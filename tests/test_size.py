import csv
import re
import shutil
import math
import tomllib

import numpy as np
import pytest

from nascol import cgm_bias, cli, cmfb_sizing, design as cells, ic, size, spec, tables

TABLES = tables.DEFAULT_FOLDER
# The search's own behaviour is tested on a small design file: five IC points, twelve survivors and three
# grid points. The default file's full search runs once, in CI's size step, which checks its choice.
SMALL = spec.ROOT / "tests" / "cases" / "sizing" / "small.toml"


def design_with(tmp_path, *changes, name="column.toml", source=SMALL):
    text = source.read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return spec.load(path)


# CHOICE

def test_choose_takes_the_least_current_in_either_order():
    assert size.choose(["a", "b"], [30.0, 25.0], [1.0, 9.0]) == 1
    assert size.choose(["b", "a"], [25.0, 30.0], [9.0, 1.0]) == 0


def test_choose_takes_the_smaller_core_among_equal_currents():
    assert size.choose(["a", "b"], [25.0, 25.2], [9.0, 1.0]) == 1
    assert size.choose(["b", "a"], [25.2, 25.0], [1.0, 9.0]) == 0


def test_choose_band_ends_at_one_percent():
    inside, outside = 25.0 * 1.0099, 25.0 * 1.0101
    assert size.choose(["a", "b"], [25.0, inside], [9.0, 1.0]) == 1
    assert size.choose(["a", "b"], [25.0, outside], [9.0, 1.0]) == 0


@pytest.mark.parametrize("currents", [[25.0, math.nan], [25.0, 0.0], [math.inf, 25.0]])
def test_choose_refuses_a_garbled_current(currents):
    with pytest.raises(size.SizingError):
        size.choose(["a", "b"], currents, [1.0, 1.0])


def test_choose_refuses_an_empty_list():
    with pytest.raises(size.SizingError):
        size.choose([], [], [])


def test_front_keeps_what_nothing_dominates():
    objectives = [[1, 5], [2, 2], [3, 3], [5, 1]]
    assert size.front(objectives) == [0, 1, 3]
    assert size.front(objectives[::-1]) == [0, 2, 3]


def test_thin_keeps_the_smallest():
    areas = [5.0, 1.0, 3.0, 4.0, 2.0]
    kept = size.thin(range(5), areas, 3)
    assert len(kept) == 3 and 1 in kept and 0 in kept


def test_source_current_lies_above_the_ratio():
    assert size.source_current(7.5e-6) == pytest.approx(10e-6)
    assert size.source_current(10e-6) == pytest.approx(13.75e-6)  # 12.5 uA would sit exactly on the ratio


# CAPS

def test_counter_fails_just_past_its_limit():
    counter = size.Counter(100)
    counter.solved(100)
    with pytest.raises(size.SizingError, match="101 solves exceed the limit of 100"):
        counter.solved(1)


RB = cgm_bias.Resistor((cgm_bias.Segment("generic_nd", 200.0, 1.0),))


def bias(number):
    return size.Bias(RB, 0.0, float(number), 1.0, 7.5e-6, 10e-6)


def test_passes_settle_at_their_cap():
    def step(current, number):
        return bias(min(number + 1, 3)), number, False

    value, settled, passes = size.settle_passes(bias(1), step, 3)
    assert (passes, settled, value) == (3, bias(3), 3)


def test_passes_fail_just_past_their_cap():
    def step(current, number):
        return bias(min(number + 1, 3)), number, False

    with pytest.raises(size.SizingError, match="changed at each of 2 passes"):
        size.settle_passes(bias(1), step, 2)


def test_passes_end_when_the_choice_holds_on_its_own_bias():
    def step(current, number):
        return bias(current.vcp_length + 1), number, number == 2

    value, settled, passes = size.settle_passes(bias(1), step, 5)
    assert (passes, settled, value) == (2, bias(3), 2)


def test_passes_that_repeat_fail_naming_the_sizes():
    def step(current, number):
        return bias(2 if current.vcp_length == 1.0 else 1), number, False

    with pytest.raises(size.SizingError, match="vcp diode L 1 um, vcn diode L 1 um, .* came back at pass 2"):
        size.settle_passes(bias(1), step, 5)


# CANDIDATES

def test_candidates_are_whole_fingers_with_their_own_coefficient():
    design = spec.load()
    technology = ic.Technology(TABLES)
    found = size.candidates("source", 10e-6, design, technology)
    assert found and all(1 <= item.fingers <= size.FINGER_CAP for item in found)
    assert all(item.length >= 1.0 for item in found)
    for item in found[:5]:
        _, i0 = technology.at(item.device, "tt", 27.0, item.length, 0.0)
        assert item.coefficient == pytest.approx(10e-6 / (i0 * item.width / item.length))


# WHOLE RUNS

@pytest.fixture(scope="module")
def setting(built):
    return built, ic.Technology(TABLES), cgm_bias.kit_resistance(TABLES)


@pytest.fixture(scope="module")
def default(setting, tmp_path_factory):
    design = spec.load(SMALL)
    table, technology, resistance = setting
    engine = size.Engine(table, design.grid)
    outcome = size.run(design, table, technology, resistance, say=lambda line: None, engine=engine,
                       runs=tmp_path_factory.mktemp("switches"))
    return design, outcome, engine


def run(setting, engine, design, runs):
    table, technology, resistance = setting
    return size.run(design, table, technology, resistance, say=lambda line: None, engine=engine, runs=runs)


def test_small_design_file_is_the_default_with_a_smaller_search():
    small, default = spec.load(SMALL), spec.load()
    assert (small.ic_points, small.survivors) == (5, 12)
    assert [str(point) for point in small.grid] == ["ss 125 C 1.62 V", "ff 125 C 1.98 V", "fs 125 C 1.62 V"]
    assert small.partial_grid and not default.partial_grid
    assert small.targets == default.targets and small.cs == default.cs and small.load == default.load
    assert 'at all of its points (search.grid = "all"' in size.grid_text(default)
    assert "at only 3 of its points" in size.grid_text(small)


def test_chosen_core_meets_every_target(default):
    design, outcome, _ = default
    figures = outcome.figures
    assert figures["gain_swing_db"].min() >= design.targets["gain"] + design.gain_allowance
    assert figures["settling_us"].max() <= design.targets["settling"] * 1e6
    assert figures["offset_mv"].max() <= design.targets["offset"] * 1e3
    assert figures["margin_mv"].min() >= design.margin * 1e3
    assert figures["idd_ua"].max() <= design.limits["supply_current"].high
    assert outcome.counter.solves <= design.solve_limit
    assert outcome.solved <= design.survivors
    assert set(outcome.binding) == set(size.ROLES)


def test_outputs_name_every_device_and_point(default, tmp_path):
    design, outcome, _ = default
    size.write_outputs(outcome, design, tmp_path / "sizing", tmp_path / "sizing.md", tmp_path / "plot" / "p.svg",
                       "on commit 0123abc")
    sizes = tomllib.loads((tmp_path / "sizing" / "sizes.toml").read_text())
    assert [item["name"] for item in sizes["device"]] == [f"M{index}" for index in range(11)]
    assert {item["name"] for item in sizes["bias"]} >= {"MN1", "MN2", "MB9", "RB1"}
    assert (sizes["column"]["cs_units"], sizes["column"]["cf_units"]) == (4, 1)
    assert {item["name"] for item in sizes["column_device"]} == {"CSP1", "CSP2", "CSP3", "CSP4", "CFP1", "CSN1", "CSN2",
                                                                 "CSN3", "CSN4", "CFN1", "MNP", "MPP", "MNN", "MPN"}
    rows = list(csv.DictReader(open(tmp_path / "sizing" / "predictions.csv")))
    assert len(rows) == 2 * len(design.grid)
    assert {row["swing"] for row in rows} == {"rest", "spread"}
    assert all(float(row["fold_pole_hz"]) > float(row["loop_ugf_hz"]) > 0 for row in rows)
    text = (tmp_path / "sizing.md").read_text()
    assert size.COMMAND in text and "p.svg" in text and "The run, on commit 0123abc, screened" in text
    assert "sized at only 3 of its points" in text and 'search.grid = "all"' not in text
    assert "## Column slice" in text and "| autozero (MNP/MPP, MNN/MPN) |" in text
    assert (tmp_path / "sizing" / "netlist" / "fc_ota.spice").is_file()
    assert (tmp_path / "sizing" / "netlist" / "cds_column.spice").is_file()


def test_settling_target_of_two_microseconds_is_looser_than_its_row(tmp_path):
    # The design file may not ease a row: 2 us lies above the settling row's 1 us, so the file is refused.
    with pytest.raises(spec.SpecError, match="targets.settling = 2 us is looser than the settling row"):
        design_with(tmp_path, 'settling = "0.5 us"', 'settling = "2 us"', source=spec.DEFAULT)


def test_slower_settling_target_takes_less_current(setting, default, tmp_path):
    from nascol import layoutcheck, schematic
    from nascol.layout import fc_ota as layout

    _, outcome, engine = default
    slow = design_with(tmp_path, 'settling = "0.5 us"', 'settling = "1 us"')
    relaxed = run(setting, engine, slow, tmp_path / "switches")
    assert relaxed.figures["idd_ua"].max() < outcome.figures["idd_ua"].max()
    assert relaxed.figures["settling_us"].max() <= 1.0

    # the new core goes into copies of the drawn schematics and through the layout and its check
    assert relaxed.core != outcome.core
    folder = drawn_copy(tmp_path)
    assert {"fc_ota", "cgm_bias"} <= set(size.write_schematics(relaxed, folder)) <= {"fc_ota", "cgm_bias", "cds_column"}
    netlist = schematic.netlist(folder / "fc_ota.sch", tmp_path / "netlist")
    gds = layout.build(netlist, tmp_path / "build")
    assert layoutcheck.check(gds, "fc_ota").passed


GAIN_OF_TWO = ("gain = 4  # Cs / Cf", "gain = 2  # Cs / Cf", 'pedestal = "125 mV"', 'pedestal = "250 mV"')


@pytest.fixture(scope="module")
def gain_of_two(setting, default, tmp_path_factory):
    # The larger feedback factor asks more of the common-mode loop, whose speed is eased here so that the CMFB
    # fits the same allowance; test_cmfb_beyond_its_allowance_stops_the_sizing keeps the full speed.
    _, _, engine = default
    folder = tmp_path_factory.mktemp("gain_of_two")
    design = design_with(folder, *GAIN_OF_TWO, "speed = 1 ", "speed = 0.6 ")
    return design, run(setting, engine, design, folder / "switches")


def test_gain_of_two_gives_new_capacitors(gain_of_two, tmp_path):
    # the pedestal brings the output to minus half the step, so it doubles with half the gain
    design, found = gain_of_two
    assert design.cs == pytest.approx(200e-15)
    sizes = tomllib.loads(size.sizes_text(found, design))
    assert sizes["capacitors"]["cs_ff"] == pytest.approx(200)
    assert (sizes["column"]["cs_units"], sizes["column"]["cf_units"]) == (2, 1)
    assert found.figures["gain_swing_db"].min() >= design.targets["gain"] + design.gain_allowance

    # cds_column is drawn with four units of Cs on each side, so its sized copy is refused
    with pytest.raises(cgm_bias.SchematicError, match=r"CSP3 is drawn but the sizing does not size it \(CSP is drawn "
                                                      r"with 4 units and sized with 2 units, so the capacitor must be redrawn"):
        size.write_outputs(found, design, tmp_path / "sizing", tmp_path / "sizing.md", tmp_path / "p.svg")


def test_cmfb_beyond_its_allowance_stops_the_sizing(gain_of_two, tmp_path):
    # The run's last stage on the gain-of-two core at the full common-mode speed. No stage before it reads the
    # speed, so a run at full speed reaches the same core. The figures carry the eased CMFB's capacitors, which
    # are load only and move none of the DC figures (beta, gm, Cgg, vbcm) that the CMFB is sized from.
    _, found = gain_of_two
    design = design_with(tmp_path, *GAIN_OF_TWO)
    with pytest.raises(cmfb_sizing.CmfbError, match=r"puts 1\d\d.\d fF on each output, more than the 100 fF"):
        cmfb_sizing.size(design, design.grid, found.figures, tmp_path / "switches", say=lambda line: None)


def test_unreachable_settling_stops_naming_row_and_point(setting, default, tmp_path):
    _, _, engine = default
    design = design_with(tmp_path, 'settling = "0.5 us"', 'settling = "20 ns"')
    with pytest.raises(size.SizingError) as caught:
        run(setting, engine, design, tmp_path / "switches")
    message = str(caught.value)
    assert message.startswith("settling:")
    assert any(str(point) in message for point in design.grid)


def test_unreachable_design_writes_nothing(built, tmp_path, capsys, monkeypatch):
    # the command line's run on the session's loaded tables, which take longer to load than the run takes
    monkeypatch.setattr(cli.lookup, "Tables", lambda folder: built)
    text = SMALL.read_text().replace('settling = "0.5 us"', 'settling = "20 ns"')
    path = tmp_path / "column.toml"
    path.write_text(text)
    out = tmp_path / "out"
    code = cli.main(["size", str(path), "--tables", str(TABLES), "--out", str(out), "--doc", str(tmp_path / "doc.md"),
                     "--plot", str(tmp_path / "plot.svg")])
    assert code == 1
    assert "settling:" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "doc.md").exists() and not (tmp_path / "plot.svg").exists()


def test_solve_limit_stops_a_run(setting, default, tmp_path):
    _, outcome, engine = default
    # one solve fewer than the small design's run takes
    limit = outcome.counter.solves - 1
    design = design_with(tmp_path, "solve_limit = 80000", f"solve_limit = {limit}")
    with pytest.raises(size.SizingError, match=f"exceed the limit of {limit}"):
        run(setting, engine, design, tmp_path / "switches")


@pytest.mark.parametrize("text", ["[column\ngain = 4\n", ""])
def test_garbled_design_file_fails(tmp_path, capsys, text):
    path = tmp_path / "column.toml"
    path.write_text(text)
    assert cli.main(["size", str(path), "--out", str(tmp_path / "out")]) == 1
    assert str(path.name) in capsys.readouterr().err


def test_missing_design_file_fails(tmp_path, capsys):
    assert cli.main(["size", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "none.toml" in capsys.readouterr().err


def test_nearest_miss_names_row_and_point():
    points = spec.load().grid
    figures = {"gain_swing_db": [[71.0, 69.5]], "settling_us": [[0.4, 0.4]], "offset_mv": [[0.5, 0.5]],
               "idd_ua": [[20.0, 20.0]], "margin_mv": [[60.0, 60.0]], "ip_itail": [[1.3, 1.3]],
               "margin_M7_rest_mv": [[60.0, 60.0]]}
    figures = {name: np.array(value) for name, value in figures.items()}
    result = size.Result(["core"], figures, np.zeros((1, 2), dtype=bool), np.full((1, 2), "", dtype=object))
    message = size.nearest_miss(result, spec.load(), spec.load().limits, points)
    assert message.startswith("gain: no core holds every target")
    assert f"gain over the swing 69.5 dB against 71 dB at {points[1]}" in message


# SCHEMATICS

DRAWN = spec.ROOT / "xschem"
VALUE = re.compile(r"(?<=\s)(W|L|nf)=[^\s\"{}]+")


def drawn_copy(tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name in ("fc_ota.sch", "fc_ota.sym", "cgm_bias.sch", "cgm_bias.sym", "cds_column.sch", "cds_column.sym"):
        shutil.copy(DRAWN / name, folder / name)
    return folder


def test_written_schematics_read_back_and_keep_every_other_record(default, tmp_path):
    from nascol import fc_ota, schematic

    _, outcome, _ = default
    folder = drawn_copy(tmp_path)
    assert set(size.write_schematics(outcome, folder)) <= {"fc_ota", "cgm_bias", "cds_column"}
    for cell in ("fc_ota", "cgm_bias", "cds_column"):
        before, after = (DRAWN / f"{cell}.sch").read_text(), (folder / f"{cell}.sch").read_text()
        assert VALUE.sub("", before) == VALUE.sub("", after)
    netlists = tmp_path / "netlist"
    schematic.netlist(folder / "fc_ota.sch", netlists)
    schematic.netlist(folder / "cgm_bias.sch", netlists)
    column = {device.name: device for device in schematic.check_netlist(
        schematic.netlist(folder / "cds_column.sch", netlists).read_text(), "cds_column", cells.COLUMN_PORTS)}
    for name, item in outcome.column.items().items():
        assert (float(column[f"X{name}"].params["W"]), float(column[f"X{name}"].params["L"])) == (item.width, item.length)
    assert fc_ota.sizes_from_netlist(netlists / "fc_ota.spice") == outcome.core.sizes()
    assert cgm_bias.sizing_from_netlist(netlists / "cgm_bias.spice") == outcome.sizing
    assert size.write_schematics(outcome, folder) == []


def test_writer_refuses_a_device_it_cannot_find(default, tmp_path):
    from nascol import schematic

    _, outcome, _ = default
    folder = drawn_copy(tmp_path)
    text = (folder / "fc_ota.sch").read_text()
    record = next(record for record in schematic.read_records(text)
                  if record.tag == "C" and schematic.attribute(record.blocks[1], "name") == "M7")
    start = text.rfind("\n", 0, record.spans[0][0]) + 1
    end = text.index("\n", record.spans[1][1]) + 1
    (folder / "fc_ota.sch").write_text(text[:start] + text[end:])
    with pytest.raises(cgm_bias.SchematicError, match="the sizing has M7, which is not drawn"):
        size.write_schematics(outcome, folder)
    assert (folder / "fc_ota.sch").read_text() == text[:start] + text[end:]
