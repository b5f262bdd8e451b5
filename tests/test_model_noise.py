# ==============================================================================
# test_model_noise.py            known answers of the noise model
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, mash, noise  # noqa: E402

BOLTZMANN = 1.380649e-23


def tank(points=32, dc=0.0, white=1e-23, flicker=0.0):
    """Ideal LC tank: a sine ISF of rms 1/sqrt(2), noise flat over the cycle."""
    phase = 2 * np.pi * np.arange(points) / points
    isf = SimpleNamespace(phase=phase, gamma=-np.sin(phase) + dc, q_max=1.4e-12 * 0.55,
                          f0=3.05e9, amplitude=0.55)
    device = SimpleNamespace(phase=phase, white=np.full(points, white),
                             flicker=np.full(points, flicker))
    return isf, device


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def test_sine_isf_rms():
    isf, _ = tank()
    assert noise.isf_rms(isf.phase, isf.gamma) == pytest.approx(1 / np.sqrt(2), rel=1e-9)


def test_textbook_tank_phase_noise():
    # resistor noise 4kT/R across a tank of C at amplitude V:
    # L = kT / (R C^2 V^2 dw^2), the Leeson figure with no excess noise
    r, c, v = 300.0, 1.4e-12, 0.55
    isf, device = tank(white=4 * BOLTZMANN * 300 / r)
    isf.q_max = c * v
    f = np.array([1e5, 1e6, 1e7])
    expected = BOLTZMANN * 300 / (r * c ** 2 * v ** 2 * (2 * np.pi * f) ** 2)
    assert np.allclose(noise.oscillator_ssb(f, isf, device), expected, rtol=1e-6)


def test_flicker_enters_through_the_isf_dc_value():
    isf, device = tank(white=1e-23, flicker=1e-17)
    flat = noise.oscillator_ssb(np.array([1e3]), isf, device)
    isf_dc, device_dc = tank(dc=0.2, white=1e-23, flicker=1e-17)
    upconverted = noise.oscillator_ssb(np.array([1e3]), isf_dc, device_dc)
    white_only = noise.oscillator_ssb(np.array([1e3]), *tank(dc=0.2, white=1e-23))
    # DC of 0.2 adds 0.04 * flicker / f over the white term of mean(gamma^2) * white
    rms2 = 0.5 + 0.04
    assert upconverted / white_only == pytest.approx(1 + 0.04 * 1e-17 / 1e3 / (rms2 * 1e-23), rel=1e-6)
    assert flat == pytest.approx(noise.oscillator_ssb(np.array([1e3]), *tank(white=1e-23)), rel=1e-9)
    assert noise.flicker_corner(isf_dc, device_dc) == pytest.approx(0.04 * 1e-17 / (rms2 * 1e-23))


def test_oscillator_rejects_bad_inputs():
    isf, device = tank()
    device.white = device.white.copy()
    device.white[3] = np.nan
    with pytest.raises(ValueError):
        noise.oscillator_ssb(np.array([1e6]), isf, device)
    isf, device = tank()
    device.phase = device.phase[:16]
    with pytest.raises(ValueError):
        noise.oscillator_ssb(np.array([1e6]), isf, device)
    isf, device = tank()
    isf.q_max = 0.0
    with pytest.raises(ValueError):
        noise.oscillator_ssb(np.array([1e6]), isf, device)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_phase_noise_integral():
    f = noise.grid()
    level = 1e-13
    variance = noise.integrate(f, np.full(f.size, level))
    assert variance == pytest.approx(level * (50e6 - 10e3), rel=1e-9)
    f_out = 3.05e9
    assert noise.jitter_s(f, np.full(f.size, level), f_out) == pytest.approx(
        np.sqrt(level * (50e6 - 10e3)) / (2 * np.pi * f_out), rel=1e-9)


def test_integral_of_a_one_over_f_squared_spectrum():
    f = noise.grid(20000)
    expected = 1e-3 * (1 / 10e3 - 1 / 50e6)
    assert noise.integrate(f, 1e-3 / f ** 2) == pytest.approx(expected, rel=1e-4)


def test_integration_rejects_bad_spectra():
    f = noise.grid(100)
    with pytest.raises(ValueError):
        noise.integrate(f, np.full(f.size, -1.0))
    with pytest.raises(ValueError):
        noise.integrate(f[:50], np.ones(50))
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones(99))


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------

def test_mash_factor_against_the_real_sequence():
    """Variance of the divider phase 2 pi sum(y - frac) from the modulator's
    own sequence equals the integral of the one-sided formula up to fref/2:
    (2 pi)^2 x 2 / 12 for a second-order shaping."""
    frac = (1 << 23) + (1 << 12)
    y = mash.offsets(frac, 1 << 17)
    phase = 2 * np.pi * np.cumsum(y - frac / mash.FULL_SCALE)
    measured = np.var(phase[1000:])
    f = np.linspace(0, 50e6, 200001)
    formula = noise.integrate(f[1:], noise.mash_divider_phase(f[1:]), band=(f[1], 50e6))
    assert formula == pytest.approx((2 * np.pi) ** 2 * 2 / 12, rel=1e-3)
    assert measured == pytest.approx(formula, rel=0.05)


def test_mash_is_high_pass():
    low, high = noise.mash_divider_phase(np.array([1e5, 1e7]))
    assert high / low == pytest.approx((np.sin(np.pi * 0.1) / np.sin(np.pi * 1e-3)) ** 2, rel=1e-9)


# ------------------------------------------------------------------------------
# Sources through the loop
# ------------------------------------------------------------------------------

def loopset():
    return dict(icp=100e-6, filt=loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12, 0.3e-12,
                                             ((32e3, 2.4e-12),)),
                kvco=80e6, n=30.5, f_ref=100e6)


def test_reference_is_lowpassed_with_gain_n_squared():
    f = np.array([1e3, 1e8])
    spectra = noise.phase_noise(f, loopset())
    assert spectra["reference"][0] == pytest.approx(2e-15 * 30.5 ** 2, rel=1e-3)
    assert spectra["reference"][1] < 1e-3 * spectra["reference"][0]


def test_vctrl_noise_through_kvco_over_f():
    f = np.array([1e9])
    spectra = noise.phase_noise(f, loopset(), filter_vctrl=np.array([1e-16]))
    assert spectra["filter"][0] == pytest.approx(1e-16 * (80e6 / 1e9) ** 2, rel=1e-3)


def test_pump_noise_referred_through_two_pi_over_icp():
    f = np.array([1e3])
    spectra = noise.phase_noise(f, loopset(), pump_current=np.array([1e-24]))
    assert spectra["pump"][0] == pytest.approx(1e-24 * (2 * np.pi / 100e-6) ** 2 * 30.5 ** 2, rel=1e-3)


def test_pump_slow_noise_weighted_by_duty_squared():
    # source noise only below 20 MHz: nothing folds back to 1 MHz
    spectrum = SimpleNamespace(f=np.array([1e3, 2e7, 2.1e7, 1e9]),
                               on=np.array([4e-24, 4e-24, 1e-24, 1e-24]),
                               idle=np.full(4, 1e-24))
    weighted = noise.pump_current_noise(spectrum, np.array([1e6]), 1.3e-9, 0.3e-9, 10e-9)
    assert weighted[0] == pytest.approx(1e-24 + (0.13 ** 2 + 0.03 ** 2) * 3e-24, rel=1e-6)


def test_pump_broadband_noise_weighted_by_duty():
    # flat far above the reference: the folded sum approaches tau / T
    spectrum = SimpleNamespace(f=np.array([1e3, 1e12]), on=np.array([4e-24, 4e-24]),
                               idle=np.array([1e-24, 1e-24]))
    weighted = noise.pump_current_noise(spectrum, np.array([1e6]), 1.3e-9, 0.3e-9, 10e-9)
    assert weighted[0] == pytest.approx(1e-24 + 0.16 * 3e-24, rel=2e-3)


def test_pump_on_time_outside_the_period_fails():
    spectrum = SimpleNamespace(f=np.array([1e3, 1e9]), on=np.array([4e-24, 4e-24]),
                               idle=np.array([1e-24, 1e-24]))
    with pytest.raises(ValueError):
        noise.pump_current_noise(spectrum, np.array([1e6]), 11e-9, 0.3e-9, 10e-9)
    spectrum.on = np.array([np.nan, 4e-24])
    with pytest.raises(ValueError):
        noise.pump_current_noise(spectrum, np.array([1e6]), 1.3e-9, 0.3e-9, 10e-9)
