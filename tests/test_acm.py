import math

import pytest
from scipy.optimize import brentq

from humbias import acm


# KNOWN ANSWERS

def test_f_at_known_points():
    assert acm.acm_f(3.0) == pytest.approx(0.0, abs=1e-12)
    assert acm.acm_f(8.0) == pytest.approx(1.0 + math.log(2.0), rel=1e-12)
    assert acm.acm_df(8.0) == pytest.approx(0.25, rel=1e-12)
    assert acm.acm_f(1e-6) == pytest.approx(-1.0 + math.log(0.5e-6), abs=1e-6)


def test_g_matches_the_design_review_case():
    # K = 8, D = 9 has no sign change: G(1e-5) = +0.13, G(200) = +707
    assert acm.core_g(1e-5, 8.0, 672.0, 9.0) == pytest.approx(0.131, abs=0.002)
    assert acm.core_g(200.0, 8.0, 672.0, 9.0) == pytest.approx(707.4, abs=0.5)


def test_g_tends_to_log_d_over_k():
    assert acm.core_g(1e-9, 14.0, 672.0, 5.125) == pytest.approx(math.log(5.125 / 14.0), abs=1e-3)


def test_derivative_of_g():
    point = (14.0, 672.0, 5.125)
    step = 1e-9
    numeric = (acm.core_g(0.0025 + step, *point) - acm.core_g(0.0025 - step, *point)) / (2 * step)
    assert acm.core_dg(0.0025, *point) == pytest.approx(numeric, rel=1e-5)


# THESIS DESIGN EXAMPLE

def test_thesis_example_products():
    assert acm.core_products(14, 1, 84, 8) == (14, 672)


def test_thesis_example_root():
    K, M = acm.core_products(14, 1, 84, 8)
    if2 = acm.solve_if2(K, M, 5.125)
    assert if2 == pytest.approx(0.0024, rel=0.05)
    assert abs(acm.core_g(if2, K, M, 5.125)) < 1e-9


def test_thesis_example_area_figure_of_merit():
    # Table 5.3 of Sharma, A Design Methodology for Low Power CMOS Current Source, lists 1.55.
    # Its equations 4.29 to 4.34 give 43 units and 1.49 at the solved if2.
    K, M = acm.core_products(14, 1, 84, 8)
    if2 = acm.solve_if2(K, M, 5.125)
    assert acm.figure_of_merit_units(K, M, 5.125, 8, 1) == pytest.approx(43.0)
    assert acm.area_figure_of_merit(K, M, 5.125, 8, 1, if2) == pytest.approx(1.55, rel=0.05)


def test_thesis_example_sensitivities():
    sens = acm.sensitivities(14.0, 672.0, 5.125, 8, 1.3, 0.026)
    assert abs(sens["K"]) == pytest.approx(1.40, abs=0.03)
    assert abs(sens["M"]) == pytest.approx(0.99, abs=0.03)
    assert abs(sens["R"]) == pytest.approx(2.29, abs=0.03)
    assert abs(sens["k1"]) == pytest.approx(0.75, abs=0.03)
    assert sens["dvth12_pct_per_mv"] == pytest.approx(4.09, abs=0.05)


# ANALYTIC AGAINST FINITE DIFFERENCES

def _relative_change(base, moved, step):
    return (math.log(moved) - math.log(base)) / step


@pytest.mark.parametrize("K, M, D, k1", [(14.0, 672.0, 5.125, 8), (14.0, 700.0, 3.7, 2), (20.0, 300.0, 6.0, 1)])
def test_sensitivities_against_finite_differences(K, M, D, k1):
    slope, vt = 1.44, acm.thermal_voltage(27.0)
    sens = acm.sensitivities(K, M, D, k1, slope, vt)
    base = acm.solve_if2(K, M, D)
    step = 1e-5

    assert _relative_change(base, acm.solve_if2(K * (1 + step), M, D), step) == pytest.approx(sens["K"], rel=0.01)
    assert _relative_change(base, acm.solve_if2(K, M * (1 + step), D), step) == pytest.approx(sens["M"], rel=0.01)
    assert _relative_change(base, acm.solve_if2(K, M, D * (1 + step)), step) == pytest.approx(sens["D"], rel=0.01)

    ratio = (D - 1.0) * k1 / (1.0 + k1)
    moved = acm.solve_if2(K, M, 1.0 + ratio * (1 + step) * (1.0 + k1) / k1)
    assert _relative_change(base, moved, step) == pytest.approx(sens["R"], rel=0.01)

    raised = k1 * (1 + step)
    moved = acm.solve_if2(K, M * (1 + step), 1.0 + ratio * (1.0 + raised) / raised)
    assert _relative_change(base, moved, step) == pytest.approx(sens["k1"], rel=0.01)

    millivolt = 1e-3
    moved = acm.solve_if2(K, M, D, shift=-millivolt / (slope * vt))
    assert 100.0 * (moved / base - 1.0) == pytest.approx(sens["dvth12_pct_per_mv"], rel=0.01)
    moved = acm.solve_if2(K, M, D, shift=millivolt / (slope * vt))
    assert 100.0 * (moved / base - 1.0) == pytest.approx(sens["dvth34_pct_per_mv"], rel=0.01)


# FAILURES

def test_d_above_k_does_not_bracket():
    assert not acm.brackets(8.0, 672.0, 9.0)
    with pytest.raises(acm.BracketError):
        acm.solve_if2(8.0, 672.0, 9.0)


def test_small_m_fails_at_the_top():
    assert acm.core_g(acm.HIGH_BRACKET, 14.0, 40.0, 2.0) < 0.0
    with pytest.raises(acm.BracketError):
        acm.solve_if2(14.0, 40.0, 2.0)


def test_bisection_gives_up_after_its_iterations():
    with pytest.raises(acm.ConvergenceError):
        acm.solve_if2(14.0, 672.0, 5.125, iterations=5)


@pytest.mark.parametrize("K, M, D", [(float("nan"), 672.0, 5.0), (14.0, -1.0, 5.0), (14.0, 672.0, 1.0), ("14", 672.0, 5.0)])
def test_garbled_point_is_refused(K, M, D):
    with pytest.raises(acm.BracketError):
        acm.solve_if2(K, M, D)


# INDEPENDENT ROOT

@pytest.mark.parametrize("point", [(14.0, 672.0, 5.125), (14.0, 700.0, 3.7), (20.0, 300.0, 2.0)])
def test_bisection_agrees_with_brent(point):
    reference = math.exp(brentq(lambda x: acm.core_g(math.exp(x), *point), math.log(1e-8), math.log(1e4), xtol=1e-14))
    assert acm.solve_if2(*point) == pytest.approx(reference, rel=1e-9)
