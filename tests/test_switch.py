import math

import pytest

from nascol import pdk, spice, switch

MINIMUM = switch.CANDIDATES[0]
LVT = next(gate for gate in switch.CANDIDATES if gate.name == "tg_lvt")


def test_limit_by_hand():
    # 1 us / (100 fF * ln 1000) = 1 / (1e-13 * 6.9078) ohm
    assert switch.R_LIMIT == pytest.approx(1.4476e6, rel=1e-4)


def test_judge_just_past_the_limit():
    assert switch.judge(switch.R_LIMIT * 0.999)
    assert not switch.judge(switch.R_LIMIT * 1.001)


@pytest.mark.parametrize("ron", [None, float("nan"), float("inf"), 0.0, -5e3])
def test_judge_refuses_a_non_measurement(ron):
    with pytest.raises(ValueError):
        switch.judge(ron)


def test_worst_in_both_orders():
    readings = [(0.8, 1.0e6), (0.9, 2.0e6)]
    assert switch.worst(readings) == (0.9, 2.0e6)
    assert switch.worst(list(reversed(readings))) == (0.9, 2.0e6)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        switch.worst([])


def test_worst_with_a_garbled_reading_fails():
    with pytest.raises(ValueError):
        switch.worst([(0.8, 1.0e6), (0.9, float("nan"))])


def test_dead_zone_of_the_minimum_gate(tmp_path):
    # the plain 1.8 V gate stops conducting just below vcm at ss, -40 C, 1.62 V
    ron = switch.measure(MINIMUM, switch.CORNER, 0.85, tmp_path / "minimum")
    assert not switch.judge(ron)
    ron = switch.measure(LVT, switch.CORNER, 0.85, tmp_path / "lvt")
    assert switch.judge(ron)


def test_on_resistance_against_a_discharge(tmp_path):
    # second source: the time constant of 100 fF discharged through the same gate
    node = 0.6
    ron = switch.measure(MINIMUM, switch.CORNER, node, tmp_path / "dc")
    corner = switch.CORNER
    deck = "\n".join([
        "discharge through the minimum gate",
        pdk.model_header(corner.process, corner.temp),
        f"vdd vdd 0 {corner.vdd:g}",
        f"vleft a 0 {node:g}",
        f"vphi phi 0 {corner.vdd:g}",
        "vphib phib 0 0",
        f"xn a phi b 0 {MINIMUM.nmos} w={MINIMUM.wn:g} l={MINIMUM.ln:g} nf=1",
        f"xp a phib b vdd {MINIMUM.pmos} w={MINIMUM.wp:g} l={MINIMUM.lp:g} nf=1",
        "cload b 0 100f",
        f".ic v(b)={node - 0.002:g}",
        ".control",
        "tran 10p 50n",
        f"meas tran tcross when v(b)={node - 0.002 * math.exp(-1):.9f} cross=1",
        "let tau = tcross",
        'echo "tau_s = $&tau"',
        ".endc",
        ".end",
        "",
    ])
    tau = spice.run(deck, tmp_path / "tran", ["tau_s"])["tau_s"]
    # the drain and source junctions add a few fF to the 100 fF, so allow 15%
    assert tau / 100e-15 == pytest.approx(ron, rel=0.15)


def test_edges_of_a_made_up_dead_zone():
    # a tent of resistance peaking at 3 Mohm at 0.85 V and falling by 15 Mohm/V, so R_LIMIT is crossed at
    # 0.85 -+ (3 Mohm - R_LIMIT) / 15 Mohm/V
    def resistance(node):
        return 3.0e6 - 15e6 * abs(node - 0.85)

    readings = [(node, resistance(node)) for node in (0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0)]
    offset = (3.0e6 - switch.R_LIMIT) / 15e6
    crossings = switch.edges(readings, resistance)
    assert crossings == pytest.approx([0.85 - offset, 0.85 + offset], abs=2e-3)


def test_no_edges_when_every_node_passes():
    readings = [(0.7, 1e5), (0.8, 2e5)]
    assert switch.edges(readings, lambda node: 1e5) == []


def test_edges_with_a_garbled_reading_fail():
    with pytest.raises(ValueError):
        switch.edges([(0.7, 1e5), (0.8, float("nan"))], lambda node: 1e5)
