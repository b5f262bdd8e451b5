# ==============================================================================
# vco_post.py                    figures of the oscillator bench
# ==============================================================================

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import band_overlap_pct, frequency, load_wrdata  # noqa: E402

RANGE_BANDS = range(16)
GAIN_BANDS = (3, 6, 9)
GROUPS = range(4)
VCTRL_LOW, VCTRL_HIGH = 0.4, 1.3
CURVE_POINTS = (0.4, 0.7, 0.85, 1.1, 1.3)
GAIN_POINTS = (0.5, 0.9, 1.3)
LOCK_POINTS = (0.7, 1.1)
LOCK_LOW, LOCK_HIGH = 2.92e9, 3.06e9
PUSH_POINT = (8, 0, 0.85)
PUSH_STEP = 0.05
SETTLED = 0.002


# ------------------------------------------------------------------------------
# Point files
# ------------------------------------------------------------------------------

def point_name(band, group, vctrl, supply=None):
    suffix = "" if supply is None else f"_s{supply}"
    return f"b{band}_g{group}_v{vctrl}{suffix}"


def point(folder, band, group, vctrl, supply=None):
    path = os.path.join(folder, f"pt_{point_name(band, group, vctrl, supply)}.txt")
    data = load_wrdata(path, ["outp", "outn", "idd"])
    t = data["time"]
    vd = data["outp"] - data["outn"]
    middle = 0.5 * (t[0] + t[-1])
    f_all = frequency(t, vd, 0.0)
    f_first = frequency(t[t <= middle], vd[t <= middle], 0.0)
    f_last = frequency(t[t >= middle], vd[t >= middle], 0.0)

    # the two halves of the window must agree, or the point has not settled
    if abs(f_first - f_last) > SETTLED * f_all:
        raise ValueError(f"{path}: frequency moves from {f_first/1e9:.4f} to "
                         f"{f_last/1e9:.4f} GHz inside the window")
    swing = 0.5 * (vd.max() - vd.min())
    if swing < 0.2:
        raise ValueError(f"{path}: swing of {swing:.3f} V, not oscillating")
    return {
        "f": f_all,
        "swing": swing,
        "vcm": float(np.mean(0.5 * (data["outp"] + data["outn"]))),
        "idd": float(np.mean(data["idd"])),
    }


def tail_margin(folder, band, group, vctrl, supply=None):
    """Least drain-source voltage of the tail above its saturation voltage
    over the kept window."""
    path = os.path.join(folder, f"tl_{point_name(band, group, vctrl, supply)}.txt")
    data = load_wrdata(path, ["vdd", "ptail", "vdsat"])
    return float(np.min(data["vdd"] - data["ptail"] - np.abs(data["vdsat"])))


# ------------------------------------------------------------------------------
# Continuous range
# ------------------------------------------------------------------------------

def covered_range(f_low, f_high, target):
    """Ends of the gap-free run of bands (in frequency order) holding target."""
    order = np.argsort(0.5 * (f_low + f_high))
    low, high = f_low[order], f_high[order]
    runs, start = [], 0
    for index in range(1, order.size):
        if low[index] > high[index - 1]:
            runs.append((start, index - 1))
            start = index
    runs.append((start, order.size - 1))
    for first, last in runs:
        if low[first] <= target <= high[last]:
            return low[first], high[last]
    first, last = max(runs, key=lambda run: high[run[1]] - low[run[0]])
    return low[first], high[last]


def lock_bands(f_low, f_high, low=LOCK_LOW, high=LOCK_HIGH):
    """Bands whose span from vctrl 0.4 to 1.3 V meets the lock range."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or not np.all(np.isfinite(f_low + f_high)):
        raise ValueError("band ends must be finite and of equal length")
    bottom = np.minimum(f_low, f_high)
    top = np.maximum(f_low, f_high)
    return [int(b) for b in np.flatnonzero((top >= low) & (bottom <= high))]


# ------------------------------------------------------------------------------
# Small-signal runs
# ------------------------------------------------------------------------------

def startup_gain(folder, prefix="ac"):
    passive = np.loadtxt(os.path.join(folder, f"{prefix}_off.txt"))
    active = np.loadtxt(os.path.join(folder, f"{prefix}_on.txt"))
    frequency_hz, impedance, g_passive = passive[:, 0], passive[:, 1], passive[:, 3]
    if active.shape[0] != frequency_hz.size or not np.allclose(active[:, 0], frequency_hz, rtol=1e-9):
        raise ValueError(f"{prefix}_on.txt and {prefix}_off.txt hold different frequencies")
    g_active = active[:, 1]
    peak = int(np.argmax(impedance))
    if peak in (0, impedance.size - 1):
        raise ValueError("tank resonance lies outside the ac sweep")
    return (g_passive[peak] - g_active[peak]) / g_passive[peak], frequency_hz[peak]


def vctrl_load(folder, name):
    row = np.atleast_2d(np.loadtxt(os.path.join(folder, name)))[0]
    return row[3] / (2 * math.pi * row[0])


def zero_swing_margins(text):
    """{band: margin} from the 'zs_bNN = value' lines of the operating points."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*zs_b(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"zero-swing margin of band {match.group(1)} is not finite")
            found[int(match.group(1))] = value
    if not found:
        raise ValueError("no zero-swing tail margin in the log")
    return found


def pushing_mhz_per_v(f_minus, f_plus, v_minus, v_plus):
    if not v_plus > v_minus:
        raise ValueError("the raised supply must lie above the lowered one")
    return (f_plus - f_minus) / (v_plus - v_minus) / 1e6


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def vname(vctrl):
    return f"v{int(round(vctrl * 100)):03d}"


def figures(folder, vdd, zero_swing):
    figures = {}
    curves = {b: {v: point(folder, b, 0, v) for v in CURVE_POINTS} for b in RANGE_BANDS}
    margins = [(f"b{b}_g0_v{v}", tail_margin(folder, b, 0, v)) for b in RANGE_BANDS for v in CURVE_POINTS]

    f_low = np.array([curves[b][VCTRL_LOW]["f"] for b in RANGE_BANDS])
    f_high = np.array([curves[b][VCTRL_HIGH]["f"] for b in RANGE_BANDS])
    bottom, top = covered_range(f_low, f_high, 2.99e9)
    figures["f_low_ghz"] = bottom / 1e9
    figures["f_high_ghz"] = top / 1e9
    figures["overlap_min_pct"] = float(np.min(band_overlap_pct(f_low, f_high)))
    for band in RANGE_BANDS:
        figures[f"f_b{band:02d}_v04_ghz"] = f_low[band] / 1e9
        figures[f"f_b{band:02d}_v13_ghz"] = f_high[band] / 1e9
        for v in CURVE_POINTS:
            figures[f"f_b{band:02d}_{vname(v)}_ghz"] = curves[band][v]["f"] / 1e9

    # gain over 0.5 to 1.3 V in bands 3, 6 and 9
    points = [p for curve in curves.values() for p in curve.values()]
    for band in GAIN_BANDS:
        for group in GROUPS:
            f = [point(folder, band, group, v) for v in GAIN_POINTS]
            margins += [(f"b{band}_g{group}_v{v}", tail_margin(folder, band, group, v)) for v in GAIN_POINTS]
            points += f
            for (v0, p0), (v1, p1) in zip(zip(GAIN_POINTS, f), zip(GAIN_POINTS[1:], f[1:])):
                name = f"kvco_b{band:02d}_g{group}_v{int(round(10 * v0)):02d}{int(round(10 * v1)):02d}_mhzv"
                figures[name] = (p1["f"] - p0["f"]) / (v1 - v0) / 1e6

    # gain at lock of every group in the bands that reach the lock range
    bands = lock_bands(f_low, f_high)
    if not bands:
        raise ValueError("no band reaches 2.92 to 3.06 GHz")
    figures["lock_bands"] = len(bands)
    for band in bands:
        for group in GROUPS:
            low, high = (point(folder, band, group, v) for v in LOCK_POINTS)
            margins += [(f"b{band}_g{group}_v{v}", tail_margin(folder, band, group, v)) for v in LOCK_POINTS]
            figures[f"kvco_b{band:02d}_g{group}_mhzv"] = (high["f"] - low["f"]) / (LOCK_POINTS[1] - LOCK_POINTS[0]) / 1e6

    # supply pushing
    band, group, vctrl = PUSH_POINT
    pushed = {}
    for sign in (-1, 1):
        supply = round(vdd * (1 + sign * PUSH_STEP), 4)
        pushed[sign] = (supply, point(folder, band, group, vctrl, supply)["f"])
        margins.append((f"b{band}_g{group}_v{vctrl}_s{supply}", tail_margin(folder, band, group, vctrl, supply)))
    figures["pushing_mhzv"] = pushing_mhz_per_v(pushed[-1][1], pushed[1][1], pushed[-1][0], pushed[1][0])

    figures["swing_min_v"] = min(p["swing"] for p in points)
    figures["swing_max_v"] = max(p["swing"] for p in points)
    figures["vcm_v"] = float(np.mean([p["vcm"] for p in points]))
    figures["vcm_min_v"] = min(p["vcm"] for p in points)
    figures["vcm_max_v"] = max(p["vcm"] for p in points)
    figures["core_ma"] = float(np.mean([p["idd"] for p in points])) * 1e3
    figures["core_max_ma"] = max(p["idd"] for p in points) * 1e3

    # tail margin, oscillating and at the zero-swing point
    figures["tail_margin_swing_v"] = min(value for _, value in margins)
    figures["tail_margin_zero_v"] = min(zero_swing.values())
    figures["tail_margin_v"] = min(figures["tail_margin_swing_v"], figures["tail_margin_zero_v"])

    gain, _ = startup_gain(folder, "ac")
    figures["startup_gain"] = gain
    gain, _ = startup_gain(folder, "ac15")
    figures["startup_gain_b15"] = gain
    figures["vctrl_load_g0_pf"] = vctrl_load(folder, "vctrl_g0.txt") * 1e12
    figures["vctrl_load_g3_pf"] = vctrl_load(folder, "vctrl_g3.txt") * 1e12

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    return figures
