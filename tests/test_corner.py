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


def test_straddle_moves_a_predicted_pair_onto_the_target():
    # a bent curve: every code runs 1.2 codes slower than the line predicts
    bent = lambda code: band_frequency(code + 1.2)
    target = band_frequency(9.5)
    codes = corner.bracket(F_TOP, F_BOTTOM, target)
    assert codes == [9, 10]
    assert corner.straddle(codes, bent, target) == [8, 9]
    assert corner.straddle(codes, lambda c: band_frequency(c - 1.2), target) == [10, 11]
    assert corner.straddle(codes, band_frequency, target) == [9, 10]


def test_straddle_stops_at_the_ends_and_splits_a_single_code():
    assert corner.straddle([14, 15], band_frequency, 2.0e9) == [14, 15]
    assert corner.straddle([0, 1], band_frequency, 3.8e9) == [0, 1]
    assert corner.straddle([7], band_frequency, band_frequency(7)) == [7, 8]
    assert corner.straddle([15], band_frequency, band_frequency(15)) == [14, 15]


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
    assert corner.lock_voltage([-80e6, corner.F_TARGET + 80e6 * 0.45]) == pytest.approx(0.45, rel=1e-6, abs=0)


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

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_index_after_a_step(sign):
    phase = sign * np.where(np.arange(200) < 50, 2.5e-9, 1.0e-9)
    assert corner.settled_index(phase, sign * 1.0e-9, 0.075e-9) == 65


# One cycle off by 1.5 ns moves a 16-cycle mean by 0.094 ns, past the
# tolerance; off by 1.0 ns it moves it by 0.0625 ns, inside.
@pytest.mark.parametrize("outlier, expected", [(1.5e-9, 116), (-1.5e-9, 116), (1.0e-9, 0)])
def test_settled_index_sixteen_cycle_mean(outlier, expected):
    phase = np.full(200, 1.0e-9)
    phase[100] += outlier
    assert corner.settled_index(phase, 1.0e-9, 0.075e-9) == expected


def test_settled_index_never_settled():
    phase = np.where(np.arange(200) < 190, 2.5e-9, 1.0e-9)
    assert corner.settled_index(phase, 1.0e-9, 0.075e-9) == 200
    assert corner.settled_index(np.full(200, 1.0e-9), -1.0e-9, 0.075e-9) == 200
    with pytest.raises(ValueError, match="16 cycles"):
        corner.settled_index(np.full(10, 1.0e-9), 1.0e-9, 0.075e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_response_of_a_symmetric_bump(sign):
    k = np.arange(400, dtype=float)
    phase = 1.0e-9 + sign * 2.0e-9 * np.exp(-((k - 40.5) / 12.0) ** 2)
    peak, peak_time, settled = corner.step_response(phase, 1.0e-9)
    assert peak == pytest.approx(sign * 2.0e-9 * np.mean(np.exp(-((np.arange(16) - 7.5) / 12.0) ** 2)),
                                 rel=1e-9, abs=0)
    assert peak_time == pytest.approx(40.5e-8, rel=1e-12, abs=0)
    # the mean of cycles k to k + 15 falls within 5% of the peak at k = 55
    smooth = np.convolve(phase - 1.0e-9, np.ones(16) / 16, mode="valid")
    last = np.flatnonzero(np.abs(smooth) > 0.05 * abs(peak))[-1]
    assert settled == pytest.approx((last + 16) * 1e-8, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Settling start
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("curvature", [0.0, -2e8, 3e7])
def test_start_voltage_is_half_a_percent_fast(curvature):
    # The other root lies where the parabola rises through 0.8 V
    if curvature:
        coefficients = through(0.80, 3.0 if curvature < 0 else -1.0, curvature)
    else:
        coefficients = [80e6, corner.F_TARGET - 80e6 * 0.8]
    vlock = corner.lock_voltage(coefficients)
    start = corner.start_voltage(coefficients, vlock)
    assert start > vlock
    assert np.polyval(coefficients, start) == pytest.approx(corner.F_TARGET * 1.005, rel=1e-9, abs=0)


def test_start_voltage_none_past_the_range():
    coefficients = [80e6, corner.F_TARGET - 80e6 * 1.2]
    assert corner.start_voltage(coefficients, 1.2) is None


def test_start_voltage_needs_a_rising_oscillator():
    with pytest.raises(ValueError, match="rise"):
        corner.start_voltage([-80e6, corner.F_TARGET + 80e6 * 0.8], 0.8)


# ------------------------------------------------------------------------------
# Static run and free run
# ------------------------------------------------------------------------------

def test_read_static_known_log():
    static = corner.read_static((CASES / "loop_static.log").read_text())
    assert static["cload"] == pytest.approx(2.71e-12, rel=1e-6, abs=0)
    assert static["bleed"] == pytest.approx(10e-6, rel=1e-6, abs=0)
    assert static["up"] == pytest.approx(100e-6, rel=1e-6, abs=0)
    assert static["down"] == pytest.approx(98e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("i_up = 9.000000e-05\n", ""), "i_up printed 0 times"),
    (lambda text: text + "i_up = 9.1e-05\n", "i_up printed 2 times"),
    (lambda text: text.replace("-1.080000e-04", "-1.08e-0x"), "not a number"),
    (lambda text: text.replace("-1.000000e-05", "nan"), "finite"),
    (lambda text: text.replace("-1.000000e-05", "1.000000e-05"), "bleed"),
])
def test_read_static_rejects_bad_logs(edit, message):
    text = edit((CASES / "loop_static.log").read_text())
    with pytest.raises(RuntimeError, match=message):
        corner.read_static(text)


def test_window_frequency_and_halves():
    edges = np.arange(41) / 3.05e9
    frequency, halves = corner.window_frequency(edges)
    assert frequency == pytest.approx(3.05e9, rel=1e-12, abs=0)
    assert halves == pytest.approx(0.0, abs=1e-6)
    periods = np.where(np.arange(40) < 20, 1 / 3.05e9, 1 / (3.05e9 * 1.0003))
    frequency, halves = corner.window_frequency(np.concatenate([[0.0], np.cumsum(periods)]))
    assert halves == pytest.approx(300.0, rel=0.01, abs=0)
    periods = periods[::-1]
    _, halves = corner.window_frequency(np.concatenate([[0.0], np.cumsum(periods)]))
    assert halves == pytest.approx(-300.0, rel=0.01, abs=0)
    with pytest.raises(ValueError, match="9 finite"):
        corner.window_frequency(edges[:5])


def test_asked_moduli_reads_the_word():
    wave = {"time": np.array([0.0, 1.0])}
    for name, level in zip(corner.WORD, [1, 0, 0, 0, 0, 0]):
        wave[name] = np.full(2, 1.8 * level)
    assert list(corner.asked_moduli(wave, [0.5], 0.9)) == [32]
    for name, level in zip(corner.WORD, [0, 1, 1, 1, 1, 0]):
        wave[name] = np.full(2, 1.8 * level)
    assert list(corner.asked_moduli(wave, [0.5], 0.9)) == [30]
    for name, level in zip(corner.WORD, [1, 1, 1, 1, 1, 1]):
        wave[name] = np.full(2, 1.8 * level)
    assert list(corner.asked_moduli(wave, [0.5], 0.9)) == [63]


def test_finish_prints_only_finite_figures(capsys):
    status = corner.finish({"locked": 1, "power_mw": 18.6}, 0.0, None)
    out = capsys.readouterr().out
    assert status == 0 and "locked = 1" in out and "power_mw = 18.6" in out
    status = corner.finish({"locked": 0, "settle_time_us": float("inf"),
                            "tran_charge_ratio_min": float("nan")}, 0.0, None)
    captured = capsys.readouterr()
    assert status == 1
    assert "settle_time_us" not in captured.out and "charge_ratio" not in captured.out
    assert "settle_time_us" in captured.err
    assert corner.finish({"locked": 0}, 0.0, "free run not settled") == 1


# ------------------------------------------------------------------------------
# Model comparison
# ------------------------------------------------------------------------------

def bump(peak, centre, cycles=400, width=12.0):
    """A phase error that rises to peak and decays, symmetric about centre,
    so that its 16-cycle mean peaks there too."""
    k = np.arange(cycles, dtype=float)
    return peak * np.exp(-((k - centre) / width) ** 2)


def test_compare_with_model_identical_runs():
    phase = bump(-1.2e-9, 20.5)
    c1 = 0.8 + 1e-3 * np.arange(10)
    worst, name, errors = corner.compare_with_model(phase, phase, c1, c1)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert set(errors) == {"peak", "peak_time", "settle_time", "c1"}


@pytest.mark.parametrize("swap", [False, True])
def test_compare_with_model_peak_and_time(swap):
    run = bump(-1.2e-9, 20.5)
    model = bump(-1.5e-9, 20.5)
    worst, name, errors = corner.compare_with_model(model, run, [0.8, 0.81], [0.8, 0.81])
    assert errors["peak"] == pytest.approx(25.0, rel=1e-6, abs=0)
    assert errors["peak_time"] == pytest.approx(0.0, rel=0, abs=1e-9)
    assert name == "peak" and worst == pytest.approx(25.0, rel=1e-6, abs=0)
    late = bump(-1.2e-9, 25.5)
    model, run = (run, late) if swap else (late, run)
    _, _, errors = corner.compare_with_model(model, run, [0.8, 0.81], [0.8, 0.81])
    expected = 100 * 5 / 20.5 if not swap else 100 * 5 / 25.5
    assert errors["peak_time"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert errors["settle_time"] > 0


def test_compare_with_model_c1_over_the_transistor_cycles():
    phase = bump(-1.2e-9, 20.5)
    run = 0.80 + 2e-3 * np.arange(10)
    model = 0.79 + 3e-3 * np.arange(10)
    _, _, errors = corner.compare_with_model(phase, phase, model, run)
    assert errors["c1"] == pytest.approx(100 * 9e-3 / 18e-3, rel=1e-6, abs=0)
    _, _, errors = corner.compare_with_model(phase, phase, run, model)
    assert errors["c1"] == pytest.approx(100 * 9e-3 / 27e-3, rel=1e-6, abs=0)


@pytest.mark.parametrize("model_slope, worst_name, worst_pct", [(3e-3, "c1", 50.0),
                                                                  (2.2e-3, "peak", 25.0)])
def test_compare_with_model_names_the_largest_error(model_slope, worst_name, worst_pct):
    # peak 25% off, C1 step 50% or 10% off, peak and settling times unchanged
    run = bump(-1.2e-9, 20.5)
    model = bump(-1.5e-9, 20.5)
    worst, name, errors = corner.compare_with_model(model, run, 0.79 + model_slope * np.arange(10),
                                                    0.80 + 2e-3 * np.arange(10))
    assert errors["peak"] == pytest.approx(25.0, rel=1e-6, abs=0)
    assert errors["c1"] == pytest.approx(100 * 9 * (model_slope - 2e-3) / 18e-3, rel=1e-6, abs=0)
    assert (name, worst) == (worst_name, pytest.approx(worst_pct, rel=1e-6, abs=0))


def test_compare_with_model_rejects_bad_input():
    phase = bump(-1.2e-9, 20.5)
    c1 = 0.8 + 1e-3 * np.arange(10)
    with pytest.raises(ValueError, match="cover"):
        corner.compare_with_model(phase[:100], phase, c1, c1)
    with pytest.raises(ValueError, match="finite"):
        corner.compare_with_model(np.full(400, np.nan), phase, c1, c1)
    with pytest.raises(ValueError, match="C1 does not move"):
        corner.compare_with_model(phase, phase, c1, np.full(10, 0.8))


def test_preset_codes_are_the_sequencers():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()

    def code(name):
        import re
        return int(re.search(rf"localparam logic \[5:0\]\s+{name}\s*=\s*6'd(\d+);", text).group(1))

    assert corner.CODE_SEARCH == code("CODE_START")
    assert corner.CODE_GAIN == (code("CODE_GAIN_LOW"), code("CODE_GAIN_HIGH"))


def test_preset_volts_follow_the_supply():
    search, (low, high) = corner.preset_volts(1.8)
    assert search == pytest.approx(0.841, abs=1e-3)
    assert (low, high) == pytest.approx((0.700, 1.108), abs=1e-3)
    assert corner.preset_volts(1.71)[0] < search < corner.preset_volts(1.89)[0]


def test_loop_stops_without_the_cosim_image(monkeypatch):
    monkeypatch.setattr(corner, "COSIM_IMAGE", corner.ROOT / "build" / "no-such-image.vvp")
    with pytest.raises(SystemExit, match="run make cosim"):
        corner.loop(None)


# ------------------------------------------------------------------------------
# Moduli of the transistor run
# ------------------------------------------------------------------------------

def test_aligned_moduli_follow_the_counted_stretch():
    from model import mash
    sequence = mash.moduli(corner.N_INT, corner.FRAC_WORD, 40)
    # the period after the first compared edge is the model's second modulus
    assert np.array_equal(corner.aligned_moduli(sequence[1:10], 10), sequence[:10])
    assert np.array_equal(corner.aligned_moduli(sequence[2:11], 10), sequence[1:11])


def test_aligned_moduli_refuse_a_count_off_the_sequence():
    with pytest.raises(RuntimeError, match="follow no stretch"):
        corner.aligned_moduli([31, 30, 31, 33, 29, 32, 30, 30, 31], 10)


# ------------------------------------------------------------------------------
# Group gains of the calibration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slopes, measured, group", [
    ((76e6, 89e6, 103e6, 116e6), [0, 1], 0),
    ((55e6, 66e6, 78e6, 91e6), [0, 1, 2, 3], 2),
    ((55e6, 66e6, 84e6, 99e6), [0, 1, 2], 2),
    ((90e6, 84e6, 98e6, 112e6), [0, 1, 2, 3], 1),
])
def test_group_gains_stop_once_past_the_target(monkeypatch, slopes, measured, group):
    asked = []

    def sweep(corner_, points, window):
        asked.extend(g for _, g, _ in points)
        return {(b, g, v): (3.0e9 + slopes[g] * v, 0.0, v) for b, g, v in points}

    monkeypatch.setattr(corner, "sweep", sweep)
    slope = corner.group_gains(None, 5, (0.7, 1.1))
    assert sorted(set(asked)) == measured and len(asked) == 2 * len(measured)
    assert slope == pytest.approx({g: slopes[g] for g in measured}, rel=1e-9, abs=0)
    assert corner.nearest(sorted(slope), slope.get, corner.KVCO_TARGET) == group
