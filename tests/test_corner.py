# ==============================================================================
# test_corner.py                 known-answer tests of the loop corner script
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402




# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

F_TOP, F_BOTTOM = 3.4e9, 2.6e9


def band_frequency(code):
    """Frequency of a code when 1/f^2 is exactly linear in the code."""
    top, bottom = F_TOP ** -2, F_BOTTOM ** -2
    return (top + (bottom - top) * code / 15) ** -0.5


@pytest.mark.parametrize("code, expected", [
    (0.3, [0, 1]), (6.7, [6, 7]), (7.05, [7, 8]), (7.95, [7, 8]), (14.6, [14, 15]),
])
def test_bracket_between_codes(code, expected):
    assert corner.bracket(F_TOP, F_BOTTOM, band_frequency(code)) == expected


def test_bracket_on_a_code_and_past_the_ends():
    assert corner.bracket(F_TOP, F_BOTTOM, F_TOP) == [0]
    assert corner.bracket(F_TOP, F_BOTTOM, F_BOTTOM) == [15]
    assert corner.bracket(F_TOP, F_BOTTOM, 3.6e9) == [0]
    assert corner.bracket(F_TOP, F_BOTTOM, 2.4e9) == [15]
    assert corner.bracket(F_TOP, F_BOTTOM, band_frequency(4.3), bands=8) == [2, 3]


def test_bracket_rejects_swapped_ends():
    with pytest.raises(ValueError, match="band 0 must run faster"):
        corner.bracket(F_BOTTOM, F_TOP, 3.0e9)
    with pytest.raises(ValueError, match="band 0 must run faster"):
        corner.bracket(F_TOP, 0.0, 3.0e9)


@pytest.mark.parametrize("candidates, expected", [([6, 7], 6), ([7, 6], 6),
                                                  ([8, 9], 9), ([9, 8], 9)])
def test_nearest_in_both_orders(candidates, expected):
    values = {6: 3.060e9, 7: 3.038e9, 8: 3.020e9, 9: 3.056e9}
    assert corner.nearest(candidates, values.get, 3.051e9) == expected


def test_nearest_takes_the_first_on_a_tie():
    slopes = {0: 70e6, 1: 90e6, 2: 110e6, 3: 60e6}
    assert corner.nearest(range(4), slopes.get, 80e6) == 0
    assert corner.nearest([1, 0, 2, 3], slopes.get, 80e6) == 1
    assert corner.nearest([2, 3], slopes.get, 80e6) == 3


# ------------------------------------------------------------------------------
# Lock point and the fitted oscillator
# ------------------------------------------------------------------------------

def through(first, second, curvature=-2e8):
    """Coefficients, highest power first, of a parabola that meets the
    target frequency at first and second."""
    return np.array([curvature, -curvature * (first + second),
                     curvature * first * second + corner.F_TARGET])


@pytest.mark.parametrize("first, second, expected", [
    (0.6, 1.2, 0.6), (1.2, 0.6, 0.6), (0.5, 1.1, 1.1), (1.1, 0.5, 1.1),
    (0.9, 2.5, 0.9), (-1.0, 0.9, 0.9), (0.4, 1.6, 0.4), (-0.5, 1.3, 1.3),
])
@pytest.mark.parametrize("curvature", [-2e8, 3e7])
def test_lock_voltage_nearest_root_in_range(first, second, expected, curvature):
    assert corner.lock_voltage(through(first, second, curvature)) == pytest.approx(expected,
                                                                                   abs=1e-9)


def test_lock_voltage_of_a_line():
    coefficients = [80e6, corner.F_TARGET - 80e6 * 0.95]
    assert corner.lock_voltage(coefficients) == pytest.approx(0.95, abs=1e-12)
    assert corner.lock_voltage([-80e6, corner.F_TARGET + 80e6 * 0.45]) == pytest.approx(0.45)


@pytest.mark.parametrize("coefficients", [
    through(0.2, 1.5),
    through(1.35, 1.8),
    np.array([1e8, 0.0, corner.F_TARGET + 1e7]),
    np.array([80e6, 2.0e9]),
])
def test_lock_voltage_none_when_out_of_reach(coefficients):
    assert corner.lock_voltage(coefficients) is None


def test_lock_voltage_leaves_the_fit_alone():
    coefficients = through(0.7, 2.0)
    kept = coefficients.copy()
    corner.lock_voltage(coefficients)
    assert np.array_equal(coefficients, kept)


def evaluate(expression, vctrl):
    names = {"pwr": lambda x, n: x ** n, "v": lambda node: vctrl, "vctrl": None}
    return eval(expression, {"__builtins__": {}}, names)


@pytest.mark.parametrize("coefficients", [
    [80e6, 2.98e9],
    [-1.2e7, 1.05e8, 2.95e9],
    [3.0e6, -1.2e7, 9.0e7, 2.96e9],
])
def test_polynomial_expression_matches_polyval(coefficients):
    expression = corner.polynomial_expression(coefficients, "v(vctrl)")
    assert "**" not in expression
    for vctrl in (0.0, 0.4, 0.85, 1.3, -0.2):
        assert evaluate(expression, vctrl) == pytest.approx(np.polyval(coefficients, vctrl),
                                                            rel=1e-12, abs=1e-3)


def test_polynomial_expression_text():
    text = corner.polynomial_expression([1.5e8, -2e7, 3e9], "x")
    assert text == ("(1.500000000000e+08)*pwr(x,2)+(-2.000000000000e+07)*x"
                    "+(3.000000000000e+09)")


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

REFERENCE = 5e-9 + 1e-8 * np.arange(200)


def settling_edges(phase):
    return REFERENCE, REFERENCE + np.asarray(phase)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_after_a_step(sign):
    phase = sign * np.where(np.arange(200) < 50, 2.5e-9, 1.0e-9)
    reference, divider = settling_edges(phase)
    settled, measured = corner.settle_time(reference, divider, sign * 1.0e-9, 0.075e-9)
    assert settled == REFERENCE[65]
    assert np.allclose(measured, phase, rtol=0, atol=1e-15)


# One cycle off by 1.5 ns moves a 16-cycle mean by 0.094 ns, past the
# tolerance; off by 1.0 ns it moves it by 0.0625 ns, inside.
@pytest.mark.parametrize("outlier, expected", [(1.5e-9, 116), (-1.5e-9, 116), (1.0e-9, 0)])
def test_settle_time_sixteen_cycle_mean(outlier, expected):
    phase = np.full(200, 1.0e-9)
    phase[100] += outlier
    settled, _ = corner.settle_time(*settling_edges(phase), 1.0e-9, 0.075e-9)
    assert settled == REFERENCE[expected]


def test_settle_time_never_settled():
    phase = np.where(np.arange(200) < 190, 2.5e-9, 1.0e-9)
    settled, _ = corner.settle_time(*settling_edges(phase), 1.0e-9, 0.075e-9)
    assert settled == float("inf")
    settled, _ = corner.settle_time(*settling_edges(np.full(200, 1.0e-9)), -1.0e-9, 0.075e-9)
    assert settled == float("inf")


def test_settle_time_pairs_the_nearest_divider_edge():
    phase = np.where(np.arange(200) % 2 == 0, 4.0e-9, -4.0e-9)
    reference, divider = settling_edges(phase)
    _, measured = corner.settle_time(reference, np.concatenate([[-1e-7], divider]),
                                     0.0, 0.075e-9)
    assert np.allclose(measured, phase, rtol=0, atol=1e-15)


@pytest.mark.parametrize("case", ["nan", "short", "empty"])
def test_settle_time_rejects_bad_edges(case):
    reference, divider = settling_edges(np.full(200, 1.0e-9))
    if case == "nan":
        divider[40] = np.nan
    elif case == "short":
        reference, divider = reference[:10], divider[:10]
    else:
        divider = np.array([])
    with pytest.raises(ValueError, match="edges"):
        corner.settle_time(reference, divider, 1.0e-9, 0.075e-9)
