from pathlib import Path

import pytest

from nascol import schematic

BENCH = Path(__file__).resolve().parents[1] / "xschem" / "benches" / "idd.sch"
COLUMN_PORTS = ("colp refn outp outn fbp fbn sump sumn vdd vss vbn vbp vcp vcn cmfb vcm vbcm "
                "phi1 phi1_b phi2 phi2_b phi_az phi_az_b").split()
BIAS_PORTS = "vdd vss vbn vbp vcp vcn vcm vbcm".split()


@pytest.fixture(scope="module")
def elements(tmp_path_factory):
    """Each top-level element of the netlisted bench by name, as its words, and each plain .param's value."""
    deck = schematic.bench_netlist(BENCH, tmp_path_factory.mktemp("idd"))
    found, inside = {}, False
    for line in joined(deck):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword == ".param" and len(words) == 4:
            found[words[1].lower()] = words[3].lower()
        elif not inside and not keyword.startswith((".", "*")):
            found[keyword] = [word.lower() for word in words]
    return found


def joined(deck):
    lines = []
    for line in deck.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line)
    return lines


def ports(words, names):
    return dict(zip(names, words[1:1 + len(names)]))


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
