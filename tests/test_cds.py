import math

import pytest

from nascol import cds

KT = 1.380649e-23 * 300.15  # J at 27 C


# CAPACITORS

def test_capacitors_from_the_gain():
    cs, cf = cds.capacitors(100e-15, 4)
    assert cs == pytest.approx(400e-15, rel=1e-12)
    assert cf == pytest.approx(100e-15, rel=1e-12)


def test_first_cut_capacitors():
    assert cds.capacitors() == pytest.approx((400e-15, 100e-15), rel=1e-12)


@pytest.mark.parametrize("unit, counts", [(100e-15, (4, 1)), (50e-15, (8, 2)), (25e-15, (16, 4))])
def test_unit_counts(unit, counts):
    assert cds.unit_counts(400e-15, 100e-15, unit) == counts


@pytest.mark.parametrize("unit", [30e-15, 150e-15, 400e-15])
def test_unit_that_does_not_divide_both_fails(unit):
    with pytest.raises(ValueError):
        cds.unit_counts(400e-15, 100e-15, unit)


# SETTLING

def test_feedback_factor():
    # 100 / (100 + 400 + 30)
    assert cds.feedback_factor(400e-15, 100e-15, 30e-15) == pytest.approx(0.1886792, rel=1e-6)


def test_feedback_factor_without_input_capacitance():
    assert cds.feedback_factor(400e-15, 100e-15, 0.0) == pytest.approx(0.2, rel=1e-12)


def test_effective_load():
    # 500 + 100 * (1 - 0.2) + 25 + 10 = 615 fF
    assert cds.effective_load(500e-15, 100e-15, 0.2, 25e-15, 10e-15) == pytest.approx(615e-15, rel=1e-9)


def test_first_cut_effective_load():
    # 500 + 100 * 430 / 530 + 50 = 631.132 fF
    cs, cf = cds.capacitors()
    beta = cds.feedback_factor(cs, cf, cds.CIN)
    assert cds.effective_load(cds.CL, cf, beta, cds.CC[1], 0.0) == pytest.approx(631.132e-15, rel=1e-5)


@pytest.mark.parametrize("itail, ip", [(7.5e-6, 10e-6), (10e-6, 7.5e-6)])
def test_slew_rate_takes_the_smaller_current(itail, ip):
    # 7.5 uA / (2 * 0.625 pF) = 6 V/us
    assert cds.slew_rate(itail, ip, 0.625e-12) == pytest.approx(6e6, rel=1e-9)


def test_slew_rate_of_a_starved_branch():
    # 6 uA / (2 * 0.69 pF), the R5 case with an 8 uA tail
    assert cds.slew_rate(8e-6, 6e-6, 0.69e-12) == pytest.approx(4.3478e6, rel=1e-4)


def test_slew_end():
    # sqrt(2) * 2 / 16 = 0.176777 V across the pair, over 2 * 0.2
    assert cds.slew_end(0.2, 16.0) == pytest.approx(0.441942, rel=1e-5)


@pytest.mark.parametrize("linear, time", [(0.0, 100e-9), (0.3, 40e-9), (0.6, 0.0)])
def test_slew_time(linear, time):
    # (0.5 V - linear) / 5 V/us, never below zero
    assert cds.slew_time(0.5, 5e6, linear) == pytest.approx(time, rel=1e-9, abs=1e-15)


def test_time_constant():
    # 0.6 pF / (0.2 * 60 uS) = 50 ns
    assert cds.time_constant(0.6e-12, 0.2, 60e-6) == pytest.approx(50e-9, rel=1e-9)


@pytest.mark.parametrize("error, time", [(1e-3, 345.388e-9), (1e-2, 230.259e-9)])
def test_linear_time(error, time):
    # ln(1000) = 6.90776 and ln(100) = 4.60517 time constants of 50 ns
    assert cds.linear_time(50e-9, error) == pytest.approx(time, rel=1e-5)


def test_settling_time_adds_slew_and_linear():
    # (0.5 - 0.3) V / 5 V/us = 40 ns, plus 6.90776 * 50 ns
    assert cds.settling_time(0.5, 5e6, 50e-9, 1e-3, 0.3) == pytest.approx(385.388e-9, rel=1e-5)


def test_settles_just_inside_the_limit():
    # 0.5 V / 1.65 V/us = 303.03 ns, plus 690.78 ns, is 993.8 ns
    assert cds.settling_time(0.5, 1.65e6, 100e-9) == pytest.approx(993.806e-9, rel=1e-5)
    assert cds.settles(0.5, 1.65e6, 100e-9)


def test_settles_fails_just_outside_the_limit():
    # 0.5 V / 1.6 V/us = 312.5 ns, plus 690.78 ns, is 1003.3 ns
    assert cds.settling_time(0.5, 1.6e6, 100e-9) == pytest.approx(1003.28e-9, rel=1e-5)
    assert not cds.settles(0.5, 1.6e6, 100e-9)


# NOISE

def test_autozero_noise():
    # sqrt(2 kT 430 fF / (400 fF)^2) with kT = 4.14402e-21 J
    assert cds.autozero_noise(400e-15, 30e-15) == pytest.approx(149.245e-6, rel=1e-5)


def test_autozero_noise_at_300_kelvin():
    assert cds.autozero_noise(400e-15, 0.0, 300.0) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 400e-15), rel=1e-12)


def test_amplify_noise():
    # sqrt(2 kT / (0.2 * 0.6 pF)) / 4 = sqrt(6.90670e-8) / 4
    assert cds.amplify_noise(400e-15, 100e-15, 0.2, 0.6e-12) == pytest.approx(65.701e-6, rel=1e-4)


def test_amplify_noise_with_excess():
    assert cds.amplify_noise(400e-15, 100e-15, 0.2, 0.6e-12, excess=2.0) == pytest.approx(92.915e-6, rel=1e-4)


# OFFSET

def test_ota_offset_at_the_first_cut():
    # sqrt(2) * sqrt(1.25^2 + (0.91 * 1.83)^2 + (1.25 * 0.99)^2) mV
    vos = cds.ota_offset(1.25e-3, 0.91e-3, 1.25e-3, 1.83, 0.99)
    assert round(vos * 1e3, 2) == 3.43
    assert cds.column_offset(vos, 400e-15, 100e-15) * 1e3 == pytest.approx(0.86, abs=0.005)


def test_ota_offset_from_the_kit_sigmas():
    # the first cut's M1 (4 x 2 um at L 1 um), M3 (8 x 4 um at L 1.5 um) and M9 (2 x 2 um at L 2 um)
    sigmas = [cds.threshold_sigma("nfet_01v8", 8.0, 1.0), cds.threshold_sigma("pfet_01v8", 32.0, 1.5),
              cds.threshold_sigma("nfet_01v8", 4.0, 2.0)]
    vos = cds.ota_offset(*sigmas, 1.83, 0.99)
    assert round(vos * 1e3, 2) == 3.43
    assert round(cds.column_offset(vos, *cds.capacitors()) * 1e3, 2) == 0.86


def test_ota_offset_keeps_its_terms_apart():
    # sqrt(2) * sqrt(1^2 + (2 * 0.5)^2 + (3 * 2)^2) = sqrt(76) mV
    assert cds.ota_offset(1e-3, 2e-3, 3e-3, 0.5, 2.0) == pytest.approx(8.71780e-3, rel=1e-5)


def test_column_offset():
    # 4 mV * 100 / 400 = 1 mV
    assert cds.column_offset(4e-3, 400e-15, 100e-15) == pytest.approx(1e-3, rel=1e-12)


def test_column_offset_adds_injection_in_quadrature():
    # sqrt(1^2 + 0.75^2) = 1.25 mV
    assert cds.column_offset(4e-3, 400e-15, 100e-15, 0.75e-3) == pytest.approx(1.25e-3, rel=1e-12)


def test_injection_offset():
    # 0.02 fC / 400 fF = 50 uV
    assert cds.injection_offset(0.02e-15, 400e-15) == pytest.approx(50e-6, rel=1e-12)


# CURRENT

def test_supply_current():
    assert cds.supply_current(10e-6) == pytest.approx(20e-6, rel=1e-12)


# GARBLED INPUT

NAN = float("nan")
BAD_NUMBERS = [0.0, -1e-15, NAN, float("inf"), None, "1e-13", True]


@pytest.mark.parametrize("value", BAD_NUMBERS)
@pytest.mark.parametrize(
    "call",
    [
        lambda value: cds.capacitors(value, 4),
        lambda value: cds.unit_counts(value, 100e-15, 100e-15),
        lambda value: cds.unit_counts(400e-15, 100e-15, value),
        lambda value: cds.feedback_factor(value, 100e-15, 30e-15),
        lambda value: cds.feedback_factor(400e-15, value, 30e-15),
        lambda value: cds.effective_load(value, 100e-15, 0.2, 25e-15, 0.0),
        lambda value: cds.slew_rate(7.5e-6, 10e-6, value),
        lambda value: cds.slew_rate(value, 10e-6, 0.6e-12),
        lambda value: cds.slew_time(value, 5e6),
        lambda value: cds.time_constant(0.6e-12, 0.2, value),
        lambda value: cds.linear_time(value),
        lambda value: cds.autozero_noise(value, 30e-15),
        lambda value: cds.amplify_noise(400e-15, 100e-15, 0.2, value),
        lambda value: cds.amplify_noise(400e-15, 100e-15, 0.2, 0.6e-12, temp=value),
        lambda value: cds.column_offset(1e-3, value, 100e-15),
        lambda value: cds.supply_current(value),
    ],
)
def test_garbled_input_fails(call, value):
    with pytest.raises(ValueError):
        call(value)


@pytest.mark.parametrize("value", [-1e-15, NAN, None])
@pytest.mark.parametrize(
    "call",
    [
        lambda value: cds.feedback_factor(400e-15, 100e-15, value),
        lambda value: cds.effective_load(500e-15, 100e-15, 0.2, value, 0.0),
        lambda value: cds.effective_load(500e-15, 100e-15, 0.2, 25e-15, value),
        lambda value: cds.ota_offset(value, 0.91e-3, 1.25e-3, 1.83, 0.99),
        lambda value: cds.column_offset(value, 400e-15, 100e-15),
        lambda value: cds.column_offset(1e-3, 400e-15, 100e-15, value),
    ],
)
def test_garbled_optional_input_fails(call, value):
    with pytest.raises(ValueError):
        call(value)


@pytest.mark.parametrize("beta", [0.0, -0.2, 1.2, NAN])
@pytest.mark.parametrize(
    "call",
    [
        lambda beta: cds.effective_load(500e-15, 100e-15, beta, 25e-15, 0.0),
        lambda beta: cds.slew_end(beta, 16.0),
        lambda beta: cds.time_constant(0.6e-12, beta, 60e-6),
        lambda beta: cds.amplify_noise(400e-15, 100e-15, beta, 0.6e-12),
    ],
)
def test_beta_outside_range_fails(call, beta):
    with pytest.raises(ValueError):
        call(beta)


@pytest.mark.parametrize("error", [0.0, 1.0, -1e-3, NAN])
def test_error_fraction_outside_range_fails(error):
    with pytest.raises(ValueError):
        cds.linear_time(50e-9, error)


# AUTOZERO LOOP

# the sized core at ss, -40 C, 1.62 V in round figures
LOOP = {"gm": 60e-6, "ro": 50e6, "pole": 45e6, "cl": 580e-15, "cs": 460e-15, "cf": 115e-15, "cin": 30e-15}


def single_pole(beta, load, gm=LOOP["gm"], pole=LOOP["pole"]):
    """beta gm / (2 pi f C) with the folding pole's own loss of gain, solved for |T| = 1 in closed form."""
    unity = beta * gm / (2 * math.pi * load)
    crossover = pole * math.sqrt((math.sqrt(1 + 4 * unity**2 / pole**2) - 1) / 2)
    return crossover, 90 - math.degrees(math.atan(crossover / pole))


def test_closed_gate_is_a_follower_on_every_capacitor():
    # a short across Cf: beta of 1, and the output carries CL with Cs + Cin
    found = cds.autozero_margin(**{**LOOP, "ron": 1e-3})
    hand = single_pole(1.0, LOOP["cl"] + LOOP["cs"] + LOOP["cin"])
    assert found == pytest.approx(hand, rel=2e-3)


def test_open_gate_is_the_amplify_loop():
    # no gate: beta of Cf / (Cf + Cs + Cin), and Cf in series with the summing node on the output
    found = cds.autozero_margin(**{**LOOP, "ron": 1e12})
    beta = LOOP["cf"] / (LOOP["cf"] + LOOP["cs"] + LOOP["cin"])
    hand = single_pole(beta, cds.effective_load(LOOP["cl"], LOOP["cf"], beta, 0.0, 0.0))
    assert found == pytest.approx(hand, rel=2e-3)


def test_gate_between_the_two_loses_phase():
    # crossover between the feedback pole and zero, as at the 0.42 um gate
    ron = 80e3
    pole = 1 / (2 * math.pi * ron * (LOOP["cf"] + LOOP["cs"] + LOOP["cin"]))
    zero = 1 / (2 * math.pi * ron * LOOP["cf"])
    crossover, margin = cds.autozero_margin(**{**LOOP, "ron": ron})
    assert pole < crossover < zero
    shorted, wide_open = (cds.autozero_margin(**{**LOOP, "ron": value})[1] for value in (1e-3, 1e12))
    assert margin < min(shorted, wide_open) - 10


def test_halving_the_gate_resistance_raises_the_margin():
    # a factor of 2 either way moves the margin by several degrees, and in the expected sense
    low, middle, high = (cds.autozero_margin(**{**LOOP, "ron": ron})[1] for ron in (20e3, 40e3, 80e3))
    assert low > middle + 3 and middle > high + 3


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError, match="does not fall through 1"):
        cds.autozero_margin(**{**LOOP, "gm": 1e-12, "ron": 40e3})


@pytest.mark.parametrize("name, value", [("gm", 0.0), ("ron", -1.0), ("cl", math.nan), ("cin", -1e-15), ("pole", "1")])
def test_garbled_loop_input_fails(name, value):
    with pytest.raises(ValueError, match=name):
        cds.autozero_margin(**{**LOOP, "ron": 40e3, name: value})
