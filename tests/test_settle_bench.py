import tomllib
from pathlib import Path

import pytest

from nascol import schematic

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "xschem" / "benches" / "settle.sch"
COLUMN_PORTS = ("colp refn outp outn fbp fbn sump sumn vdd vss vbn vbp vcp vcn cmfb vcm vbcm "
                "phi1 phi1_b phi2 phi2_b phi_az phi_az_b").split()
BIAS_PORTS = "vdd vss vbn vbp vcp vcn vcm vbcm".split()
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@pytest.fixture(scope="module")
def elements(tmp_path_factory):
    """Each top-level element of the netlisted bench by name, as its words, and each plain .param's value."""
    deck = schematic.bench_netlist(BENCH, tmp_path_factory.mktemp("settle"))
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


def seconds(text):
    text = text.replace(" ", "").lower()
    for unit in ("us", "ns", "s"):
        if text.endswith(unit):
            text = text[:-len(unit)] + {"us": "u", "ns": "n", "s": ""}[unit]
            break
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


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
