from pathlib import Path

import pytest

from nascol import pdk, spice

DECK = Path(__file__).resolve().parent / "cases" / "review" / "c4_startup.cir"
NAMES = ["i_on", "i_ramp_1ns", "i_ramp_10us", "i_ramp_1ms", "i_ic_nouic", "i_ic_uic", "points_nouic", "points_uic"]

# a dead core ends below 0.1 % of the on-state current, a started one within 2 %
OFF_FRACTION = 1e-3
ON_TOLERANCE = 0.02


def deck_text(body):
    title, rest = body.split("\n", 1)
    return f"{title}\n{pdk.model_header('ss', -40)}{rest}"


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    return spice.run(deck_text(DECK.read_text()), tmp_path_factory.mktemp("c4") / "run", NAMES)


# REFERENCE AND RUN LENGTH

def test_on_state_is_a_few_microamps(currents):
    assert 2e-6 < currents["i_on"] < 10e-6


@pytest.mark.parametrize("name", ["points_nouic", "points_uic"])
def test_time_points_are_bounded(currents, name):
    assert 1200 <= currents[name] < 3000


# START-UP CASES AS MEASURED

@pytest.mark.parametrize("name", ["i_ramp_1ns", "i_ramp_10us"])
def test_fast_ramps_start_the_loop(currents, name):
    assert currents[name] == pytest.approx(currents["i_on"], rel=ON_TOLERANCE)


def test_zero_current_start_without_uic_stays_off(currents):
    assert abs(currents["i_ic_nouic"]) < OFF_FRACTION * currents["i_on"]


def test_slow_ramp_starts_the_loop_as_well(currents):
    assert currents["i_ramp_1ms"] == pytest.approx(currents["i_on"], rel=ON_TOLERANCE)


def test_zero_current_start_with_uic_stays_off(currents):
    assert abs(currents["i_ic_uic"]) < OFF_FRACTION * currents["i_on"]


# REVIEW CLAIMS THAT THIS CORE DOES NOT SHOW

@pytest.mark.xfail(strict=True, reason="the 1 ms ramp starts this leg-less core and ends at the on-state current")
def test_slow_ramp_stays_off(currents):
    assert abs(currents["i_ramp_1ms"]) < OFF_FRACTION * currents["i_on"]


@pytest.mark.xfail(strict=True, reason="with uic the supply step drives vbp above vdd, so the mirror stays off")
def test_uic_start_behaves_like_a_fast_ramp(currents):
    assert currents["i_ic_uic"] == pytest.approx(currents["i_on"], rel=ON_TOLERANCE)


# MISSING VALUE

def test_missing_printed_value_fails(tmp_path):
    lines = DECK.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith('echo "i_ic_uic')]
    assert len(kept) == len(lines) - 1
    with pytest.raises(spice.SpiceError, match="i_ic_uic is missing"):
        spice.run(deck_text("".join(kept)), tmp_path / "run", NAMES)
