# ==============================================================================
# vco_post.py                    figures of the oscillator bench
# ==============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.measure import band_overlap_pct, frequency, load_wrdata  # noqa: E402

RANGE_BANDS = range(16)
GAIN_BANDS = (3, 6, 9)
GROUPS = range(4)
VCTRL_LOW, VCTRL_HIGH = 0.4, 1.3
GAIN_POINTS = (0.5, 0.9, 1.3)
SETTLED = 0.002


# ------------------------------------------------------------------------------
# One transient point
# ------------------------------------------------------------------------------

def point(folder, band, group, vctrl):
    path = os.path.join(folder, f"pt_b{band}_g{group}_v{vctrl}.txt")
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


def startup_gain(folder):
    passive = np.loadtxt(os.path.join(folder, "ac_off.txt"))
    active = np.loadtxt(os.path.join(folder, "ac_on.txt"))
    frequency_hz, impedance, g_passive = passive[:, 0], passive[:, 1], passive[:, 3]
    if active.shape[0] != frequency_hz.size or not np.allclose(active[:, 0], frequency_hz, rtol=1e-9):
        raise ValueError("ac_on.txt and ac_off.txt hold different frequencies")
    g_active = active[:, 1]
    peak = int(np.argmax(impedance))
    if peak in (0, impedance.size - 1):
        raise ValueError("tank resonance lies outside the ac sweep")
    return (g_passive[peak] - g_active[peak]) / g_passive[peak], frequency_hz[peak]


def vctrl_load(folder, name):
    row = np.atleast_2d(np.loadtxt(os.path.join(folder, name)))[0]
    return row[3] / (2 * math.pi * row[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = {}

    f_low = np.array([point(folder, b, 0, VCTRL_LOW)["f"] for b in RANGE_BANDS])
    f_high = np.array([point(folder, b, 0, VCTRL_HIGH)["f"] for b in RANGE_BANDS])
    bottom, top = covered_range(f_low, f_high, 2.99e9)
    figures["f_low_ghz"] = bottom / 1e9
    figures["f_high_ghz"] = top / 1e9
    figures["overlap_min_pct"] = float(np.min(band_overlap_pct(f_low, f_high)))
    for band in RANGE_BANDS:
        figures[f"f_b{band:02d}_v04_ghz"] = f_low[band] / 1e9
        figures[f"f_b{band:02d}_v13_ghz"] = f_high[band] / 1e9

    points = []
    for band in GAIN_BANDS:
        for group in GROUPS:
            f = [point(folder, band, group, v) for v in GAIN_POINTS]
            points += f
            for (v0, p0), (v1, p1) in zip(zip(GAIN_POINTS, f), zip(GAIN_POINTS[1:], f[1:])):
                name = f"kvco_b{band:02d}_g{group}_v{int(round(10 * v0)):02d}{int(round(10 * v1)):02d}_mhzv"
                figures[name] = (p1["f"] - p0["f"]) / (v1 - v0) / 1e6

    figures["swing_min_v"] = min(p["swing"] for p in points)
    figures["swing_max_v"] = max(p["swing"] for p in points)
    figures["vcm_v"] = float(np.mean([p["vcm"] for p in points]))
    figures["core_ma"] = float(np.mean([p["idd"] for p in points])) * 1e3
    gain, resonance = startup_gain(folder)
    figures["startup_gain"] = gain
    figures["vctrl_load_g0_pf"] = vctrl_load(folder, "vctrl_g0.txt") * 1e12
    figures["vctrl_load_g3_pf"] = vctrl_load(folder, "vctrl_g3.txt") * 1e12

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
