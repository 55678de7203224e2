import pytest

from nascol import pvt, spec

DEFAULT_TEXT = spec.DEFAULT.read_text()

CORNERS = '''
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
'''
ROWS = {
    "gain": 'name = "gain"\nfigure = "ac_open.gain_db"\nmin = 60\nunit = "dB"\nat = {temp = [-40, 125], vdd = 1.62}\n',
    "settling": 'name = "settling"\nfigure = "settle.t_settle_us"\nmax = 1.0\nunit = "us"\n',
    "offset": 'name = "offset"\nfigure = "offset.vos_mv"\nmax = 2.0\nunit = "mV"\n',
    "supply_current": 'name = "supply_current"\nfigure = "idd.idd_ua"\nmax = 45\nunit = "uA"\n',
    "phase_margin_autozero": 'name = "phase_margin_autozero"\nfigure = "ac_loop_az.pm_deg"\nmin = 55\nunit = "deg"\n',
}


def changed(old, new, text=DEFAULT_TEXT):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def write(tmp_path, text, name="column.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def limits_text(rows=ROWS, corners=CORNERS):
    return corners + "".join(f"\n[[spec]]\n{row}" for row in rows.values())


def refusal(tmp_path, text, limits=None):
    path = write(tmp_path, text)
    limits = spec.LIMITS if limits is None else write(tmp_path, limits, "limits.toml")
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path, limits)
    return str(caught.value)


# DEFAULT DESIGN

def test_default_capacitors_and_swing():
    design = spec.load()
    assert design.cs == pytest.approx(400e-15, rel=1e-12)
    assert design.cf == pytest.approx(100e-15, rel=1e-12)
    assert design.swing == pytest.approx(0.25, rel=1e-12)


def test_default_values_in_si_units():
    design = spec.load()
    assert design.load == pytest.approx(500e-15, rel=1e-12)
    assert design.wiring == pytest.approx(42e-15, rel=1e-12)
    assert design.non_overlap == pytest.approx(10e-9, rel=1e-12)
    assert design.amplify == pytest.approx(2.5e-6, rel=1e-12)
    assert design.margin == pytest.approx(0.05, rel=1e-12)
    assert design.targets == pytest.approx({"gain": 70.0, "settling": 0.5e-6, "offset": 1e-3,
                                            "phase_margin_autozero": 60.0}, rel=1e-12)
    assert design.fingers == {"nfet_01v8": 2.0, "pfet_01v8": 4.0}
    assert (design.pair_shortest, design.shortest) == (0.5, 1.0)
    assert (design.cf_units, design.refresh_cycles, design.ic_points, design.solve_limit) == (1, 10, 9, 80000)
    assert design.refresh_phase == pytest.approx(200e-9, rel=1e-12)
    assert (design.cmfb_start, design.cmfb_residual, design.cmfb_speed) == (pytest.approx(0.2), pytest.approx(5e-3), 1.0)


def test_default_limits_come_from_the_locked_file():
    limits = spec.load().limits
    assert limits["gain"] == spec.Limit("gain", "ac_open.gain_db", "dB", 60.0, None)
    assert limits["settling_step"].low == 0.98 and limits["settling_step"].high == 1.02
    assert "pitch" in limits


def test_default_grid():
    grid = spec.load().grid
    assert len(grid) == 30
    assert grid[0] == pvt.block_corner("tt", -40.0, 1.62, "nom", "nom")
    assert grid[0].name == "tt_m40C_1.62V" and str(grid[0]) == "tt -40 C 1.62 V"
    assert [str(point) for point in grid[1:3]] == ["tt -40 C 1.98 V", "tt 27 C 1.62 V"]
    assert [point.process for point in grid[::6]] == ["tt", "ss", "ff", "sf", "fs"]
    assert {(point.res, point.cap) for point in grid if point.process == "ss"} == {("high", "high")}
    assert {(point.res, point.cap) for point in grid if point.process == "ff"} == {("low", "low")}
    assert {(point.res, point.cap) for point in grid if point.process == "sf"} == {("nom", "nom")}


def test_small_limits_file_gives_its_own_grid(tmp_path):
    design = spec.load(write(tmp_path, DEFAULT_TEXT), write(tmp_path, limits_text(), "limits.toml"))
    assert [point.name for point in design.grid] == ["tt_m40C_1.62V", "tt_125C_1.62V", "ss_m40C_1.62V", "ss_125C_1.62V"]


def test_search_on_some_points_keeps_the_grids_order(tmp_path):
    text = changed('grid = "all"', 'grid = ["fs 125 C 1.62 V", "ss 125 C 1.62 V"]')
    design = spec.load(write(tmp_path, text))
    assert [str(point) for point in design.grid] == ["ss 125 C 1.62 V", "fs 125 C 1.62 V"]
    assert design.partial_grid
    assert design.grid[0] == spec.load().grid[10]


def test_search_on_the_whole_grid():
    design = spec.load()
    assert len(design.grid) == 30 and not design.partial_grid


# DESIGN FILE REFUSALS

def test_missing_key(tmp_path):
    message = refusal(tmp_path, changed('load = "500 fF"', ""))
    assert message.startswith(str(tmp_path / "column.toml")) and "column.load is missing" in message


def test_unknown_key(tmp_path):
    message = refusal(tmp_path, changed('load = "500 fF"', 'load = "500 fF"\nlod = "500 fF"'))
    assert "column.lod is not a key of the design file" in message


def test_misspelt_key_is_named(tmp_path):
    assert "column.lod is not a key" in refusal(tmp_path, changed('load = "500 fF"', 'lod = "500 fF"'))


def test_unknown_section(tmp_path):
    assert "layout is not a section" in refusal(tmp_path, DEFAULT_TEXT + '\n[layout]\npitch = "20 um"\n')


def test_missing_section(tmp_path):
    text = DEFAULT_TEXT.split("[cmfb]")[0] + "[targets]" + DEFAULT_TEXT.split("[targets]")[1]
    assert "[cmfb] is missing" in refusal(tmp_path, text)


def test_unknown_unit(tmp_path):
    message = refusal(tmp_path, changed('load = "500 fF"', 'load = "500 fFF"'))
    assert 'column.load: unit "fFF" is not one of fF, pF' in message


def test_unit_of_the_wrong_dimension(tmp_path):
    message = refusal(tmp_path, changed('amplify = "2.5 us"', 'amplify = "2.5 mV"'))
    assert 'timing.amplify: unit "mV" is not one of ns, us, ms' in message


@pytest.mark.parametrize("old, new, key", [
    ('load = "500 fF"', "load = 500e-15", "column.load"),
    ('load = "500 fF"', 'load = "fF"', "column.load"),
    ('load = "500 fF"', 'load = "inf fF"', "column.load"),
    ('load = "500 fF"', 'load = "1e400 fF"', "column.load"),
    ('load = "500 fF"', 'load = "1e9999999 fF"', "column.load"),
    ('load = "500 fF"', 'load = "1e-400 fF"', "column.load"),
    ('load = "500 fF"', 'load = "0 fF"', "column.load"),
    ('load = "500 fF"', 'load = "-500 fF"', "column.load"),
    ("gain = 4", 'gain = "4"', "column.gain"),
    ("gain = 4", "gain = true", "column.gain = true"),
    ("gain = 4", "gain = nan", "column.gain"),
    ("gain = 4", "gain = 1" + "0" * 400, "column.gain"),
    ("gain = 4", "gain = 0", "column.gain"),
    ("cf_units = 1", "cf_units = 1.0", "column.cf_units"),
    ("refresh_cycles = 10", "refresh_cycles = 0", "timing.refresh_cycles"),
    ("passes = 5", "passes = -5", "search.passes"),
    ('residual = "5 mV"', 'residual = "200 mV"', "cmfb.residual"),
    ('residual = "5 mV"', 'residual = "5 us"', "cmfb.residual"),
    ("speed = 1 ", "speed = 0 ", "cmfb.speed"),
    ("cf_units = 1", "cf_units = 1" + "0" * 400, "column.cf_units"),
])
def test_value_of_the_wrong_kind(tmp_path, old, new, key):
    assert key in refusal(tmp_path, changed(old, new))


def test_zero_wiring_is_allowed(tmp_path):
    design = spec.load(write(tmp_path, changed('wiring = "42 fF"', 'wiring = "0 fF"')))
    assert design.wiring == 0.0


def test_garbled_file(tmp_path):
    message = refusal(tmp_path, DEFAULT_TEXT.replace("[timing]", "[timing"))
    assert message.startswith(str(tmp_path / "column.toml")) and "not valid TOML" in message


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="the file is missing") as caught:
        spec.load(tmp_path / "absent.toml")
    assert str(tmp_path / "absent.toml") in str(caught.value)


def test_missing_limits_file(tmp_path):
    with pytest.raises(spec.SpecError, match="the file is missing") as caught:
        spec.load(spec.DEFAULT, tmp_path / "absent.toml")
    assert str(tmp_path / "absent.toml") in str(caught.value)


# TARGETS AGAINST THE LOCKED ROWS

@pytest.mark.parametrize("old, new, row", [
    ('gain = "70 dB"', 'gain = "59.99 dB"', "gain row's min of 60 dB"),
    ('settling = "0.5 us"', 'settling = "1.001 us"', "settling row's max of 1 us"),
    ('settling = "0.5 us"', 'settling = "1001 ns"', "settling row's max of 1 us"),
    ('offset = "1 mV"', 'offset = "2.001 mV"', "offset row's max of 2 mV"),
    ('offset = "1 mV"', 'offset = "2001 uV"', "offset row's max of 2 mV"),
    ('phase_margin_autozero = "60 deg"', 'phase_margin_autozero = "54.99 deg"', "phase_margin_autozero row's min of 55 deg"),
])
def test_target_just_past_its_row(tmp_path, old, new, row):
    message = refusal(tmp_path, changed(old, new))
    assert f"targets.{new.split(' = ')[0]} = {new.split(' = ')[1][1:-1]} is looser than the {row}" in message


@pytest.mark.parametrize("old, new", [
    ('gain = "70 dB"', 'gain = "60 dB"'),
    ('settling = "0.5 us"', 'settling = "1 us"'),
    ('settling = "0.5 us"', 'settling = "1000 ns"'),
    ('offset = "1 mV"', 'offset = "2 mV"'),
    ('offset = "1 mV"', 'offset = "2000 uV"'),
    ('phase_margin_autozero = "60 deg"', 'phase_margin_autozero = "55 deg"'),
])
def test_target_exactly_at_its_row(tmp_path, old, new):
    spec.load(write(tmp_path, changed(old, new)))


def test_target_against_a_row_of_another_unit(tmp_path):
    rows = dict(ROWS, settling=ROWS["settling"].replace('"us"', '"mV"'))
    message = refusal(tmp_path, DEFAULT_TEXT, limits_text(rows))
    assert message.startswith(str(tmp_path / "limits.toml")) and "settling row's unit" in message


def test_phase_margin_target_in_another_unit_fails(tmp_path):
    message = refusal(tmp_path, changed('phase_margin_autozero = "60 deg"', 'phase_margin_autozero = "60 dB"'))
    assert 'targets.phase_margin_autozero: unit "dB" is not one of deg' in message


def test_missing_phase_margin_target_fails(tmp_path):
    message = refusal(tmp_path, changed('phase_margin_autozero = "60 deg"', ""))
    assert "targets.phase_margin_autozero is missing" in message


def test_limits_without_the_autozero_row_fail(tmp_path):
    rows = {name: row for name, row in ROWS.items() if name != "phase_margin_autozero"}
    assert "the phase_margin_autozero row is missing" in refusal(tmp_path, DEFAULT_TEXT, limits_text(rows))


# DESIGN CHECKS

def test_gain_of_two(tmp_path):
    text = changed("gain = 4", "gain = 2", changed('pedestal = "125 mV"', 'pedestal = "250 mV"'))
    design = spec.load(write(tmp_path, text))
    assert design.cs == pytest.approx(200e-15, rel=1e-12)


def test_gain_that_is_no_whole_number_of_units(tmp_path):
    text = changed("gain = 4", "gain = 2.5", changed('pedestal = "125 mV"', 'pedestal = "200 mV"'))
    assert "column.gain" in refusal(tmp_path, text)


@pytest.mark.parametrize("old, new, key", [
    ('nfet_finger = "2 um"', 'nfet_finger = "3 um"', "devices.nfet_finger"),
    ('pfet_finger = "4 um"', 'pfet_finger = "2 um"', "devices.pfet_finger"),
])
def test_finger_that_differs_from_the_tables(tmp_path, old, new, key):
    assert key in refusal(tmp_path, changed(old, new))


def test_finger_in_another_unit(tmp_path):
    design = spec.load(write(tmp_path, changed('nfet_finger = "2 um"', 'nfet_finger = "2000 nm"')))
    assert design.fingers["nfet_01v8"] == 2.0


@pytest.mark.parametrize("pedestal", ["124 mV", "126 mV", "125.0003 mV", "124.9997 mV"])
def test_pedestal_that_disagrees_with_the_step(tmp_path, pedestal):
    assert "column.pedestal" in refusal(tmp_path, changed('pedestal = "125 mV"', f'pedestal = "{pedestal}"'))


@pytest.mark.parametrize("pedestal", ["125.0002 mV", "124.9998 mV", "0.125 V"])
def test_pedestal_within_a_microvolt(tmp_path, pedestal):
    spec.load(write(tmp_path, changed('pedestal = "125 mV"', f'pedestal = "{pedestal}"')))


@pytest.mark.parametrize("old, new, key", [
    ("ic_low = 0.1", "ic_low = 10", "search.ic_low"),
    ("ic_points = 9", "ic_points = 1", "search.ic_points"),
    ('shortest = "1 um"', 'shortest = "10 um"', "search.shortest"),
    ('pair_shortest = "0.5 um"', 'pair_shortest = "0.1 um"', "search.pair_shortest"),
])
def test_search_that_the_tables_cannot_serve(tmp_path, old, new, key):
    assert key in refusal(tmp_path, changed(old, new))


# LIMITS FILE REFUSALS

@pytest.mark.parametrize("row", sorted(ROWS))
def test_limits_without_a_needed_row(tmp_path, row):
    rows = {name: text for name, text in ROWS.items() if name != row}
    message = refusal(tmp_path, DEFAULT_TEXT, limits_text(rows))
    assert message.startswith(str(tmp_path / "limits.toml")) and f"the {row} row is missing" in message


def test_limits_without_corners(tmp_path):
    assert "no [[corner]]" in refusal(tmp_path, DEFAULT_TEXT, limits_text(corners=""))


def test_limits_with_an_unknown_process(tmp_path):
    message = refusal(tmp_path, DEFAULT_TEXT, limits_text(corners=CORNERS.replace('process = "ss"', 'process = "nokit"')))
    assert "corner 2" in message


def test_gain_row_without_conditions(tmp_path):
    rows = dict(ROWS, gain=ROWS["gain"].split("at = ")[0])
    assert "the gain row has no at" in refusal(tmp_path, DEFAULT_TEXT, limits_text(rows))


def test_garbled_limits_file(tmp_path):
    message = refusal(tmp_path, DEFAULT_TEXT, limits_text().replace("[[spec]]", "[[spec]", 1))
    assert message.startswith(str(tmp_path / "limits.toml")) and "not valid TOML" in message


# TIMING

@pytest.mark.parametrize("amplify, fails", [("1.5 us", False), ("1.49 us", True)])
def test_amplify_must_hold_the_step_and_its_settling(tmp_path, amplify, fails):
    path = write(tmp_path, changed('amplify = "2.5 us"', f'amplify = "{amplify}"'))
    if fails:
        with pytest.raises(spec.SpecError, match="timing.amplify = 1.49 us ends before the step settles"):
            spec.load(path)
    else:
        assert spec.load(path).amplify == pytest.approx(1.5e-6)


@pytest.mark.parametrize("row, fails", [("3.52 us", False), ("3.51 us", True)])
def test_row_must_hold_its_phases(tmp_path, row, fails):
    path = write(tmp_path, changed('row = "20 us"', f'row = "{row}"'))
    if fails:
        with pytest.raises(spec.SpecError, match="timing.row = 3.51 us is shorter"):
            spec.load(path)
    else:
        assert spec.load(path).row == pytest.approx(3.52e-6)


# SEARCH GRID

@pytest.mark.parametrize("value, message", [
    ('["ss 125 C 1.7 V"]', 'search.grid: "ss 125 C 1.7 V" is not a point of the grid, which has 30 points'),
    ('["ss 125 C 1.62 V", "ss 125 C 1.62 V"]', 'search.grid names "ss 125 C 1.62 V" twice'),
    ('"some"', 'search.grid = "some" must be "all" or a list of grid points'),
    ('[]', 'search.grid = [] must be "all" or a list of grid points'),
    ('["ss 125 C 1.62 V", 3]', 'must be "all" or a list of grid points'),
    ('3', 'search.grid = 3 must be "all" or a list of grid points'),
])
def test_search_grid_refusals(tmp_path, value, message):
    assert message in refusal(tmp_path, changed('grid = "all"', f"grid = {value}"))


def test_search_grid_missing(tmp_path):
    assert "search.grid is missing" in refusal(tmp_path, changed('grid = "all"', ""))
