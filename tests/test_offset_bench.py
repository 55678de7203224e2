import tomllib
from pathlib import Path

import pytest

import bench_deck
from bench_deck import BIAS_PORTS, COLUMN_PORTS, ports, seconds
from nascol import schematic, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "xschem" / "benches" / "offset.sch"


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return schematic.bench_netlist(BENCH, tmp_path_factory.mktemp("offset"))


@pytest.fixture(scope="module")
def elements(deck):
    return bench_deck.elements(deck)


def test_feedback_ports_tied_to_the_outputs(elements):
    column = ports(elements["xcolumn"], COLUMN_PORTS)
    bias = ports(elements["xbias"], BIAS_PORTS)
    assert elements["xcolumn"][-1] == "cds_column"
    assert column["fbp"] == column["outp"] == "outp"
    assert column["fbn"] == column["outn"] == "outn"
    for line in ("vdd", "vbn", "vbp", "vcp", "vcn", "vcm", "vbcm"):
        assert column[line] == bias[line] == line


def test_lines_carry_no_pedestal_and_no_step(elements):
    for source, line in (("vrefn", "refn"), ("vcolp", "colp")):
        assert elements[source][1:3] == [line, "vss"]
        assert elements[source][3:] == ["{line}"]
    assert "pedestal" not in elements and "column_step" not in elements


def test_outputs_loaded_and_cmfb_held_through_1_tohm(elements):
    assert sorted(elements["cloadp"][1:3]) == ["outp", "vss"]
    assert sorted(elements["cloadn"][1:3]) == ["outn", "vss"]
    assert elements["cloadp"][3] == elements["cloadn"][3] == "{load}" and elements["load"] == "500f"
    assert elements["rservo"][1] == "cmfb" and elements["rservo"][3] == "1t"
    assert elements["bservo"][1] == elements["rservo"][2]


def test_clocks_follow_the_design_files_row_timing(elements):
    timing = tomllib.loads((ROOT / "specs" / "column.toml").read_text())["timing"]
    assert int(elements["cycles"]) == timing["refresh_cycles"]
    for param, key in (("phase", "refresh_phase"), ("gap", "non_overlap"), ("autozero", "autozero"),
                       ("amplify", "amplify")):
        assert seconds(elements[param]) == pytest.approx(seconds(timing[key]), rel=1e-9), param


# THE BENCH'S MEASUREMENT ON DRAWN WAVEFORMS
# The control block of the netlisted bench runs on outputs drawn by sources, so each bound of the
# measurement is met just inside and just past it without the column.

AMPLIFY_START, STOP = 1e-6, 3.5e-6


@pytest.fixture(scope="module")
def control(deck):
    lines = deck.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    return "\n".join(lines[start:end + 1])


def drawn(control, difference=0.0, cm=0.0, outputs=("outp", "outn"), ending=None):
    """A deck whose outputs sit cm off vcm, apart by 0 until amplify starts and by difference at the end."""
    ending = difference if ending is None else ending
    wave = f"0 0 {AMPLIFY_START} 0 {STOP - 1e-7} {difference} {STOP} {ending}"
    lines = [
        "offset measurement on drawn outputs",
        "vvcm vcm 0 0.9",
        f"vdiff d 0 pwl({wave})",
        f"b{outputs[0]} {outputs[0]} 0 v=v(vcm) + {cm} + v(d) / 2",
        f"b{outputs[1]} {outputs[1]} 0 v=v(vcm) + {cm} - v(d) / 2",
        f".csparam amplify_start = {AMPLIFY_START}",
        f".csparam stop = {STOP}",
        ".csparam largest_step = 10n",
        control,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measured(control, folder, **drawing):
    output = spice.run_deck(drawn(control, **drawing), folder)
    found = {}
    for name in ("cm_start_mv", "vos_mv"):
        try:
            found[name] = spice.parse_values(output, [name])[name]
        except spice.SpiceError:
            pass
    return found


@pytest.mark.parametrize("difference", [4.8e-3, -4.8e-3, 10e-3])
def test_offset_is_the_final_difference_over_4(control, tmp_path, difference):
    found = measured(control, tmp_path, difference=difference)
    assert found["vos_mv"] == pytest.approx(difference * 1000 / 4, abs=1e-6)


def test_offset_read_at_the_end_of_amplify(control, tmp_path):
    found = measured(control, tmp_path, difference=8e-3, ending=2e-3)
    assert found["vos_mv"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("cm, shown", [(0.0295, True), (-0.0295, True), (0.0305, False), (-0.0305, False)])
def test_common_mode_just_inside_and_past_30_mv(control, tmp_path, cm, shown):
    found = measured(control, tmp_path, difference=4e-3, cm=cm)
    assert found["cm_start_mv"] == pytest.approx(cm * 1000, abs=1e-6)
    assert ("vos_mv" in found) == shown


def test_missing_output_fails(control, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(drawn(control, outputs=("outp", "outx")), tmp_path)
