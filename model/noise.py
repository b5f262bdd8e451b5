# ==============================================================================
# noise.py                       output phase noise by source and jitter
# ==============================================================================
# Every spectrum here is one-sided phase noise at the output, S_phi in
# rad^2/Hz; L(f) = S_phi / 2 where a single-sideband figure is printed.

import numpy as np

from model import loop

F_REF           = 100e6
JITTER_BAND     = (10e3, 50e6)
REFERENCE_DBC   = -150.0
SOURCES         = ("osc", "filter", "pump", "reference", "mash")


# ------------------------------------------------------------------------------
# Oscillator (Hajimiri and Lee)
# ------------------------------------------------------------------------------

def _cycle_mean(phase, values):
    """Mean over one period of samples taken at the given phases."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.size != values.size or phase.size < 8:
        raise ValueError("impulse sensitivity needs at least 8 phases, one value each")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise ValueError("impulse sensitivity holds NaN or infinite values")
    order = np.argsort(phase)
    x = phase[order]
    y = values[order]
    if x[0] < 0 or x[-1] >= 2 * np.pi or np.any(np.diff(x) <= 0):
        raise ValueError("phases must be distinct and within 0 to 2 pi")
    x = np.concatenate([x, [x[0] + 2 * np.pi]])
    y = np.concatenate([y, [y[0]]])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * np.pi))


def isf_rms(phase, gamma):
    return np.sqrt(_cycle_mean(phase, np.square(gamma)))


def oscillator_ssb(f, isf, device):
    """L(f) of the free-running oscillator, linear.

    White:   mean(Gamma^2 i_w^2) / (2 q_max^2 dw^2)
    Flicker: mean(Gamma i_f)^2 / f / (2 q_max^2 dw^2), through the ISF's
    DC value, so the 1/f^3 corner falls where the two are equal.
    """
    if not np.allclose(np.sort(isf.phase), np.sort(device.phase)):
        raise ValueError("device noise and impulse sensitivity are on different phases")
    if not (isf.q_max > 0 and np.isfinite(isf.q_max)):
        raise ValueError(f"q_max {isf.q_max} is not positive")
    order_isf = np.argsort(isf.phase)
    order_dev = np.argsort(device.phase)
    phase = np.asarray(isf.phase)[order_isf]
    gamma = np.asarray(isf.gamma, dtype=float)[order_isf]
    white = np.asarray(device.white, dtype=float)[order_dev]
    flicker = np.asarray(device.flicker, dtype=float)[order_dev]
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("device noise must not be negative")
    white_term = _cycle_mean(phase, gamma ** 2 * white)
    flicker_term = _cycle_mean(phase, gamma * np.sqrt(flicker)) ** 2
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    return (white_term + flicker_term / f) / (2 * isf.q_max ** 2 * omega ** 2)


def flicker_corner(isf, device):
    """Offset below which the 1/f^3 region dominates."""
    white = _cycle_mean(isf.phase, np.square(isf.gamma) * np.asarray(device.white))
    flicker = _cycle_mean(isf.phase, np.asarray(isf.gamma) * np.sqrt(device.flicker)) ** 2
    return flicker / white if white > 0 else float("inf")


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------

def mash_divider_phase(f, order=2, f_ref=F_REF):
    """One-sided phase at the divider from a MASH of the given order,
    in output radians: 2 x (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^(2(m-1))."""
    f = np.asarray(f, dtype=float)
    shaping = (2 * np.sin(np.pi * f / f_ref)) ** (2 * (order - 1))
    return 2 * (2 * np.pi) ** 2 / (12 * f_ref) * shaping


# ------------------------------------------------------------------------------
# Sources at the output
# ------------------------------------------------------------------------------

def log_interp(f, f_known, values, name):
    f_known = np.asarray(f_known, dtype=float)
    values = np.asarray(values, dtype=float)
    if f_known.size < 2 or f_known.size != values.size:
        raise ValueError(f"{name}: spectrum needs matching frequencies and values")
    if not (np.all(np.isfinite(values)) and np.all(values >= 0) and np.all(f_known > 0)):
        raise ValueError(f"{name}: spectrum holds negative, NaN or infinite values")
    if np.any(np.diff(f_known) <= 0):
        raise ValueError(f"{name}: frequencies must rise")
    floor = max(values.max() * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_known), np.log(np.maximum(values, floor))))


def pump_current_noise(pump_noise, f, on_time_up, on_time_down, period):
    """Pump output noise with each source gated onto the output.

    A source's own noise (on less idle) reaches the output only while its
    switch is on, for a pulse of tau in every period T. Gating by a periodic
    pulse w(t) folds the spectrum: S(f) = sum_k |W_k|^2 S(|f - k fref|),
    |W_k| = (tau / T) |sinc(k tau / T)|, so slow noise is weighted by
    (tau / T)^2 and broadband noise by tau / T. The measured spectrum of the
    up source stands for the down source too, and the bleed is always on.
    """
    on_time_up, on_time_down = float(on_time_up), float(on_time_down)
    for name, value in (("up", on_time_up), ("down", on_time_down)):
        if not 0 <= value <= period:
            raise ValueError(f"{name} on-time {value} is outside 0 to the period")
    f = np.asarray(f, dtype=float)
    idle = log_interp(f, pump_noise.f, pump_noise.idle, "pump idle")
    f_ref = 1 / period
    top = float(np.max(pump_noise.f))
    harmonics = np.arange(-int(top // f_ref), int(top // f_ref) + 1)
    weight = sum((tau / period * np.sinc(harmonics * tau / period)) ** 2
                 for tau in (on_time_up, on_time_down))
    shifted = np.abs(f[:, None] - harmonics[None, :] * f_ref)
    inside = (shifted >= np.min(pump_noise.f)) & (shifted <= top)
    shifted = np.clip(shifted, np.min(pump_noise.f), top)
    on = log_interp(shifted.ravel(), pump_noise.f, pump_noise.on, "pump on").reshape(shifted.shape)
    off = log_interp(shifted.ravel(), pump_noise.f, pump_noise.idle, "pump idle").reshape(shifted.shape)
    source = np.where(inside, np.maximum(on - off, 0.0), 0.0)
    return idle + source @ weight


def phase_noise(f, loopset, isf=None, device=None, pump_current=None, filter_vctrl=None):
    """{source: S_phi(f)} at the output.

    loopset holds icp, filt, kvco (Hz/V), n and f_ref. pump_current is
    the pump's output current noise (A^2/Hz) and filter_vctrl the noise at
    vctrl with the pump open (V^2/Hz), both on f.
    """
    f = np.asarray(f, dtype=float)
    icp, filt, kvco, n = loopset["icp"], loopset["filt"], loopset["kvco"], loopset["n"]
    f_ref = loopset.get("f_ref", F_REF)
    gain = loop.open_loop(f, icp, filt, kvco, n)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    through = np.abs(n * gain / (1 + gain)) ** 2

    spectra = {}
    if isf is not None:
        spectra["osc"] = 2 * oscillator_ssb(f, isf, device) * high_pass
    if filter_vctrl is not None:
        spectra["filter"] = np.asarray(filter_vctrl) * (kvco / f) ** 2 * high_pass
    if pump_current is not None:
        spectra["pump"] = np.asarray(pump_current) * (2 * np.pi / icp) ** 2 * through
    spectra["reference"] = 2 * 10 ** (REFERENCE_DBC / 10) * through
    spectra["mash"] = mash_divider_phase(f, 2, f_ref) * through / n ** 2
    for name, value in spectra.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} phase noise holds NaN or infinite values")
    return spectra


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def grid(points=4000, band=JITTER_BAND):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def integrate(f, spectrum, band=JITTER_BAND):
    """Phase variance (rad^2) of a one-sided spectrum over the band."""
    f = np.asarray(f, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if f.size != spectrum.size or f.size < 2:
        raise ValueError("spectrum and frequencies differ in length")
    if not (np.all(np.isfinite(spectrum)) and np.all(spectrum >= 0)):
        raise ValueError("spectrum holds negative, NaN or infinite values")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    x, y = f[inside], spectrum[inside]
    if x.size < 2 or x[0] > band[0] * 1.001 or x[-1] < band[1] * 0.999:
        raise ValueError("spectrum does not cover the integration band")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def jitter_s(f, spectrum, f_out, band=JITTER_BAND):
    return np.sqrt(integrate(f, spectrum, band)) / (2 * np.pi * f_out)
