# ==============================================================================
# __init__.py                    waveform measurements of the Olovar benches
# ==============================================================================

from dataclasses import dataclass

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v, minimum=2):
    t = _finite("time", t)
    v = _finite("signal", v)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but signal has {v.size}")
    if t.size < minimum:
        raise ValueError(f"waveform has {t.size} points, at least {minimum} needed")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _edges(name, edges, minimum):
    edges = _finite(name, edges)
    if edges.size < minimum:
        raise ValueError(f"{name} has {edges.size} edges, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def load_wrdata(path, names):
    """Read an ngspice wrdata ascii file into {'time': t, name: v, ...}.

    Both layouts are accepted: a scale column before every vector (the
    default) and one scale column followed by the vectors (wr_singlescale).
    A header line from wr_vecnames is skipped. Names are the caller's, in
    the order the vectors were written.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ValueError(f"wrdata file {path} not found") from None

    rows = []
    width = None
    header = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if not rows and header is None:
                header = fields
                width = len(fields)
                continue
            raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        if width is None:
            width = len(row)
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {width}")
        rows.append(row)

    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinite values")

    # A scale repeated in the third column marks the paired layout
    if header is not None:
        paired = width >= 4 and header[2] == header[0]
    else:
        paired = width >= 4 and width % 2 == 0 and np.array_equal(data[:, 2], data[:, 0])
    if width == 2:
        paired = True
    vectors = width // 2 if paired else width - 1

    count = len(names)
    if vectors != count:
        raise ValueError(f"{path}: {width} columns do not fit {count} vectors "
                         f"(the file holds {vectors})")
    scale = data[:, 0]
    if paired:
        for column in range(2, width, 2):
            if not np.allclose(data[:, column], scale, rtol=1e-9, atol=0.0):
                raise ValueError(f"{path}: scale column {column + 1} differs from the first")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]

    result = {"time": scale}
    for index, name in enumerate(names):
        result[name] = values[:, index]
    return result


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level."""
    t, v = _waveform(t, v)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=0.0):
    """Mean frequency in Hz from the rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    edges = _edges("rising crossings after start", edges[edges >= start], 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def trapezoid_slowing(t, start, stop, frequency_hz):
    """Relative amount by which the trapezoidal rule slows a resonator at
    frequency_hz over the time points of t from start to stop.

    A step h lags the phase by (w h)^3 / 12, so the run's frequency reads
    low by w^2 sum(h^3) / (12 sum(h)), (w h)^2 / 12 for a fixed step.
    """
    t = np.asarray(t, dtype=float)
    _finite("time", t)
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError("frequency must be a positive finite number")
    inside = t[(t >= start) & (t <= stop)]
    steps = np.diff(inside)
    if steps.size < 2 or np.any(steps <= 0):
        raise ValueError("at least two rising time steps are needed between start and stop")
    w = 2 * np.pi * frequency_hz
    return float(w ** 2 * np.sum(steps ** 3) / np.sum(steps) / 12)


# ------------------------------------------------------------------------------
# Divider cycle counts
# ------------------------------------------------------------------------------

def count_cycles(fin_edges, fout_edges):
    """Input cycles in each output cycle, an output cycle running from one
    output edge to the next.

    An input edge at or before an output edge belongs to the cycle that the
    output edge ends, so a divider's own delay after its input edge is
    harmless as long as it is shorter than one input period.
    """
    fin_edges = _edges("input edges", fin_edges, 2)
    fout_edges = _edges("output edges", fout_edges, 2)
    if fin_edges[0] > fout_edges[0] or fin_edges[-1] < fout_edges[-1]:
        raise ValueError("input edges do not span the output edges")
    index = np.searchsorted(fin_edges, fout_edges, side="right")
    return np.diff(index)


def count_errors(fin_edges, fout_edges, moduli):
    """Number of output cycles whose length in input cycles is not the
    modulus asked; moduli[k] is asked of the cycle from fout_edges[k] to
    fout_edges[k + 1]."""
    moduli = np.asarray(moduli)
    if moduli.ndim != 1 or moduli.size == 0:
        raise ValueError("moduli must be a non-empty list")
    lengths = count_cycles(fin_edges, fout_edges)
    if lengths.size < moduli.size:
        raise ValueError(f"{lengths.size} output cycles found, {moduli.size} moduli asked")
    return int(np.count_nonzero(lengths[:moduli.size] != moduli))


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def ref_spur_dbc(t, vctrl, f_ref, kvco_hz_per_v, start, points_per_period=256):
    """Reference spur in dBc from the ripple on the control voltage.

    vctrl is resampled over the whole reference periods after start, its
    linear drift (from the per-period means, which hold no ripple) is
    removed, and A1 is the amplitude of the f_ref bin. The spur is the
    narrowband FM sideband, 20 log10(kvco A1 / (2 f_ref)).
    """
    t, vctrl = _waveform(t, vctrl)
    if not f_ref > 0 or not kvco_hz_per_v > 0:
        raise ValueError("f_ref and kvco_hz_per_v must be positive")
    period = 1.0 / f_ref
    whole = int(np.floor((t[-1] - start) / period * (1 + 1e-12)))
    if start < t[0] or whole < 2:
        raise ValueError("fewer than two reference periods after start")

    samples = whole * points_per_period
    grid = start + np.arange(samples) * (period / points_per_period)
    ripple = np.interp(grid, t, vctrl)

    means = ripple.reshape(whole, points_per_period).mean(axis=1)
    centres = grid.reshape(whole, points_per_period).mean(axis=1)
    slope, offset = np.polyfit(centres, means, 1)
    ripple = ripple - (slope * grid + offset)

    phasor = np.exp(-2j * np.pi * f_ref * (grid - start))
    amplitude = 2.0 * abs(np.dot(ripple, phasor)) / samples
    if amplitude == 0.0:
        return float("-inf")
    return 20.0 * np.log10(kvco_hz_per_v * amplitude / (2.0 * f_ref))


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

@dataclass
class LockVerdict:
    locked: bool
    cycles: int
    phase_mean_s: float
    phase_spread_s: float
    frequency_error_ppm: float
    slipped: bool
    offset_error_s: float


def nearest_pairs(ref_edges, div_edges):
    """Index of the divider edge nearest each reference edge; the earlier
    one on a tie."""
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, max(div_edges.size - 1, 1))
    if div_edges.size == 1:
        return np.zeros(ref_edges.size, dtype=int)
    earlier = div_edges[index - 1]
    later = div_edges[index]
    return np.where(ref_edges - earlier <= later - ref_edges, index - 1, index)


def locked(ref_edges, div_edges, cycles, tolerance_s, ppm_limit, lock_offset_s,
           offset_tolerance_s):
    """Lock verdict over the last cycles reference edges of a settling run.

    Each reference edge is paired with the nearest divider edge. The run is
    locked when no cycle slips (every pair within half a reference period,
    no divider edge used twice or skipped), the phase error (divider minus
    reference) stays within tolerance_s of its mean, the frequency error
    from the phase's slope is within ppm_limit, and the mean lies within
    offset_tolerance_s of the lock offset that the bleed sets.
    """
    if cycles < 2:
        raise ValueError("at least 2 cycles are needed")
    for name, value in (("tolerance_s", tolerance_s), ("ppm_limit", ppm_limit),
                        ("offset_tolerance_s", offset_tolerance_s)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number")
    if not np.isfinite(lock_offset_s):
        raise ValueError("lock_offset_s must be a finite number")
    ref_edges = _edges("reference edges", ref_edges, cycles)[-cycles:]
    div_edges = _edges("divider edges", div_edges, 1)

    index = nearest_pairs(ref_edges, div_edges)
    phase = div_edges[index] - ref_edges
    half_period = 0.5 * (ref_edges[-1] - ref_edges[0]) / (cycles - 1)
    slipped = bool(np.any(np.abs(phase) >= half_period) or np.any(np.diff(index) != 1))

    slope = np.polyfit(ref_edges - ref_edges[0], phase, 1)[0]
    frequency_error_ppm = float(-slope * 1e6)
    mean = float(phase.mean())
    spread = float(np.max(np.abs(phase - mean)))
    offset_error = mean - lock_offset_s

    verdict = (not slipped and spread <= tolerance_s
               and abs(frequency_error_ppm) <= ppm_limit
               and abs(offset_error) <= offset_tolerance_s)
    return LockVerdict(bool(verdict), cycles, mean, spread, frequency_error_ppm, slipped,
                       float(offset_error))


def lock_offset(bleed_a, pump_a, period_s):
    """Divider delay after the reference at which one pump pulse a period
    carries the bleed's charge."""
    for name, value in (("bleed_a", bleed_a), ("pump_a", pump_a), ("period_s", period_s)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    return bleed_a * period_s / pump_a


# ------------------------------------------------------------------------------
# Correction on transistors
# ------------------------------------------------------------------------------

def paired_phases(ref_edges, div_edges, period_s):
    """Phase of each reference edge's own divider edge, or None.

    Every reference edge must find exactly one divider edge within half a
    period of it, and no divider edge may fall between the reference
    edges' windows. An extra or a missing divider edge returns None.
    """
    ref_edges = _edges("reference edges", ref_edges, 1)
    div_edges = _edges("divider edges", div_edges, 0)
    if not np.isfinite(period_s) or period_s <= 0:
        raise ValueError("period_s must be a positive number")
    if np.any(np.diff(ref_edges) < 0.9 * period_s):
        raise ValueError("reference edges are closer than the reference period")
    low = ref_edges - period_s / 2
    high = ref_edges + period_s / 2
    inside = div_edges[(div_edges > low[0]) & (div_edges <= high[-1])]
    first = np.searchsorted(inside, low, side="right")
    last = np.searchsorted(inside, high, side="right")
    if np.any(last - first != 1) or inside.size != ref_edges.size:
        return None
    return inside - ref_edges


def cycle_charges(t, current, ref_edges, period_s):
    """Charge of current over the reference period centred on each edge."""
    t, current = _waveform(t, current)
    ref_edges = _edges("reference edges", ref_edges, 1)
    low = ref_edges - period_s / 2
    high = ref_edges + period_s / 2
    if low[0] < t[0] or high[-1] > t[-1]:
        raise ValueError("the current does not cover every reference period")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1])
                                                   * np.diff(t))])
    return np.interp(high, t, cumulative) - np.interp(low, t, cumulative)


@dataclass
class CorrectionVerdict:
    passed: bool
    paired: bool
    cycles_counted: int
    count_errors: int
    cycles_judged: int
    wrong_charges: int
    ratio_min: float
    ratio_max: float
    phase_s: np.ndarray
    charge_c: np.ndarray


def correction(ref_edges, div_edges, period_s, t, pump_current, lengths, moduli,
               lock_offset_s, pump_up_a, pump_down_a, min_cycles=9,
               error_floor_s=0.5e-9, factor=2.0):
    """Correction verdict of a short transistor run from a phase error.

    pump_current is the pump's output current into the filter, bleed
    included, so its charge over one reference period is the pump current
    times the cycle's error from the lock offset. Every reference edge must
    pair with its own divider edge, at least min_cycles divider cycles must
    be counted (lengths in input cycles, against the moduli asked), and in
    every cycle whose error exceeds error_floor_s the charge must have the
    error's sign and lie within factor of the pump current times the error.
    A run with no such cycle shows no correction and fails.
    """
    lengths = np.asarray(lengths)
    moduli = np.asarray(moduli)
    if lengths.ndim != 1 or moduli.ndim != 1:
        raise ValueError("lengths and moduli must be one-dimensional")
    if lengths.size > moduli.size:
        raise ValueError(f"{lengths.size} cycles counted but only {moduli.size} moduli asked")
    for name, value in (("pump_up_a", pump_up_a), ("pump_down_a", pump_down_a),
                        ("factor", factor - 1.0), ("error_floor_s", error_floor_s)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is not a positive number")

    ref_edges = _edges("reference edges", ref_edges, 1)
    phase = paired_phases(ref_edges, div_edges, period_s)
    charge = cycle_charges(t, pump_current, ref_edges, period_s)
    count_errors = int(np.count_nonzero(lengths != moduli[:lengths.size]))

    ratio = np.array([])
    if phase is not None:
        error = phase - lock_offset_s
        judged = np.abs(error) > error_floor_s
        current = np.where(error > 0, pump_up_a, pump_down_a)
        ratio = charge[judged] / (current[judged] * error[judged])
    # A ratio within rounding of the bound is on it
    slack = 1e-9
    wrong = int(np.count_nonzero((ratio < (1 - slack) / factor) | (ratio > (1 + slack) * factor)))

    passed = (phase is not None and lengths.size >= min_cycles
              and count_errors == 0 and ratio.size > 0 and wrong == 0)
    return CorrectionVerdict(
        passed=bool(passed),
        paired=phase is not None,
        cycles_counted=int(lengths.size),
        count_errors=count_errors,
        cycles_judged=int(ratio.size),
        wrong_charges=wrong,
        ratio_min=float(ratio.min()) if ratio.size else float("nan"),
        ratio_max=float(ratio.max()) if ratio.size else float("nan"),
        phase_s=phase if phase is not None else np.array([]),
        charge_c=charge,
    )


# ------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------

def band_overlap_pct(f_low, f_high):
    """Overlap of each pair of adjacent band codes in percent of their step.

    f_low[b] and f_high[b] are band b's frequencies at the ends of the
    vctrl range. The step is the distance between the two bands' centres,
    and the overlap is the lower band's top minus the upper band's bottom.
    """
    f_low = _finite("f_low", f_low)
    f_high = _finite("f_high", f_high)
    if f_low.size != f_high.size or f_low.size < 2:
        raise ValueError("f_low and f_high must hold the same number of bands, at least 2")
    if np.any(f_high <= f_low):
        raise ValueError("every band's f_high must lie above its f_low")

    centre = 0.5 * (f_low + f_high)
    result = []
    for band in range(f_low.size - 1):
        pair = (band, band + 1)
        upper, lower = sorted(pair, key=lambda b: centre[b], reverse=True)
        step = centre[upper] - centre[lower]
        if step <= 0:
            raise ValueError(f"bands {band} and {band + 1} share a centre frequency")
        result.append(100.0 * (f_high[lower] - f_low[upper]) / step)
    return np.array(result)
