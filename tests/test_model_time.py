# ==============================================================================
# test_model_time.py             known answers of the stepped loop and spurs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, mash, relock, spurs  # noqa: E402

F_REF, N, ICP, KVCO, V0 = 100e6, 30, 100e-6, 80e6, 0.85


def linear_loop(zeta=0.7, fn=0.4e6):
    """R1 and C1 that give zeta and fn with Icp, Kvco and N."""
    wn = 2 * np.pi * fn
    c1 = ICP * KVCO / (N * wn ** 2)
    r1 = 2 * zeta * wn * N / (ICP * KVCO)
    return loop.Filter(r1, c1, c1 * 1e-4, 0.0, 0.0), wn


def phase_step(zeta, wn, t):
    """Error left from a unit phase step: s / (s^2 + 2 z wn s + wn^2)."""
    wd = wn * np.sqrt(1 - zeta ** 2)
    return np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))


# ------------------------------------------------------------------------------
# Settling against the closed form
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [1.0e-9, -1.0e-9])
def test_linear_phase_step(step):
    zeta = 0.7
    filt, wn = linear_loop(zeta)
    coefficients = [KVCO, N * F_REF - KVCO * V0]
    result = relock.settle(coefficients, V0, step, ICP, ICP, 0.0, 0.0, filt, np.full(600, N))
    expected = step * phase_step(zeta, wn, result["time"])
    assert np.max(np.abs(result["phase"] - expected)) < 0.05 * abs(step)
    peak = np.argmin(result["phase"] * np.sign(step))
    assert np.sign(result["phase"][peak]) == -np.sign(step)


def test_settle_frequency_error_is_removed():
    filt, _ = linear_loop()
    coefficients = [KVCO, N * F_REF - KVCO * V0]
    result = relock.settle(coefficients, V0 + 0.02, 0.0, ICP, ICP, 0.0, 0.0, filt, np.full(800, N))
    assert abs(result["vctrl"][-1] - V0) < 1e-3
    assert abs(result["c1"][-1] - V0) < 1e-3
    # the oscillator starts fast, so the divider edge first comes early
    assert result["phase"][5] < 0


def test_settle_rejects_bad_input():
    filt, _ = linear_loop()
    with pytest.raises(ValueError):
        relock.settle([KVCO, 3e9], V0, np.nan, ICP, ICP, 0.0, 0.0, filt, np.full(10, N))
    with pytest.raises(ValueError):
        relock.settle([KVCO, 3e9], V0, 0.0, -ICP, ICP, 0.0, 0.0, filt, np.full(10, N))
    with pytest.raises(ValueError):
        relock.settle([KVCO, 3e9], V0, 0.0, ICP, ICP, 0.0, 0.0, filt, [N])


def test_lock_offset_from_bleed():
    pump = relock.stepping.Pump(100e-6, 98e-6, 10e-6, 300e-12)
    assert pump.lock_offset(10e-9) == pytest.approx((10e-6 * 10e-9 - 2e-6 * 300e-12) / 100e-6)


# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------

def test_relock_time_of_a_decay():
    period, f_out = 10e-9, 3e9
    k = np.arange(2000)
    baseline = np.zeros(k.size)
    theta = 1e-9 * f_out * np.exp(-k / 100.0)
    # phase 1 ns exp(-k/100) is inside 20 ps after k = 100 ln 50 = 391, and
    # the frequency, 3 (1 - exp(-0.01)) / 30 = 995 ppm exp(-k/100), inside
    # 10 ppm after k = 100 ln 99.5 = 460
    time = relock.relock_time(theta, baseline, f_out, period, 30.0)
    assert time == pytest.approx(461 * period, abs=1.5 * period)
    slow = relock.relock_time(theta, baseline, f_out, period, 300.0)
    assert slow == pytest.approx(392 * period, abs=1.5 * period)


def test_relock_time_rejects_unsettled_runs():
    k = np.arange(1000)
    with pytest.raises(ValueError):
        relock.relock_time(1e-3 * k, np.zeros(k.size), 3e9, 10e-9, 30.0)
    with pytest.raises(ValueError):
        relock.relock_time(np.zeros(100), np.zeros(99), 3e9, 10e-9, 30.0)


def test_relock_grows_with_the_restore_error():
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12, 0.3e-12, ((32e3, 2.4e-12),))
    moduli = mash.moduli(30, (1 << 23) + (1 << 12), relock.RELOCK_CYCLES)
    coefficients = [80e6, 30.5 * F_REF - 80e6 * V0]
    worst, times = relock.relock(coefficients, V0, 100e-6, 100e-6, 10e-6, 300e-12, 0.0, filt, moduli)
    assert 0.5e-6 < worst < 15e-6
    assert len(times) == 12
    keep = relock.RESTORE_ERROR
    try:
        relock.RESTORE_ERROR = 2 * keep
        larger, _ = relock.relock(coefficients, V0, 100e-6, 100e-6, 10e-6, 300e-12, 0.0, filt, moduli)
    finally:
        relock.RESTORE_ERROR = keep
    assert larger > worst


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.02, 0.002])
def test_spur_of_a_known_modulation(amplitude):
    k = np.arange(8192)
    rng = np.random.default_rng(7)
    phase = amplitude * np.sin(2 * np.pi * 0.01237 * k + 0.4) + 1e-5 * rng.standard_normal(k.size)
    level, where = spurs.tone_dbc(phase)
    assert level == pytest.approx(20 * np.log10(amplitude / 2), abs=0.3)
    assert where == pytest.approx(0.01237 * F_REF, abs=F_REF / 8192)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_picks_the_larger_tone_in_both_orders(first, second):
    k = np.arange(8192)
    phase = first * np.sin(2 * np.pi * 0.011 * k) + second * np.sin(2 * np.pi * 0.2 * k)
    level, where = spurs.tone_dbc(phase)
    assert level == pytest.approx(20 * np.log10(max(first, second) / 2), abs=0.3)
    assert where == pytest.approx((0.011 if first > second else 0.2) * F_REF, rel=2e-3)


def test_noise_alone_is_no_tone():
    rng = np.random.default_rng(3)
    level, where = spurs.tone_dbc(1e-3 * rng.standard_normal(8192))
    assert where is None
    assert level < 20 * np.log10(1e-3)


def test_spur_rejects_garbled_records():
    with pytest.raises(ValueError):
        spurs.tone_dbc(np.full(8192, np.nan))
    with pytest.raises(ValueError):
        spurs.tone_dbc(np.zeros(16))


def test_stepped_loop_passes_a_small_pump_mismatch():
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12, 0.3e-12, ((32e3, 2.4e-12),))
    cases = [dict(n_int=30, frac=int(0.25 * mash.FULL_SCALE) + 1, f0=30.25e8, kvco=80e6, v0=V0,
                  up=100e-6, down=98e-6, bleed=10e-6)]
    worst, index, levels, tones = spurs.worst_spur(filt, cases, 300e-12, cycles=2048, settle=256)
    assert index == 0
    assert -120 < worst < -20


def test_curved_oscillator_phase_at_a_steady_voltage():
    # every node at 1.0 V, no current: theta grows by f(1.0 V) dt exactly,
    # although the curve is linearised about 0.85 V
    from model import stepping
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12)
    coefficients = [-4e7, 1.6e8, 2.9e9]
    oscillator = stepping.Oscillator(coefficients, np.array([0.85]))
    pump = stepping.Pump(100e-6, 100e-6, 0.0, 0.0)
    stepped = stepping.Loop(filt, oscillator, pump, 1e-8, 1)
    q = stepped.modes.modal(np.full((1, len(stepped.modes.names)), 1.0))
    _, theta = stepped._advance(q, np.zeros(1), np.array([7e-9]), np.zeros(1))
    assert theta[0] == pytest.approx(np.polyval(coefficients, 1.0) * 7e-9, rel=1e-12)
