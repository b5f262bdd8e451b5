# ==============================================================================
# test_measure.py                known-answer tests of the waveform measurements
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_single.txt"])
def test_load_wrdata_reads_both_layouts(name):
    data = measure.load_wrdata(CASES / name, ["a", "b"])
    assert set(data) == {"time", "a", "b"}
    t = data["time"]
    assert t[0] == 0.0 and t[-1] * 1e9 == pytest.approx(1.0, rel=1e-9, abs=0)
    assert np.allclose(data["a"], 0.9 + 0.4 * np.sin(2 * np.pi * 1e9 * t), atol=1e-6)
    assert data["b"][-1] < data["a"].max()


def test_load_wrdata_without_header(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n 2.0 3.0 2.0 7.0\n")
    data = measure.load_wrdata(path, ["x", "y"])
    assert list(data["x"]) == [1.0, 2.0, 3.0]
    assert list(data["y"]) == [5.0, 6.0, 7.0]


def test_load_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        measure.load_wrdata(tmp_path / "absent.txt", ["a"])


def test_load_wrdata_missing_column(tmp_path):
    with pytest.raises(ValueError, match="columns do not fit"):
        measure.load_wrdata(CASES / "wrdata_pairs.txt", ["a", "b", "c"])
    with pytest.raises(ValueError, match="columns do not fit"):
        measure.load_wrdata(CASES / "wrdata_single.txt", ["a", "b", "c"])
    path = tmp_path / "plain.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n")
    with pytest.raises(ValueError, match="columns do not fit"):
        measure.load_wrdata(path, ["x", "y", "z"])


@pytest.mark.parametrize("text, message", [
    (" 0.0 1.0\n 1.0 2.0\n 2.0 x\n", "garbled"),
    (" 0.0 1.0\n 1.0 2.0 3.0\n", "columns, expected"),
    (" 0.0 1.0\n 1.0 nan\n", "NaN"),
    (" 0.0 1.0\n", "at least 2"),
    ("", "at least 2"),
])
def test_load_wrdata_rejects_bad_input(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.load_wrdata(path, ["a"])


def test_load_wrdata_rejects_mismatched_scales(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(" time x time y\n 0.0 1.0 0.0 5.0\n 1.0 2.0 1.5 6.0\n")
    with pytest.raises(ValueError, match="scale column"):
        measure.load_wrdata(path, ["x", "y"])


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

F_OSC = 3.05e9


def sine(frequency, cycles=40, steps=50, phase=0.0):
    t = np.arange(cycles * steps + 1) / (frequency * steps)
    return t, 0.9 + 0.5 * np.sin(2 * np.pi * frequency * t + phase)


def test_crossings_rise_and_fall():
    t, v = sine(F_OSC, phase=0.3)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    period = 1 / F_OSC
    expected_rise = (np.arange(1, 41) - 0.3 / (2 * np.pi)) * period
    expected_fall = (np.arange(0, 41) + 0.5 - 0.3 / (2 * np.pi)) * period
    assert np.allclose(rises, expected_rise[:rises.size], atol=1e-3 * period)
    assert np.allclose(falls, expected_fall[:falls.size], atol=1e-3 * period)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert list(measure.crossings(t, v, 0.25, "rise")) == [0.25]
    assert list(measure.crossings(t, v, 0.25, "fall")) == [2.75]


def test_crossings_rejects_bad_input():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError, match="NaN"):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError, match="points"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="monotonic"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_frequency_of_a_sine():
    t, v = sine(F_OSC)
    assert measure.frequency(t, v, 0.9) == pytest.approx(F_OSC, rel=1e-4, abs=0)
    assert measure.frequency(t, v, 0.9, start=10 / F_OSC) == pytest.approx(F_OSC, rel=1e-4, abs=0)


def test_frequency_needs_two_edges():
    t, v = sine(F_OSC, cycles=3)
    with pytest.raises(ValueError, match="at least 2"):
        measure.frequency(t, v, 0.9, start=2.5 / F_OSC)


# ------------------------------------------------------------------------------
# Divider cycle counts
# ------------------------------------------------------------------------------

def divider_edges(lengths, f_in=3.2e9, delay=80e-12):
    period = 1 / f_in
    fin = np.arange(sum(lengths) + 5) * period
    boundaries = np.concatenate([[0], np.cumsum(lengths)]) + 2
    fout = fin[boundaries] + delay
    return fin, fout


def test_count_cycles_reads_each_length():
    lengths = [32, 31, 29, 28, 30, 63, 16]
    fin, fout = divider_edges(lengths)
    assert list(measure.count_cycles(fin, fout)) == lengths


def test_count_cycles_input_edge_exactly_on_an_output_edge():
    # An input edge at the same instant as an output edge belongs to the
    # cycle that the output edge ends, never to the one it starts.
    fin = np.arange(40) * 1e-9
    fout = fin[[2, 12, 22, 33]]
    assert list(measure.count_cycles(fin, fout)) == [10, 10, 11]
    assert list(measure.count_cycles(fin, fout + 0.5e-9)) == [10, 10, 11]
    moved = fout.copy()
    moved[1] = np.nextafter(moved[1], 0.0)
    assert list(measure.count_cycles(fin, moved)) == [9, 11, 11]
    moved[1] = np.nextafter(fout[1], 1.0)
    assert list(measure.count_cycles(fin, moved)) == [10, 10, 11]


def test_count_errors_catches_a_short_cycle():
    asked = [32, 32, 32, 30]
    fin, fout = divider_edges([32, 31, 32, 30])
    assert measure.count_errors(fin, fout, asked) == 1
    fin, fout = divider_edges(asked)
    assert measure.count_errors(fin, fout, asked) == 0


def test_count_errors_catches_a_shifted_sequence():
    fin, fout = divider_edges([31, 32, 30, 29])
    assert measure.count_errors(fin, fout, [32, 30, 29, 31]) == 4


def test_count_errors_rejects_bad_input():
    fin, fout = divider_edges([32, 32])
    with pytest.raises(ValueError, match="moduli asked"):
        measure.count_errors(fin, fout, [32, 32, 32])
    with pytest.raises(ValueError, match="span"):
        measure.count_errors(fin[10:], fout, [32, 32])
    with pytest.raises(ValueError, match="non-empty"):
        measure.count_errors(fin, fout, [])
    with pytest.raises(ValueError, match="increasing"):
        measure.count_errors(fin[::-1], fout, [32, 32])


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

F_REF = 100e6
KVCO = 80e6


def control_voltage(amplitude, seed=1, periods=20):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(5e-12, 40e-12, size=int(periods * 1e-8 / 20e-12) + 100)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= periods * 1e-8 + 3e-9]
    drift = 2e3 * t
    harmonic = 0.7 * amplitude * np.sin(2 * np.pi * 2 * F_REF * t + 1.0)
    v = 0.85 + drift + amplitude * np.sin(2 * np.pi * F_REF * t + 0.4) + harmonic
    return t, v


def test_ref_spur_known_amplitude():
    amplitude = 1e-4
    expected = 20 * np.log10(KVCO * amplitude / (2 * F_REF))
    t, v = control_voltage(amplitude)
    spur = measure.ref_spur_dbc(t, v, F_REF, KVCO, start=15e-9)
    assert spur == pytest.approx(expected, abs=0.1)


def test_ref_spur_scales_with_amplitude():
    t, small = control_voltage(1e-5)
    _, large = control_voltage(2e-5)
    difference = (measure.ref_spur_dbc(t, large, F_REF, KVCO, 15e-9)
                  - measure.ref_spur_dbc(t, small, F_REF, KVCO, 15e-9))
    assert difference == pytest.approx(20 * np.log10(2), abs=0.1)


def test_ref_spur_rejects_short_or_bad_input():
    t, v = control_voltage(1e-4, periods=3)
    with pytest.raises(ValueError, match="two reference periods"):
        measure.ref_spur_dbc(t, v, F_REF, KVCO, start=25e-9)
    with pytest.raises(ValueError, match="positive"):
        measure.ref_spur_dbc(t, v, F_REF, -KVCO, start=0.0)
    v[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.ref_spur_dbc(t, v, F_REF, KVCO, start=0.0)


# ------------------------------------------------------------------------------
# Lock over the settling run
# ------------------------------------------------------------------------------

OFFSET = 1e-9
PERIOD = 1e-8


def lock_edges(offset=OFFSET, ppm=0.0, wobble=0.3e-9, cycles=300):
    generator = np.random.default_rng(3)
    reference = PERIOD * np.arange(cycles)
    phase = offset + wobble * generator.uniform(-1, 1, cycles) - ppm * 1e-6 * reference
    return reference, reference + phase


def pattern_edges(mean, spread, ppm=0.0, cycles=300):
    """Phase of +s, -s, -s, +s repeated about mean: exactly that mean and
    spread and no slope of its own."""
    reference = PERIOD * np.arange(cycles)
    sign = np.resize([1.0, -1.0, -1.0, 1.0], cycles)
    drift = -ppm * 1e-6 * (reference - reference.mean())
    return reference, reference + mean + spread * sign + drift


def judge(reference, divider, cycles=300, tolerance=0.8e-9, ppm=50.0):
    return measure.locked(reference, divider, cycles, tolerance, ppm, OFFSET, 0.5e-9)


def test_locked_run_passes():
    reference, divider = lock_edges(cycles=1200)
    verdict = judge(reference, divider, cycles=1000, tolerance=0.4e-9, ppm=10)
    assert verdict.locked and not verdict.slipped
    assert verdict.phase_mean_s == pytest.approx(OFFSET, abs=0.05e-9)
    assert abs(verdict.frequency_error_ppm) < 10


@pytest.mark.parametrize("ppm", [40.0, -40.0])
def test_locked_reports_the_sign_of_a_frequency_error(ppm):
    reference, divider = lock_edges(ppm=ppm, wobble=0.0)
    verdict = judge(reference, divider, cycles=200, tolerance=1e-9, ppm=10)
    assert not verdict.locked
    assert verdict.frequency_error_ppm == pytest.approx(ppm, rel=1e-3, abs=0)


@pytest.mark.parametrize("spread, expected", [(0.75e-9, True), (0.80e-9, False)])
@pytest.mark.parametrize("ppm", [20.0, -20.0])
def test_locked_spread_on_both_sides_of_its_bound(spread, expected, ppm):
    reference, divider = pattern_edges(OFFSET, spread, ppm=ppm)
    verdict = judge(reference, divider)
    assert verdict.frequency_error_ppm == pytest.approx(ppm, rel=1e-6, abs=0)
    assert abs(verdict.phase_spread_s - 0.8e-9) < 0.05e-9
    assert (verdict.phase_spread_s <= 0.8e-9) == expected
    assert verdict.locked == expected


@pytest.mark.parametrize("distance, expected", [(0.49e-9, True), (0.51e-9, False),
                                                (-0.49e-9, True), (-0.51e-9, False)])
def test_locked_mean_phase_against_the_lock_offset(distance, expected):
    reference, divider = pattern_edges(OFFSET + distance, 0.3e-9)
    verdict = judge(reference, divider)
    assert verdict.offset_error_s == pytest.approx(distance, abs=1e-15)
    assert verdict.locked == expected


def test_locked_fails_a_dead_loop_that_drifts():
    # A loop that never corrects keeps the 0.5% start error: 50 ps a cycle.
    reference, divider = lock_edges(ppm=5000.0, wobble=0.0, cycles=300)
    verdict = judge(reference, divider)
    assert not verdict.locked


def test_locked_catches_a_missing_divider_edge():
    reference, divider = lock_edges(wobble=0.0)
    divider = np.delete(divider, 250)
    verdict = judge(reference, divider, cycles=200, tolerance=0.4e-9, ppm=10)
    assert verdict.slipped and not verdict.locked


def test_locked_catches_a_divider_edge_half_a_period_early():
    # one edge 6 ns early: still the nearest to its own reference edge and
    # used once, so only the half-period bound shows the slip
    reference, divider = lock_edges(wobble=0.0)
    divider[150] = reference[150] - 0.6 * PERIOD
    verdict = judge(reference, divider, cycles=200, tolerance=10e-9, ppm=1e6)
    assert np.array_equal(measure.nearest_pairs(reference, divider), np.arange(300))
    assert verdict.slipped and not verdict.locked


def test_locked_rejects_bad_input():
    reference, divider = lock_edges(cycles=50)
    with pytest.raises(ValueError, match="at least 200"):
        judge(reference, divider, cycles=200)
    reference, divider = lock_edges()
    with pytest.raises(ValueError, match="lock_offset_s"):
        measure.locked(reference, divider, 300, 0.8e-9, 50, np.nan, 0.5e-9)
    with pytest.raises(ValueError, match="offset_tolerance_s"):
        measure.locked(reference, divider, 300, 0.8e-9, 50, OFFSET, 0.0)


def test_lock_offset_is_the_bleed_charge_over_the_pump():
    assert measure.lock_offset(10e-6, 100e-6, 1e-8) * 1e9 == pytest.approx(1.0, rel=1e-12, abs=0)
    assert measure.lock_offset(12e-6, 96e-6, 1e-8) * 1e9 == pytest.approx(1.25, rel=1e-12, abs=0)
    for bad in [(0.0, 100e-6, 1e-8), (10e-6, -100e-6, 1e-8), (10e-6, 100e-6, np.nan)]:
        with pytest.raises(ValueError, match="positive"):
            measure.lock_offset(*bad)


# ------------------------------------------------------------------------------
# Correction on transistors
# ------------------------------------------------------------------------------

ICP = 100e-6
BLEED = 10e-6
STEP = 2e-12
FIRST = 20e-9


def correction_record(errors, scale=1.0):
    """Reference and divider edges and the pump's output current for one
    cycle error (from the 1 ns lock offset) per reference edge. A pump
    pulse of scale times Icp runs between the two edges and the bleed runs
    always, so a cycle's charge is scale * Icp * error when scale is 1.
    Every edge falls on the time grid, so the charges are exact."""
    reference = FIRST + PERIOD * np.arange(len(errors))
    divider = reference + OFFSET + np.asarray(errors)
    t = STEP * np.arange(int(round((reference[-1] + PERIOD) / STEP)) + 1)
    current = np.full(t.size, -BLEED)
    for ref, div in zip(reference, divider):
        first, last = sorted((int(round(ref / STEP)), int(round(div / STEP))))
        current[first:last] += scale * ICP * np.sign(div - ref)
    return reference, divider, t, current


def falling_errors(cycles=10, start=1.5e-9, end=0.9e-9):
    return STEP * np.round(np.linspace(start, end, cycles) / STEP)


def counts(cycles=10, modulus=31):
    return np.full(cycles, modulus), np.full(cycles + 1, modulus)


def verdict_of(reference, divider, t, current, lengths=None, moduli=None, **options):
    if lengths is None:
        lengths, moduli = counts()
    return measure.correction(reference, divider, PERIOD, t, current, lengths, moduli,
                              OFFSET, ICP, ICP, **options)


def test_correction_of_a_working_loop_passes():
    errors = falling_errors()
    verdict = verdict_of(*correction_record(errors))
    assert verdict.passed and verdict.paired
    assert verdict.cycles_judged == 10 and verdict.wrong_charges == 0
    assert verdict.ratio_min == pytest.approx(1.0, abs=0.01)
    assert verdict.ratio_max == pytest.approx(1.0, abs=0.01)
    assert np.allclose(verdict.phase_s, OFFSET + errors, rtol=0, atol=1e-15)
    assert np.allclose(verdict.charge_c, ICP * errors, rtol=0.01, atol=0)


def test_correction_early_divider_draws_charge_out():
    errors = -falling_errors()
    verdict = verdict_of(*correction_record(errors))
    assert verdict.passed
    assert np.all(verdict.charge_c < 0)


UP_A, DOWN_A = 120e-6, 80e-6
MIXED = STEP * np.round(np.array([1.6, -1.4, 1.2, -1.1, 0.9, -0.8, 0.7, -0.6, 1.1, -1.3]) * 1e-9 / STEP)


def unequal_record(errors, up=UP_A, down=DOWN_A):
    """Pump pulses of up for a late divider and down for an early one, and
    the bleed always, so every cycle's net charge is its own current times
    its error from the lock offset."""
    reference = FIRST + PERIOD * np.arange(len(errors))
    divider = reference + OFFSET + np.asarray(errors)
    t = STEP * np.arange(int(round((reference[-1] + PERIOD) / STEP)) + 1)
    current = np.full(t.size, -BLEED)
    for ref, div, error in zip(reference, divider, errors):
        current_a = up if error > 0 else down
        # the pulse carries the bleed's 100 fC as well as the correction
        pulse = (current_a * error + BLEED * PERIOD) / (OFFSET + error)
        first, last = sorted((int(round(ref / STEP)), int(round(div / STEP))))
        current[first:last] += pulse * np.sign(div - ref)
    return reference, divider, t, current


def test_correction_with_unequal_up_and_down_currents():
    reference, divider, t, current = unequal_record(MIXED)
    lengths, moduli = counts()
    verdict = measure.correction(reference, divider, PERIOD, t, current, lengths, moduli,
                                 OFFSET, UP_A, DOWN_A)
    assert verdict.passed and verdict.cycles_judged == 10
    assert (verdict.ratio_min, verdict.ratio_max) == pytest.approx((1.0, 1.0), rel=0, abs=2e-3)
    # late cycles carry +120 uA x error, early ones -80 uA x error, in fC
    expected_fc = np.where(MIXED > 0, UP_A, DOWN_A) * MIXED * 1e15
    assert np.allclose(verdict.charge_c * 1e15, expected_fc, rtol=2e-3, atol=0)
    assert verdict.charge_c[0] * 1e15 == pytest.approx(192.0, rel=2e-3, abs=0)
    assert verdict.charge_c[1] * 1e15 == pytest.approx(-112.0, rel=2e-3, abs=0)


def test_correction_with_the_currents_swapped_misreads_every_cycle():
    # up and down given the wrong way round read 120/80 and 80/120
    reference, divider, t, current = unequal_record(MIXED)
    lengths, moduli = counts()
    verdict = measure.correction(reference, divider, PERIOD, t, current, lengths, moduli,
                                 OFFSET, DOWN_A, UP_A)
    assert verdict.ratio_min == pytest.approx(80 / 120, rel=2e-3, abs=0)
    assert verdict.ratio_max == pytest.approx(120 / 80, rel=2e-3, abs=0)


@pytest.mark.parametrize("up, passed", [(235e-6, True), (250e-6, False), (61e-6, True),
                                        (59e-6, False)])
def test_correction_bound_applies_to_the_up_cycles_alone(up, passed):
    # late cycles carry 120 uA x error against a claimed up current, early
    # ones exactly the down current, so only the up ratio moves
    reference, divider, t, current = unequal_record(MIXED)
    lengths, moduli = counts()
    verdict = measure.correction(reference, divider, PERIOD, t, current, lengths, moduli,
                                 OFFSET, up, DOWN_A)
    assert verdict.passed == passed
    assert min(verdict.ratio_min, 1.0) == pytest.approx(min(UP_A / up, 1.0), rel=3e-3, abs=0)


def test_correction_fails_a_dead_pump():
    reference, divider, t, _ = correction_record(falling_errors())
    verdict = verdict_of(reference, divider, t, np.zeros(t.size))
    assert not verdict.passed
    assert verdict.wrong_charges == 10


def test_correction_fails_a_charge_of_the_wrong_sign():
    errors = falling_errors()
    reference, divider, t, current = correction_record(errors, scale=-1.0)
    verdict = verdict_of(reference, divider, t, current)
    assert not verdict.passed
    assert verdict.ratio_max < 0


@pytest.mark.parametrize("scale, expected", [(0.5, True), (2.0, True), (0.45, False),
                                             (2.2, False), (1.0, True)])
def test_correction_charge_within_a_factor_of_two(scale, expected):
    # The bleed is a fixed 100 fC a period, so the pulse is rescaled so that
    # the net charge is exactly scale times Icp times the error.
    errors = falling_errors()
    net = scale * ICP * errors
    pulse = (net + BLEED * PERIOD) / (ICP * (OFFSET + errors))
    reference, divider, t, current = correction_record(errors)
    current = np.full(t.size, -BLEED)
    for ref, div, gain in zip(reference, divider, pulse):
        current[int(round(ref / STEP)):int(round(div / STEP))] += gain * ICP
    verdict = verdict_of(reference, divider, t, current)
    assert verdict.ratio_min == pytest.approx(scale, rel=0.01, abs=0)
    assert verdict.passed == expected


def test_correction_judges_only_cycles_past_half_a_nanosecond():
    errors = np.array([1.5, 1.2, 0.9, 0.6, 0.4, 0.3, -0.2, 0.1, 0.2, 0.3]) * 1e-9
    reference, divider, t, current = correction_record(errors)
    small = np.abs(errors) <= 0.5e-9
    for ref, wrong in zip(reference, small):
        if wrong:
            window = (t >= ref - PERIOD / 2) & (t < ref + PERIOD / 2)
            current[window] = -current[window]
    verdict = verdict_of(reference, divider, t, current)
    assert verdict.cycles_judged == 4
    assert verdict.passed


def test_correction_needs_a_judged_cycle():
    errors = np.full(10, 0.3e-9)
    verdict = verdict_of(*correction_record(errors))
    assert verdict.cycles_judged == 0
    assert not verdict.passed


def test_correction_fails_a_divider_that_stops_after_two_cycles():
    errors = falling_errors()
    reference, divider, t, current = correction_record(errors)
    lengths, moduli = counts(cycles=2)
    verdict = verdict_of(reference, divider[:3], t, current, lengths, moduli)
    assert not verdict.paired
    assert verdict.cycles_counted == 2
    assert not verdict.passed
    verdict = verdict_of(reference, divider, t, current, lengths, moduli)
    assert verdict.paired and not verdict.passed


def test_correction_fails_an_extra_divider_edge():
    reference, divider, t, current = correction_record(falling_errors())
    extra = np.sort(np.append(divider, reference[4] + 4e-9))
    verdict = verdict_of(reference, extra, t, current)
    assert not verdict.paired and not verdict.passed
    early = np.sort(np.append(divider, reference[0] - 4e-9))
    assert not verdict_of(reference, early, t, current).paired


def test_correction_fails_a_missing_divider_edge():
    reference, divider, t, current = correction_record(falling_errors())
    verdict = verdict_of(reference, np.delete(divider, 6), t, current)
    assert not verdict.paired and not verdict.passed


def test_correction_fails_a_wrong_count():
    reference, divider, t, current = correction_record(falling_errors())
    lengths, moduli = counts()
    lengths[7] = 30
    verdict = verdict_of(reference, divider, t, current, lengths, moduli)
    assert verdict.count_errors == 1 and not verdict.passed
    lengths, moduli = counts(cycles=8)
    verdict = verdict_of(reference, divider, t, current, lengths, moduli)
    assert verdict.count_errors == 0 and not verdict.passed


def test_correction_rejects_bad_input():
    reference, divider, t, current = correction_record(falling_errors())
    lengths, moduli = counts()
    with pytest.raises(ValueError, match="moduli asked"):
        verdict_of(reference, divider, t, current, lengths, moduli[:5])
    with pytest.raises(ValueError, match="cover"):
        verdict_of(reference, divider, t[t < 100e-9], current[t < 100e-9])
    current[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        verdict_of(reference, divider, t, current)
    with pytest.raises(ValueError, match="pump_up_a"):
        measure.correction(reference, divider, PERIOD, t, current, lengths, moduli,
                           OFFSET, 0.0, ICP)


def test_cycle_charges_of_a_known_current():
    t = np.linspace(0, 50e-9, 5001)
    # 150 samples of 100 uA from 20 ns: the piecewise-linear pulse holds
    # 150 fC, less 100 fC of bleed, then the bleed alone
    current = np.where((t >= 19.995e-9) & (t < 21.495e-9), 1e-4, 0.0) - 1e-5
    charges = measure.cycle_charges(t, current, [20e-9, 30e-9], PERIOD)
    assert charges * 1e15 == pytest.approx([50.0, -100.0], rel=1e-3, abs=0)


# ------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------

def bands(overlaps, step=30e6, top=3.25e9):
    centres = top - step * np.arange(len(overlaps) + 1)
    ranges = np.full(centres.size, step * 1.5)
    for pair, pct in enumerate(overlaps):
        ranges[pair + 1] = 2 * step * (1 + pct / 100) - ranges[pair]
    return centres - ranges / 2, centres + ranges / 2


def test_band_overlap_known_values():
    f_low, f_high = bands([50.0, 20.0, 40.0])
    assert np.allclose(measure.band_overlap_pct(f_low, f_high), [50.0, 20.0, 40.0], rtol=0,
                       atol=1e-9)


@pytest.mark.parametrize("overlaps", [[50.0, 20.0, 40.0], [40.0, 20.0, 50.0], [15.0, 30.0, 45.0],
                                      [45.0, 30.0, 15.0]])
def test_band_overlap_in_both_code_orders(overlaps):
    # band 0 highest, or the codes given the other way round
    f_low, f_high = bands(overlaps)
    assert np.allclose(measure.band_overlap_pct(f_low, f_high), overlaps, rtol=0, atol=1e-9)
    assert np.allclose(measure.band_overlap_pct(f_low[::-1], f_high[::-1]), overlaps[::-1],
                       rtol=0, atol=1e-9)


def test_band_overlap_reports_a_gap_as_negative():
    f_low, f_high = bands([30.0, -10.0])
    assert np.allclose(measure.band_overlap_pct(f_low, f_high), [30.0, -10.0], rtol=0, atol=1e-9)
    # a step of 30 MHz with the lower band's top 3 MHz under the upper band's bottom
    f_low = np.array([3.215e9, 3.188e9])
    f_high = np.array([3.245e9, 3.212e9])
    assert measure.band_overlap_pct(f_low, f_high) == pytest.approx([-10.0], rel=0, abs=1e-9)


def test_band_overlap_rejects_bad_input():
    with pytest.raises(ValueError, match="same number"):
        measure.band_overlap_pct([1e9, 2e9], [1.5e9])
    with pytest.raises(ValueError, match="above"):
        measure.band_overlap_pct([1e9, 2e9], [0.9e9, 2.5e9])


def test_trapezoid_slowing_fixed_step():
    t = np.arange(0, 10e-9, 6e-12)
    w = 2 * np.pi * 3e9
    assert measure.trapezoid_slowing(t, 0, 10e-9, 3e9) == pytest.approx((w * 6e-12) ** 2 / 12, rel=1e-9,
                                                                   abs=0)
    # (2 pi 3 GHz x 6 ps)^2 / 12 = 1066 ppm
    assert measure.trapezoid_slowing(t, 0, 10e-9, 3e9) * 1e6 == pytest.approx(1065.9, rel=0, abs=0.1)


def test_trapezoid_slowing_weights_long_steps():
    t = np.concatenate([np.arange(0, 5e-9, 2e-12), np.arange(5e-9, 10e-9 + 1e-15, 6e-12)])
    uniform = measure.trapezoid_slowing(np.arange(0, 10e-9, 4e-12), 0, 10e-9, 3e9)
    assert measure.trapezoid_slowing(t, 0, 10e-9, 3e9) > uniform


def test_trapezoid_slowing_needs_steps_and_frequency():
    with pytest.raises(ValueError):
        measure.trapezoid_slowing(np.array([0.0, 1e-9]), 0, 1e-9, 3e9)
    with pytest.raises(ValueError):
        measure.trapezoid_slowing(np.arange(0, 1e-9, 1e-12), 0, 1e-9, float("nan"))
