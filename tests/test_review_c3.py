from pathlib import Path

import pytest

from nascol import pdk, spice

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "review" / "c3_summing_nodes.cir"
CORE = CASES / "headroom" / "fc_ota_hand.spice"

VCM = 0.90
VDD = 1.62
NAMES = [f"{quantity}_{case}" for case in ("a", "b") for quantity in ("in_cm", "tail_id", "gm_m1", "out_cm")]


def core_subckt():
    text = CORE.read_text()
    start, end = text.index(".subckt fc_ota"), text.index(".ends")
    return text[start:end + len(".ends")] + "\n"


def deck_text():
    # The model header and the fc_ota block from the headroom input go in after the title line
    title, body = DECK.read_text().split("\n", 1)
    return f"{title}\n{pdk.model_header('ss', -40)}{core_subckt()}{body}"


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return spice.run_deck(deck_text(), tmp_path_factory.mktemp("c3") / "run")


# SUMMING NODES IN THE AMPLIFY PHASE

def test_off_gates_leave_the_summing_nodes_off_vcm(printed):
    values = spice.parse_values(printed, NAMES)

    # reference case and both output servos
    assert values["in_cm_b"] == pytest.approx(VCM, abs=1e-6)
    assert values["out_cm_a"] == pytest.approx(VCM, abs=1e-3)
    assert values["out_cm_b"] == pytest.approx(VCM, abs=1e-3)

    # Channel leakage of the off gates is far below gmin at -40 C, so the equal gmin of the NMOS junction
    # to vss and the PMOS junction to vdd puts the nodes at vdd/2.
    assert values["in_cm_a"] == pytest.approx(VDD / 2, abs=5e-3)
    assert abs(values["in_cm_a"] - VCM) > 0.030

    assert values["tail_id_a"] < values["tail_id_b"]
    assert values["gm_m1_a"] < values["gm_m1_b"]


# GARBLED OR MISSING VALUE

@pytest.mark.parametrize("garbled", ["nan", "7.88714E-05V", "", "7.88.714E-05"])
def test_garbled_value_fails(printed, garbled):
    lines = [f"gm_m1_a = {garbled}" if line.startswith("gm_m1_a =") else line for line in printed.splitlines()]
    with pytest.raises(spice.SpiceError, match="gm_m1_a"):
        spice.parse_values("\n".join(lines), NAMES)


def test_missing_value_fails(printed):
    lines = [line for line in printed.splitlines() if not line.startswith("in_cm_a =")]
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse_values("\n".join(lines), NAMES)
