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
from model.calibration import CODE_GAIN, CODE_PRESET, dac_voltage  # noqa: E402

RANGE_BANDS = range(16)
GAIN_BANDS = (3, 6, 9)
GROUPS = range(4)
VCTRL_LOW, VCTRL_HIGH = 0.4, 1.3
RANGE_POINTS = (VCTRL_LOW, VCTRL_HIGH)
CURVE_POINTS = (0.4, 0.7, 0.85, 1.1, 1.3)
GAIN_POINTS = (0.5, 0.9, 1.3)
LOCK_POINTS = (0.7, 1.1)
LOCK_LOW, LOCK_HIGH = 2.92e9, 3.06e9
PUSH_POINT = (8, 0, 0.85)
PUSH_STEP = 0.05
SETTLED = 0.002

# Group table: a fixed grid and the calibration's three DAC voltages, which
# follow vdd; a grid point within GROUP_CLEARANCE of one of those is dropped.
GROUP_GRID = (0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3)
GROUP_CLEARANCE = 0.025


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


def band_ends(curves):
    """Group 0 frequencies of every band at both ends of the control range."""
    f_low = np.array([curves[b][VCTRL_LOW]["f"] for b in RANGE_BANDS])
    f_high = np.array([curves[b][VCTRL_HIGH]["f"] for b in RANGE_BANDS])
    return f_low, f_high


def range_figures(f_low, f_high):
    figures = {}
    bottom, top = covered_range(f_low, f_high, 2.99e9)
    figures["f_low_ghz"] = bottom / 1e9
    figures["f_high_ghz"] = top / 1e9
    figures["overlap_min_pct"] = float(np.min(band_overlap_pct(f_low, f_high)))
    for band in RANGE_BANDS:
        figures[f"f_b{band:02d}_v04_ghz"] = f_low[band] / 1e9
        figures[f"f_b{band:02d}_v13_ghz"] = f_high[band] / 1e9
    return figures


def startup_figures(folder, zero_swing):
    return {
        "tail_margin_zero_v": min(zero_swing.values()),
        "startup_gain": startup_gain(folder, "ac")[0],
        "startup_gain_b15": startup_gain(folder, "ac15")[0],
    }


def checked(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    return figures


def range_bench_figures(folder, zero_swing):
    """Figures of the sign-off bench: the range rows from both ends of every
    band, the start-up gain and the tail at the zero-swing point."""
    curves = {b: {v: point(folder, b, 0, v) for v in RANGE_POINTS} for b in RANGE_BANDS}
    figures = range_figures(*band_ends(curves))
    figures.update(startup_figures(folder, zero_swing))
    return checked(figures)


def figures(folder, vdd, zero_swing):
    """Figures of the whole sweep, the gain table and tuning curves."""
    curves = {b: {v: point(folder, b, 0, v) for v in CURVE_POINTS} for b in RANGE_BANDS}
    margins = [(f"b{b}_g0_v{v}", tail_margin(folder, b, 0, v)) for b in RANGE_BANDS for v in CURVE_POINTS]

    f_low, f_high = band_ends(curves)
    figures = range_figures(f_low, f_high)
    for band in RANGE_BANDS:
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
    small = startup_figures(folder, zero_swing)
    figures["tail_margin_swing_v"] = min(value for _, value in margins)
    figures["tail_margin_zero_v"] = small["tail_margin_zero_v"]
    figures["tail_margin_v"] = min(figures["tail_margin_swing_v"], figures["tail_margin_zero_v"])
    figures["startup_gain"] = small["startup_gain"]
    figures["startup_gain_b15"] = small["startup_gain_b15"]
    figures["vctrl_load_g0_pf"] = vctrl_load(folder, "vctrl_g0.txt") * 1e12
    figures["vctrl_load_g3_pf"] = vctrl_load(folder, "vctrl_g3.txt") * 1e12
    return checked(figures)


# ------------------------------------------------------------------------------
# Group table
# ------------------------------------------------------------------------------

def group_points(vdd):
    """vctrl points of the group table at this supply, in volts to the mV."""
    dac = {round(dac_voltage(code, vdd), 3) for code in (CODE_PRESET, *CODE_GAIN)}
    grid = {v for v in GROUP_GRID if all(abs(v - d) >= GROUP_CLEARANCE for d in dac)}
    return sorted(grid | dac)


def group_name(band, group, vctrl):
    return f"f_b{band:02d}_g{group}_m{int(round(vctrl * 1000)):04d}_ghz"


def group_figures(folder, vdd, temp):
    """Every band and group at the group-table points, with the supply and
    temperature of the run."""
    figures = {"vdd_v": vdd, "temp_c": temp}
    for band in RANGE_BANDS:
        for group in GROUPS:
            for v in group_points(vdd):
                figures[group_name(band, group, v)] = point(folder, band, group, v)["f"] / 1e9
    return checked(figures)


# ------------------------------------------------------------------------------
# Held codes against temperature
# ------------------------------------------------------------------------------

DRIFT_RATIOS = (29.2, 29.9, 30.6)
DRIFT_TEMPERATURES = (-40.0, 125.0)


def temperature_name(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def drift_figures(picks, ends, temperatures, home, f_ref=100e6):
    """Reach of each ratio's held band and group at each temperature.

    picks is {ratio: calibration with band and group}, ends is
    {(temperature, band, group): (f at 0.4 V, f at 1.3 V)} and
    {(temperature, "tc"): f of the drift point}. A margin is how far the
    target lies inside the held span, negative outside it."""
    figures = {}
    worst, unreached = math.inf, 0
    for ratio in sorted(picks):
        pick = picks[ratio]
        tag = f"r{int(round(ratio * 100))}"
        figures[f"{tag}_band"] = pick.band
        figures[f"{tag}_group"] = pick.group
        target = ratio * f_ref
        for temperature in temperatures:
            low, high = ends[(temperature, pick.band, pick.group)]
            if not high > low:
                raise ValueError(f"band {pick.band} group {pick.group} at {temperature:g} C "
                                 "runs no faster at 1.3 V than at 0.4 V")
            margin = min(target - low, high - target) / 1e6
            figures[f"{tag}_{temperature_name(temperature)}_margin_mhz"] = margin
            if temperature != home:
                worst = min(worst, margin)
                unreached += margin < 0
    figures["held_margin_mhz"] = worst
    figures["held_unreached"] = unreached
    cold, hot = ends[(min(temperatures), "tc")], ends[(max(temperatures), "tc")]
    middle = ends[(home, "tc")]
    figures["tc_ppm_per_c"] = (hot - cold) / (max(temperatures) - min(temperatures)) / middle * 1e6
    return checked(figures)


# ------------------------------------------------------------------------------
# Table of the full sweep
# ------------------------------------------------------------------------------

TARGET_GAIN = 80.0
TABLE_FIGURES = (
    "f_low_ghz", "f_high_ghz", "overlap_min_pct", "lock_bands",
    "startup_gain", "startup_gain_b15",
    "tail_margin_zero_v", "tail_margin_swing_v", "tail_margin_v",
    "pushing_mhzv", "swing_min_v", "swing_max_v",
    "vcm_v", "vcm_min_v", "vcm_max_v", "core_ma", "core_max_ma",
    "vctrl_load_g0_pf", "vctrl_load_g3_pf", "wall_s", "cpu_s",
)


def read_figures(path):
    """{name: value} from the 'name = value' lines that the bench wrote."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ValueError(f"figure file {path} not found") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match.group(1)} is not finite")
        if match.group(1) in found:
            raise ValueError(f"{path}:{number}: {match.group(1)} given twice")
        found[match.group(1)] = value
    missing = [name for name in TABLE_FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return found


def gain_table(figures):
    """{band: [gain of group 0, 1, 2, 3]} in MHz/V over the lock bands."""
    table = {}
    for name, value in figures.items():
        match = re.fullmatch(r"kvco_b(\d\d)_g(\d)_mhzv", name)
        if match:
            table.setdefault(int(match.group(1)), {})[int(match.group(2))] = value
    for band, groups in table.items():
        if sorted(groups) != list(GROUPS):
            raise ValueError(f"band {band} lacks the gain of some group")
    if len(table) != figures["lock_bands"]:
        raise ValueError(f"{len(table)} bands with gains, {figures['lock_bands']:g} lock bands")
    return {band: [table[band][g] for g in GROUPS] for band in sorted(table)}


def nearest_error_pct(gains, target=TARGET_GAIN):
    """Worst, over the bands, of the nearest group's distance from target."""
    return max(min(abs(k - target) for k in row) for row in gains.values()) / target * 100


def rule(title):
    return f"\n{title}\n{'-' * len(title)}"


def table_text(corners):
    """Text table of the full sweep; corners is [(name, figures), ...]."""
    names = [name for name, _ in corners]
    gains = {name: gain_table(figures) for name, figures in corners}
    lines = ["Oscillator full sweep (schematic)", "=" * 33]

    lines.append(rule("Figures"))
    lines.append(f"{'figure':<22}" + "".join(f"{name:>12}" for name in names))
    for figure in TABLE_FIGURES:
        lines.append(f"{figure:<22}" + "".join(f"{f[figure]:>12.4g}" for _, f in corners))
    lines.append(f"{'lock band codes':<22}"
                 + "".join(f"{f'{min(gains[n])} to {max(gains[n])}':>12}" for n in names))
    lines.append(f"{'nearest_gain_err_pct':<22}"
                 + "".join(f"{nearest_error_pct(gains[n]):>12.2f}" for n in names))

    lines.append(rule("Gain at lock over the lock bands, 0.7 to 1.1 V (MHz/V)"))
    lines.append(f"{'group':<22}" + "".join(f"{name:>16}" for name in names))
    for group in GROUPS:
        cells = []
        for name in names:
            column = [row[group] for row in gains[name].values()]
            cells.append(f"{f'{min(column):.1f} to {max(column):.1f}':>16}")
        lines.append(f"{group:<22}" + "".join(cells))

    for name, figures in corners:
        lines.append(rule(f"Gain of every group at {name} (MHz/V)"))
        lines.append(f"{'band':<6}" + "".join(f"{f'g{g}':>8}" for g in GROUPS))
        for band, row in gains[name].items():
            lines.append(f"{band:<6}" + "".join(f"{k:>8.1f}" for k in row))

        lines.append(rule(f"Group 0 tuning at {name} (GHz)"))
        lines.append(f"{'band':<6}" + "".join(f"{f'{v:.2f} V':>9}" for v in CURVE_POINTS))
        for band in RANGE_BANDS:
            cells = []
            for v in CURVE_POINTS:
                key = f"f_b{band:02d}_{vname(v)}_ghz"
                if key not in figures:
                    raise ValueError(f"{name} lacks {key}")
                cells.append(f"{figures[key]:>9.4f}")
            lines.append(f"{band:<6}" + "".join(cells))
    return "\n".join(lines) + "\n"


def main(argv):
    """python3 measure/vco_post.py table CORNER=FIGURES_FILE ..."""
    if len(argv) < 2 or argv[0] != "table":
        raise ValueError("usage: vco_post.py table CORNER=FIGURES_FILE ...")
    corners = []
    for argument in argv[1:]:
        name, equals, path = argument.partition("=")
        if not (name and equals and path):
            raise ValueError(f"{argument!r} is not CORNER=FIGURES_FILE")
        corners.append((name, read_figures(path)))
    sys.stdout.write(table_text(corners))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
