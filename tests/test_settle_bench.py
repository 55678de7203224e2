import tomllib
from pathlib import Path

import pytest

import bench_deck
from bench_deck import BIAS_PORTS, COLUMN_PORTS, ports, seconds
from nascol import schematic, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "xschem" / "benches" / "settle.sch"


@pytest.fixture(scope="module")
def elements(tmp_path_factory):
    return bench_deck.elements(schematic.bench_netlist(BENCH, tmp_path_factory.mktemp("settle")))


def test_feedback_ports_tied_to_the_outputs(elements):
    column = ports(elements["xcolumn"], COLUMN_PORTS)
    bias = ports(elements["xbias"], BIAS_PORTS)
    assert elements["xcolumn"][-1] == "cds_column"
    assert column["fbp"] == column["outp"] == "outp"
    assert column["fbn"] == column["outn"] == "outn"
    for line in ("vdd", "vbn", "vbp", "vcp", "vcn", "vcm", "vbcm"):
        assert column[line] == bias[line] == line


def test_outputs_loaded_and_cmfb_held_through_1_tohm(elements):
    assert sorted(elements["cloadp"][1:3]) == ["outp", "vss"]
    assert sorted(elements["cloadn"][1:3]) == ["outn", "vss"]
    assert elements["cloadp"][3] == elements["cloadn"][3] == "{load}" and elements["load"] == "500f"
    assert elements["rservo"][1] == "cmfb" and elements["rservo"][3] == "1t"
    assert elements["bservo"][1] == elements["rservo"][2]


def test_clocks_follow_the_design_files_row_timing(elements):
    design = tomllib.loads((ROOT / "specs" / "column.toml").read_text())
    timing, column = design["timing"], design["column"]
    assert int(elements["cycles"]) == timing["refresh_cycles"]
    for param, key in (("phase", "refresh_phase"), ("gap", "non_overlap"), ("autozero", "autozero"),
                       ("amplify", "amplify"), ("step_delay", "step_delay")):
        assert seconds(elements[param]) == pytest.approx(seconds(timing[key]), rel=1e-9), param
    assert float(elements["pedestal"]) == pytest.approx(seconds(column["pedestal"].replace("V", "")))
    assert float(elements["column_step"]) * column["gain"] == pytest.approx(1.0)


# THE BENCH'S MEASUREMENT ON DRAWN WAVEFORMS
# The control block of the netlisted bench runs on outputs drawn by PWL sources, so each bound of the
# measurement is met just inside and just past it without the column.

AMPLIFY_START, STEP_AT, STOP = 1e-6, 2e-6, 3.5e-6
FIGURES = ("t_settle_us", "step_v", "settled")


@pytest.fixture(scope="module")
def control(tmp_path_factory):
    deck = schematic.bench_netlist(BENCH, tmp_path_factory.mktemp("control"))
    lines = deck.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    return "\n".join(lines[start:end + 1])


def drawn(control, step=1.0, hold=0.0, until=0.0, cm=0.0, outputs=("outp", "outn"), stop=STOP):
    """A deck whose difference goes from -step/2 to step/2 + hold at the step, and to step/2 at STEP_AT + until."""
    final = step / 2
    points = [(0, -final), (STEP_AT, -final), (STEP_AT + 1e-9, final + hold)]
    if until:
        points += [(STEP_AT + until, final + hold), (STEP_AT + until + 1e-9, final)]
    points.append((STOP, final))
    wave = " ".join(f"{time:.12g} {value:.12g}" for time, value in points)
    lines = [
        "settle measurement on drawn outputs",
        "vvcm vcm 0 0.9",
        f"vdiff d 0 pwl({wave})",
        f"b{outputs[0]} {outputs[0]} 0 v=v(vcm) + {cm} + v(d) / 2",
        f"b{outputs[1]} {outputs[1]} 0 v=v(vcm) + {cm} - v(d) / 2",
        f".csparam amplify_start = {AMPLIFY_START}",
        f".csparam step_at = {STEP_AT}",
        f".csparam stop = {stop}",
        ".csparam largest_step = 10n",
        control,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measured(control, folder, **drawing):
    output = spice.run_deck(drawn(control, **drawing), folder)
    found = {}
    for name in ("cm_start_mv", *FIGURES):
        try:
            found[name] = spice.parse_values(output, [name])[name]
        except spice.SpiceError:
            pass
    return found


@pytest.mark.parametrize("until, settled", [(0.99e-6, 1), (1.01e-6, 0)])
def test_settling_time_just_inside_and_past_1_us(control, tmp_path, until, settled):
    found = measured(control, tmp_path, hold=2e-3, until=until)
    assert found["t_settle_us"] == pytest.approx(until * 1e6, abs=2e-3)
    assert found["settled"] == settled


@pytest.mark.parametrize("hold, settled", [(0.9e-3, 1), (-0.9e-3, 1), (1.1e-3, 0), (-1.1e-3, 0)])
def test_band_just_inside_and_past_1_mv(control, tmp_path, hold, settled):
    found = measured(control, tmp_path, hold=hold, until=1.2e-6)
    assert found["settled"] == settled
    assert (found["t_settle_us"] < 0.01) == bool(settled)


@pytest.mark.parametrize("step, settled", [(1.019, 1), (0.981, 1), (1.021, 0), (0.979, 0)])
def test_step_just_inside_and_past_2_percent(control, tmp_path, step, settled):
    found = measured(control, tmp_path, step=step)
    assert found["step_v"] == pytest.approx(step, abs=1e-6)
    assert found["settled"] == settled


@pytest.mark.parametrize("cm, shown", [(0.0295, True), (-0.0295, True), (0.0305, False), (-0.0305, False)])
def test_common_mode_just_inside_and_past_30_mv(control, tmp_path, cm, shown):
    found = measured(control, tmp_path, cm=cm)
    assert found["cm_start_mv"] == pytest.approx(cm * 1000, abs=1e-6)
    assert all((name in found) == shown for name in FIGURES)


def test_missing_output_fails(control, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(drawn(control, outputs=("outp", "outx")), tmp_path)


def test_row_that_ends_before_the_step_fails(control, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(drawn(control, stop=STEP_AT - 0.5e-6), tmp_path)
