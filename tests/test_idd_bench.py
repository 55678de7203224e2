from pathlib import Path

import pytest

import bench_deck
from bench_deck import BIAS_PORTS, COLUMN_PORTS, ports
from nascol import schematic

BENCH = Path(__file__).resolve().parents[1] / "xschem" / "benches" / "idd.sch"


@pytest.fixture(scope="module")
def elements(tmp_path_factory):
    return bench_deck.elements(schematic.bench_netlist(BENCH, tmp_path_factory.mktemp("idd")))


def test_feedback_ports_tied_to_the_outputs(elements):
    column = ports(elements["xcolumn"], COLUMN_PORTS)
    assert elements["xcolumn"][-1] == "cds_column"
    assert column["fbp"] == column["outp"] == "outp"
    assert column["fbn"] == column["outn"] == "outn"


def test_column_and_bias_on_supplies_of_their_own(elements):
    column = ports(elements["xcolumn"], COLUMN_PORTS)
    bias = ports(elements["xbias"], BIAS_PORTS)
    assert elements["vcol"][1] == column["vdd"]
    assert elements["vbias"][1] == bias["vdd"]
    assert column["vdd"] != bias["vdd"]
    for line in ("vbn", "vbp", "vcp", "vcn", "vcm", "vbcm"):
        assert column[line] == bias[line] == line


def test_outputs_loaded_and_cmfb_held_through_1_tohm(elements):
    assert sorted(elements["cloadp"][1:3]) == ["outp", "vss"]
    assert sorted(elements["cloadn"][1:3]) == ["outn", "vss"]
    assert elements["cloadp"][3] == elements["cloadn"][3] == "{load}" and elements["load"] == "500f"
    assert elements["rservo"][1] == "cmfb" and elements["rservo"][3] == "1t"
    assert elements["bservo"][1] == elements["rservo"][2]
