import math

import pytest
import sympy as sp

from aalsize import theory


def test_fom_of_the_paper():
    assert round(theory.fom(8.0, 0.5, 13.8, 5e-3), 2) == 8.46


def test_eq4_over_eq5_is_exactly_four():
    assert sp.simplify(theory.EQ4 / theory.EQ5) == 4
    assert theory.THETA1 in theory.EQ4.free_symbols and theory.THETA2 in theory.EQ4.free_symbols


def test_eq3_follows_from_the_square_law_currents():
    derived = theory.differential_current(theory.PAPER_PHASES)
    assert theory.same(derived, theory.EQ3)
    # a sign slip in one current of Eq. 2 is not equal
    assert not theory.same(derived, theory.EQ3 + theory.DELTA_V * theory.A * sp.cos(theory.X) * sp.sin(theory.THETA1))


def test_eq4_is_the_power_ratio_of_the_derived_components():
    derived = theory.differential_current(theory.PAPER_PHASES)
    numerator, denominator = theory.EQ4.as_numer_denom()
    first, second = theory.power(derived, 1), theory.power(derived, 2)
    assert theory.same(first * denominator, second * numerator)
    # the ratio of amplitudes rather than powers is not
    assert not theory.same(sp.sqrt(first) * denominator, sp.sqrt(second) * numerator)


def test_single_phase_closed_form_follows_from_the_currents():
    derived = theory.differential_current(theory.with_error(theory.DELTA))
    numerator, denominator = theory.SINGLE_PHASE.as_numer_denom()
    assert theory.same(theory.power(derived, 1) * denominator, theory.power(derived, 2) * numerator)


def test_single_phase_error_is_three_db_below_eq4():
    small = math.radians(0.5)
    single = theory.single_phase_ratio(0.3, 0.4, small)
    paper = theory.lo_distortion(0.3, 0.4, small, 0.0)
    assert theory.decibels(paper) - theory.decibels(single) == pytest.approx(10 * math.log10(2), abs=0.01)


def test_hand_calculation_at_the_edge_of_conduction():
    # With Delta V = a/2 and small delta the ratio is delta squared, -29.14 dBc at 2 degrees.
    two = math.radians(2.0)
    assert theory.decibels(theory.single_phase_ratio(0.25, 0.5, two)) == pytest.approx(20 * math.log10(two), abs=0.01)
    assert theory.decibels(theory.single_phase_ratio(0.25, 0.5, two)) == pytest.approx(-29.14, abs=0.01)


@pytest.mark.parametrize("delta_v", [0.25, 0.4, 1.0])
def test_cut_off_model_equals_the_closed_form_while_every_device_conducts(delta_v):
    two = math.radians(2.0)
    assert theory.rectified_ratio(delta_v, 0.5, {"lo_180": two}) == pytest.approx(
        theory.single_phase_ratio(delta_v, 0.5, two), rel=1e-6)
    theta1, theta2 = math.radians(3.0), math.radians(1.0)
    paper = {"lo_90": theta2, "lo_180": theta1, "lo_270": theta1 + theta2}
    assert theory.rectified_ratio(delta_v, 0.5, paper) == pytest.approx(
        theory.lo_distortion(delta_v, 0.5, theta1, theta2), rel=1e-6)


def test_cut_off_lowers_the_ratio():
    two = math.radians(2.0)
    assert theory.rectified_ratio(0.0, 0.5, {"lo_180": two}) < theory.rectified_ratio(0.25, 0.5, {"lo_180": two})


@pytest.mark.parametrize("arguments", [
    (8.0, 0.5, 13.8, -5e-3), (8.0, 0.5, 13.8, 0.0), (float("nan"), 0.5, 13.8, 5e-3), (8.0, None, 13.8, 5e-3),
    (8.0, 0.5, -0.01, 5e-3), (8.0, 0.5, 13.8, float("inf")), (8.0, "0.5", 13.8, 5e-3), (True, 0.5, 13.8, 5e-3),
])
def test_fom_refuses_missing_or_unphysical_input(arguments):
    with pytest.raises(theory.TheoryError):
        theory.fom(*arguments)


def test_fom_takes_values_just_inside_the_limits():
    assert math.isfinite(theory.fom(8.0, 0.5, 0.0, 1e-12))


@pytest.mark.parametrize("arguments", [
    (0.3, 0.0, 0.01, 0.0), (0.3, -0.4, 0.01, 0.0), (-0.1, 0.4, 0.01, 0.0), (0.3, 0.4, float("nan"), 0.0),
    (0.3, 0.4, math.pi / 2, 0.0), (0.3, 0.4, 0.01, -math.pi / 2), (None, 0.4, 0.01, 0.0),
])
def test_lo_distortion_refuses_missing_or_unphysical_input(arguments):
    with pytest.raises(theory.TheoryError):
        theory.lo_distortion(*arguments)
    with pytest.raises(theory.TheoryError):
        theory.lo_distortion(*arguments, tuned=True)


@pytest.mark.parametrize("delta", [math.pi / 2, -math.pi / 2])
def test_single_phase_ratio_refuses_ninety_degrees(delta):
    with pytest.raises(theory.TheoryError, match="90 degrees"):
        theory.lo_distortion(0.3, 0.4, delta, 0.0)
    with pytest.raises(theory.TheoryError, match="90 degrees"):
        theory.single_phase_ratio(0.3, 0.4, delta)


def test_angles_just_inside_ninety_degrees_answer():
    assert theory.lo_distortion(0.3, 0.4, math.pi / 2 - 1e-6, 0.0) > 0


def test_cut_off_model_refuses_bad_input():
    with pytest.raises(theory.TheoryError, match="no LO phase"):
        theory.rectified_ratio(0.2, 0.5, {"lo_45": 0.01})
    with pytest.raises(theory.TheoryError, match="off through the whole cycle"):
        theory.rectified_ratio(-0.25, 0.5, {"lo_180": 0.01})
    with pytest.raises(theory.TheoryError):
        theory.rectified_ratio(0.2, 0.5, {"lo_180": float("nan")})
