# ==============================================================================
# spurs.py                       fractional spurs from the stepped loop
# ==============================================================================

import numpy as np

from model import mash, stepping

F_REF         = 100e6
SETTLE_CYCLES = 512
SPECTRUM_BINS = 8192
FLOOR_SPAN    = 48            # bins each side for the local floor
TONE_MARGIN   = 12.0          # dB above the floor for a discrete tone


def fractions():
    """0.01 to 0.10 finely, where the spur falls inside the bandwidth, then
    0.10 to 0.99."""
    fine = np.round(np.arange(0.01, 0.10, 0.0025), 6)
    coarse = np.round(np.arange(0.10, 0.99 + 1e-9, 0.01), 6)
    return np.concatenate([fine, coarse])


# ------------------------------------------------------------------------------
# Tone of a phase record
# ------------------------------------------------------------------------------

def _window(size):
    n = np.arange(size)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * np.pi * n / size
    return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)


def _spectrum(phase):
    """Tone-equivalent peak amplitude of every bin, and the window's noise
    bandwidth in bins."""
    size = phase.size
    index = np.arange(size)
    centred = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = _window(size)
    amplitude = 2 * np.abs(np.fft.rfft(centred * window)) / window.sum()
    enbw = size * np.sum(window ** 2) / window.sum() ** 2
    return amplitude ** 2, enbw


def _floors(power, peaks, skip):
    """Median of each peak's neighbours, FLOOR_SPAN bins each side less the
    main lobe and the bins below skip, or NaN where fewer than FLOOR_SPAN
    remain."""
    padded = np.concatenate([np.full(FLOOR_SPAN, np.nan), power, np.full(FLOOR_SPAN, np.nan)])
    padded[FLOOR_SPAN:FLOOR_SPAN + skip] = np.nan
    offsets = np.concatenate([np.arange(-FLOOR_SPAN, -4), np.arange(5, FLOOR_SPAN + 1)])
    neighbours = padded[peaks[:, None] + FLOOR_SPAN + offsets[None, :]]
    floors = np.full(peaks.size, np.nan)
    enough = np.sum(np.isfinite(neighbours), axis=1) >= FLOOR_SPAN
    if np.any(enough):
        floors[enough] = np.nanmedian(neighbours[enough], axis=1)
    return floors


def _tone_power(power, k, enbw):
    # the main lobe's power over the noise bandwidth is immune to scalloping
    return np.sum(power[max(k - 3, 0):k + 4]) / enbw


def tone_dbc(phase, rate=F_REF):
    """Largest discrete tone of a phase record (rad, one sample a cycle).

    A small sinusoidal phase modulation of peak A puts two sidebands of
    A / 2 beside the carrier, so the tone reads 20 log10(A / 2). A bin is a
    tone when it is a local maximum TONE_MARGIN above the median of its
    neighbours, and each half of the record shows it within 3 dB, which a
    noise peak does not. Returns (dBc, frequency) of the largest tone, or the
    largest bin with frequency None when no tone stands out, which bounds
    any tone from above.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 8 * FLOOR_SPAN:
        raise ValueError("phase record is too short for a spectrum")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase record holds NaN or infinite values")
    half = phase.size // 2
    power, enbw = _spectrum(phase)
    halves = [_spectrum(phase[:half]), _spectrum(phase[half:2 * half])]
    skip = 8
    best = None
    peaks = [k for k in range(skip, power.size - 4)
             if power[k] >= power[k - 1] and power[k] >= power[k + 1]]
    for k, floor in zip(peaks, _floors(power, np.array(peaks, dtype=int), skip)):
        if not np.isfinite(floor) or power[k] < floor * 10 ** (TONE_MARGIN / 10):
            continue
        level = _tone_power(power, k, enbw)
        centre = int(round(k * half / phase.size))
        seen = [_tone_power(p, int(np.argmax(p[max(centre - 1, 0):centre + 2])) + max(centre - 1, 0), e)
                for p, e in halves]
        if all(abs(10 * np.log10(s / level)) <= 3 for s in seen):
            dbc = 10 * np.log10(level / 4)
            if best is None or dbc > best[0]:
                best = (dbc, k * rate / phase.size)
    if best is not None:
        return best
    return 10 * np.log10(power[skip:].max() / 4), None


# ------------------------------------------------------------------------------
# Stepped loop over fractions
# ------------------------------------------------------------------------------

def worst_spur(filt, cases, overlap, cycles=SPECTRUM_BINS, settle=SETTLE_CYCLES):
    """Worst fractional spur over the cases, each a dict with n_int, frac
    (24-bit word), f0 (Hz at v0), kvco (Hz/V), v0 and the pump's up, down
    and bleed currents there. All cases run as one batch.

    Returns (worst dBc, its case index, per-case dBc, per-case tone flag).
    """
    if not cases:
        raise ValueError("no fractions to run")
    runs = len(cases)
    field = lambda name: np.array([case[name] for case in cases], dtype=float)  # noqa: E731
    coefficients = np.stack([field("kvco"), field("f0") - field("kvco") * field("v0")], axis=1)
    oscillator = stepping.Oscillator(coefficients, field("v0"))
    pump = stepping.Pump(field("up"), field("down"), field("bleed"), overlap)
    period = 1 / F_REF
    loop = stepping.Loop(filt, oscillator, pump, period, runs)

    total = settle + cycles
    moduli = np.stack([mash.moduli(int(c["n_int"]), int(c["frac"]), total) for c in cases], axis=1)

    # start in lock: every node at v0, divider edge at the lock offset
    offset = pump.lock_offset(period)
    q = loop.modes.modal(np.repeat(field("v0")[:, None], len(loop.modes.names), axis=1))
    theta = moduli[0] - field("f0") * offset
    result = stepping.run(loop, q, theta, np.zeros(runs), moduli)

    # output phase at each reference edge against an ideal N.frac clock
    whole = (moduli - field("n_int")[None, :]).astype(np.int64) * mash.FULL_SCALE
    steps = np.cumsum(whole - field("frac").astype(np.int64)[None, :], axis=0)
    drift = np.vstack([np.zeros((1, runs), dtype=np.int64), steps[:-1]]) / mash.FULL_SCALE
    cycles_out = result["theta"] + drift
    phase = 2 * np.pi * cycles_out[settle:]

    levels = np.empty(runs)
    tones = np.zeros(runs, dtype=bool)
    for index in range(runs):
        level, where = tone_dbc(phase[:, index])
        levels[index] = level
        tones[index] = where is not None
    worst = int(np.argmax(levels))
    return float(levels[worst]), worst, levels, tones
