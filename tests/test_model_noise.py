# ==============================================================================
# test_model_noise.py            known answers of the noise model
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.signal import welch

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
    assert noise.isf_rms(isf.phase, isf.gamma) == pytest.approx(1 / np.sqrt(2), rel=1e-9, abs=0)


def db(x):
    return 10 * np.log10(x)


def test_textbook_tank_phase_noise():
    # resistor noise 4kT/R across a tank of C at amplitude V:
    # L = kT / (R C^2 V^2 dw^2), the Leeson figure with no excess noise
    r, c, v = 300.0, 1.4e-12, 0.55
    isf, device = tank(white=4 * BOLTZMANN * 300 / r)
    isf.q_max = c * v
    f = np.array([1e5, 1e6, 1e7])
    expected = BOLTZMANN * 300 / (r * c ** 2 * v ** 2 * (2 * np.pi * f) ** 2)
    assert db(noise.oscillator_ssb(f, isf, device)) == pytest.approx(db(expected), rel=0, abs=0.01)
    # 300 Ohm, 1.4 pF, 0.55 V at 1 MHz, worked by hand
    assert db(noise.oscillator_ssb(np.array([1e6]), isf, device))[0] == pytest.approx(
        -122.29, rel=0, abs=0.01)


def test_flicker_enters_through_the_isf_dc_value():
    isf, device = tank(white=1e-23, flicker=1e-17)
    flat = noise.oscillator_ssb(np.array([1e3]), isf, device)
    isf_dc, device_dc = tank(dc=0.2, white=1e-23, flicker=1e-17)
    upconverted = noise.oscillator_ssb(np.array([1e3]), isf_dc, device_dc)
    white_only = noise.oscillator_ssb(np.array([1e3]), *tank(dc=0.2, white=1e-23))
    # DC of 0.2 adds 0.04 * flicker / f over the white term of mean(gamma^2) * white
    rms2 = 0.5 + 0.04
    assert upconverted / white_only == pytest.approx(1 + 0.04 * 1e-17 / 1e3 / (rms2 * 1e-23),
                                                      rel=1e-6, abs=0)
    assert db(flat) == pytest.approx(db(noise.oscillator_ssb(np.array([1e3]), *tank(white=1e-23))),
                                     rel=0, abs=1e-6)
    # 0.04 x 1e-17 / (0.54 x 1e-23) = 74.07 kHz
    assert noise.flicker_corner(isf_dc, device_dc) / 1e3 == pytest.approx(74.07, rel=0, abs=0.01)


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

def flat(dbc_per_hz, points=4000):
    """One-sided S_phi of a flat L(f) over the jitter band."""
    f = noise.grid(points)
    return f, np.full(f.size, 2 * 10 ** (dbc_per_hz / 10))


@pytest.mark.parametrize("dbc_per_hz, f_out, expected_ps", [
    # sqrt(2 x 10^(L/10) x 49.99 MHz) / (2 pi f_out), worked by hand
    (-110.0, 3.05e9, 1.6500),
    (-100.0, 3.05e9, 5.2177),
    (-120.0, 2.92e9, 0.5450),
])
def test_flat_phase_noise_jitter_in_ps(dbc_per_hz, f_out, expected_ps):
    f, spectrum = flat(dbc_per_hz)
    assert noise.jitter_s(f, spectrum, f_out) * 1e12 == pytest.approx(expected_ps, rel=0, abs=1e-4)
    variance_db = 10 * np.log10(noise.integrate(f, spectrum))
    assert variance_db == pytest.approx(dbc_per_hz + 10 * np.log10(2 * 49.99e6), rel=0, abs=1e-4)


def test_jitter_counts_the_band_alone():
    # -110 dBc/Hz from 1 kHz to 1 GHz, integrated from 10 kHz to 50 MHz only
    f = np.unique(np.concatenate([np.logspace(3, 9, 601), [50e6]]))
    spectrum = np.full(f.size, 2e-11)
    assert noise.jitter_s(f, spectrum, 3.05e9) * 1e12 == pytest.approx(1.6500, rel=0, abs=1e-4)


def test_integral_of_a_one_over_f_squared_spectrum():
    f = noise.grid(20000)
    expected = 1e-3 * (1 / 10e3 - 1 / 50e6)
    assert noise.integrate(f, 1e-3 / f ** 2) == pytest.approx(expected, rel=1e-4, abs=0)


def test_integration_rejects_bad_spectra():
    f = noise.grid(100)
    with pytest.raises(ValueError):
        noise.integrate(f, np.full(f.size, -1.0))
    with pytest.raises(ValueError):
        noise.integrate(f[:50], np.ones(50))
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones(99))


def test_grid_spans_the_jitter_band_upward():
    f = noise.grid(100)
    assert (f[0], f[-1]) == pytest.approx((10e3, 50e6), rel=1e-12, abs=0)
    assert np.all(np.diff(f) > 0)


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------

FRAC = (1 << 23) + (1 << 12)


@pytest.fixture(scope="module")
def mash_offsets():
    return mash.offsets(FRAC, 1 << 17) - FRAC / mash.FULL_SCALE


def test_mash_factor_against_the_real_sequence(mash_offsets):
    """Variance of the divider phase 2 pi sum(y - frac) from the modulator's
    own sequence equals the integral of the one-sided formula up to fref/2:
    (2 pi)^2 x 2 / 12 for a second-order shaping."""
    phase = 2 * np.pi * np.cumsum(mash_offsets)
    measured = np.var(phase[1000:])
    f = np.linspace(0, 50e6, 200001)
    formula = noise.integrate(f[1:], noise.mash_divider_phase(f[1:]), band=(f[1], 50e6))
    assert formula == pytest.approx((2 * np.pi) ** 2 * 2 / 12, rel=1e-3, abs=0)
    assert measured == pytest.approx(formula, rel=0.05, abs=0)


def test_mash_modulus_noise_rises_40_db_a_decade(mash_offsets):
    """The modulus noise of the real sequence is the model's divider phase
    times (2 sin(pi f / fref))^2 / (2 pi)^2, within 0.5 dB in every band,
    and rises 40 dB a decade."""
    f, measured = welch(mash_offsets, fs=100e6, window="hann", nperseg=4096, detrend=False,
                        scaling="density")
    model = noise.mash_divider_phase(f) * (2 * np.sin(np.pi * f / 100e6)) ** 2 / (2 * np.pi) ** 2
    for low, high in ((2e5, 4e5), (1e6, 2e6), (5e6, 1e7), (2e7, 4e7)):
        inside = (f >= low) & (f < high)
        error_db = 10 * np.log10(measured[inside].sum() / model[inside].sum())
        assert error_db == pytest.approx(0.0, rel=0, abs=0.5)
    inside = (f >= 1e5) & (f <= 1e7)
    slope = np.polyfit(np.log10(f[inside]), 10 * np.log10(measured[inside]), 1)[0]
    assert slope == pytest.approx(40.0, rel=0, abs=1.0)


def test_mash_divider_phase_level_and_slope():
    # 2 (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^2 at 1 MHz: -95.86 dB rad^2/Hz,
    # rising 20 dB a decade in phase (40 in modulus)
    low, high = noise.mash_divider_phase(np.array([1e5, 1e6]))
    assert 10 * np.log10(high) == pytest.approx(-95.86, rel=0, abs=0.01)
    assert 10 * np.log10(high / low) == pytest.approx(20.0, rel=0, abs=0.01)
    first = noise.mash_divider_phase(np.array([1e6]), order=1)[0]
    assert 10 * np.log10(first) == pytest.approx(10 * np.log10(2 * (2 * np.pi) ** 2 / 12e8),
                                                 rel=0, abs=1e-9)


def test_mash_is_high_pass():
    low, high = noise.mash_divider_phase(np.array([1e5, 1e7]))
    assert high / low == pytest.approx((np.sin(np.pi * 0.1) / np.sin(np.pi * 1e-3)) ** 2,
                                       rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Sources through the loop
# ------------------------------------------------------------------------------

def loopset(n=30.5):
    return dict(icp=100e-6, filt=loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12, 0.3e-12,
                                             ((32e3, 2.4e-12),)),
                kvco=80e6, n=n, f_ref=100e6)


def wide_loopset(n=30.5):
    """R1 and C1 alone, |L| = 100 at 50 MHz and the zero at 1 kHz, so the
    whole jitter band lies deep inside the loop."""
    r1 = 100 * 2 * np.pi * 50e6 * n / (100e-6 * 80e6)
    return dict(icp=100e-6, filt=loop.Filter(r1, 1 / (2 * np.pi * 1e3 * r1), 0.0, 0.0, 0.0),
                kvco=80e6, n=n, f_ref=100e6)


def test_reference_is_lowpassed_with_gain_n_squared():
    f = np.array([1e3, 1e8])
    spectra = noise.phase_noise(f, loopset())
    assert spectra["reference"][0] == pytest.approx(2e-15 * 30.5 ** 2, rel=1e-3, abs=0)
    assert spectra["reference"][1] < 1e-3 * spectra["reference"][0]


@pytest.mark.parametrize("n", [29.2, 30.5])
def test_reference_jitter_end_to_end(n):
    # -150 dBc/Hz flat, multiplied by N: sqrt(2e-15 x 49.99 MHz) / (2 pi 100 MHz),
    # 0.5032 ps whatever N
    f = noise.grid()
    spectra = noise.phase_noise(f, wide_loopset(n))
    level_db = 10 * np.log10(spectra["reference"] / 2)
    assert level_db == pytest.approx(np.full(f.size, -150 + 20 * np.log10(n)), rel=0, abs=0.01)
    assert noise.jitter_s(f, spectra["reference"], n * 100e6) * 1e12 == pytest.approx(
        0.5032, rel=0, abs=1e-4)


@pytest.mark.parametrize("n", [29.2, 30.5])
def test_mash_at_the_output_in_band(n):
    # |H / N|^2 times the divider phase: in band the formula itself, whatever N
    f = np.array([1e4, 1e5, 1e6, 1e7])
    spectra = noise.phase_noise(f, wide_loopset(n))
    expected = 10 * np.log10(noise.mash_divider_phase(f))
    assert 10 * np.log10(spectra["mash"]) == pytest.approx(expected, rel=0, abs=0.01)
    assert 10 * np.log10(spectra["mash"][1] / spectra["mash"][0]) == pytest.approx(
        20.0, rel=0, abs=0.01)


@pytest.mark.parametrize("n", [29.2, 30.5])
def test_mash_through_the_normalised_closed_loop(n):
    f = np.logspace(4, 7.5, 8)
    settings = loopset(n)
    spectra = noise.phase_noise(f, settings)
    through = np.abs(loop.closed_loop(f, settings["icp"], settings["filt"], settings["kvco"], n) / n) ** 2
    expected = 10 * np.log10(noise.mash_divider_phase(f) * through)
    assert 10 * np.log10(spectra["mash"]) == pytest.approx(expected, rel=0, abs=0.01)


def test_oscillator_high_passed_and_doubled():
    # osc S_phi = 2 L(f) |1 / (1 + L)|^2: far above the loop the free-running
    # L(f) plus 3 dB, deep inside it suppressed by |L|^2
    isf, device = tank(white=4e-23)
    settings = loopset()
    f = np.array([1e4, 4e7])
    spectra = noise.phase_noise(f, settings, isf, device)
    free = noise.oscillator_ssb(f, isf, device)
    gain = loop.open_loop(f, settings["icp"], settings["filt"], settings["kvco"], settings["n"])
    expected = 10 * np.log10(2 * free / np.abs(1 + gain) ** 2)
    assert 10 * np.log10(spectra["osc"]) == pytest.approx(expected, rel=0, abs=0.01)
    assert 10 * np.log10(spectra["osc"][1] / free[1]) == pytest.approx(3.01, rel=0, abs=0.05)
    assert 10 * np.log10(spectra["osc"][0] / free[0]) < -40


def test_vctrl_noise_through_kvco_over_f():
    f = np.array([1e9])
    spectra = noise.phase_noise(f, loopset(), filter_vctrl=np.array([1e-16]))
    # 1e-16 V^2/Hz x (80 MHz/V / 1 GHz)^2, far above the loop: -181.94 dB rad^2/Hz
    assert 10 * np.log10(spectra["filter"][0]) == pytest.approx(-181.94, rel=0, abs=0.01)


def test_pump_noise_referred_through_two_pi_over_icp():
    f = np.array([1e3])
    spectra = noise.phase_noise(f, loopset(), pump_current=np.array([1e-24]))
    # 1e-24 A^2/Hz x (2 pi / 100 uA)^2 x 30.5^2 in band: -114.35 dB rad^2/Hz
    assert 10 * np.log10(spectra["pump"][0]) == pytest.approx(-114.35, rel=0, abs=0.01)


def test_log_interp_is_exact_on_its_points_and_floors_a_zero():
    f_known = np.array([1e3, 1e5, 1e7])
    values = np.array([1e-20, 1e-22, 0.0])
    found = noise.log_interp(np.array([1e3, 1e4, 1e5]), f_known, values, "case")
    assert 10 * np.log10(found) == pytest.approx([-200.0, -210.0, -220.0], rel=0, abs=1e-9)
    # a zero is taken as 30 decades below the largest value (-500 dB), so
    # halfway from -220 dB in log frequency it reads -360 dB
    halfway = noise.log_interp(np.array([1e6]), f_known, values, "case")[0]
    assert 10 * np.log10(halfway) == pytest.approx(-360.0, rel=0, abs=1e-6)


def test_pump_slow_noise_weighted_by_duty_squared():
    # source noise only below 20 MHz: nothing folds back to 1 MHz
    spectrum = SimpleNamespace(f=np.array([1e3, 2e7, 2.1e7, 1e9]),
                               on=np.array([4e-24, 4e-24, 1e-24, 1e-24]),
                               idle=np.full(4, 1e-24))
    weighted = noise.pump_current_noise(spectrum, np.array([1e6]), 1.3e-9, 0.3e-9, 10e-9)
    assert weighted[0] == pytest.approx(1e-24 + (0.13 ** 2 + 0.03 ** 2) * 3e-24, rel=1e-6, abs=0)


def test_pump_broadband_noise_weighted_by_duty():
    # flat far above the reference: the folded sum approaches tau / T
    spectrum = SimpleNamespace(f=np.array([1e3, 1e12]), on=np.array([4e-24, 4e-24]),
                               idle=np.array([1e-24, 1e-24]))
    weighted = noise.pump_current_noise(spectrum, np.array([1e6]), 1.3e-9, 0.3e-9, 10e-9)
    assert weighted[0] == pytest.approx(1e-24 + 0.16 * 3e-24, rel=2e-3, abs=0)


def test_pump_on_time_outside_the_period_fails():
    spectrum = SimpleNamespace(f=np.array([1e3, 1e9]), on=np.array([4e-24, 4e-24]),
                               idle=np.array([1e-24, 1e-24]))
    with pytest.raises(ValueError):
        noise.pump_current_noise(spectrum, np.array([1e6]), 11e-9, 0.3e-9, 10e-9)
    spectrum.on = np.array([np.nan, 4e-24])
    with pytest.raises(ValueError):
        noise.pump_current_noise(spectrum, np.array([1e6]), 1.3e-9, 0.3e-9, 10e-9)
