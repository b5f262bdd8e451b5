#!/usr/bin/env python3
# ==============================================================================
# pump_bench.py                  pump, detector and restore bench at one corner
# ==============================================================================

import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner as loop_bench  # noqa: E402
from model import measure, pump_post  # noqa: E402
from spice_run import Corner, bits, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

SEARCH_GROUP = 2
OSC_STOP     = 16e-9
OSC_START    = 8e-9       # frequency window starts here


def oscillator_point(corner, band, group, vctrl):
    """Frequency at one band, group and vctrl, and the difference of its
    window's halves in ppm."""
    name = f"osc_b{band:02d}_g{group}_v{int(round(vctrl * 1000)):04d}"
    folder = simulate(corner, name, "pump_osc.sp", {
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits((1 << group) - 1, 3)),
        "VCTRL": f"{vctrl:.4f}",
        "STOP": f"{OSC_STOP:.4e}",
    })
    wave = measure.load_wrdata(folder / "osc.txt", ["outp", "outn"])
    edges = measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, "rise")
    edges = edges[edges > OSC_START]
    if edges.size < 9:
        raise RuntimeError(f"{name}: {edges.size} oscillator edges after {OSC_START * 1e9:.0f} ns")
    whole = (edges.size - 1) / (edges[-1] - edges[0])
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    return whole, 1e6 * (second - first) / whole


def calibrate(corner):
    """Band, group and f(vctrl) as the calibration picks them: the end bands
    predict the band, the two codes that bracket it are compared, and the
    group whose gain lies nearest the target is taken.

    The bench needs the band, the group and the gain at lock only, which a
    window still settling by a few hundred ppm does not move, so the halves'
    difference is reported rather than judged.
    """
    points = {}

    def frequency(band, group, vctrl):
        if (band, group, vctrl) not in points:
            points[(band, group, vctrl)] = oscillator_point(corner, band, group, vctrl)
        return points[(band, group, vctrl)][0]

    search = loop_bench.VCTRL_SEARCH
    codes = loop_bench.bracket(frequency(0, SEARCH_GROUP, search),
                               frequency(loop_bench.BANDS - 1, SEARCH_GROUP, search),
                               loop_bench.F_TARGET)
    band = loop_bench.nearest(codes, lambda b: frequency(b, SEARCH_GROUP, search),
                              loop_bench.F_TARGET)

    low, high = loop_bench.VCTRL_GAIN
    slope = {g: (frequency(band, g, high) - frequency(band, g, low)) / (high - low)
             for g in range(loop_bench.GROUPS)}
    group = loop_bench.nearest(range(loop_bench.GROUPS), slope.get, loop_bench.KVCO_TARGET)

    volts = np.array(loop_bench.VCTRL_FIT)
    hertz = np.array([frequency(band, group, v) for v in volts])
    halves = max(abs(points[(band, group, v)][1]) for v in volts)
    return band, group, volts, hertz, halves


# ------------------------------------------------------------------------------
# Record and restore timing
# ------------------------------------------------------------------------------

BITS       = 6
T_BIT      = 400e-9     # one trial code, DAC settling and one comparator decision
T_SET      = 340e-9     # comparator clock after the code change
T_HIGH     = 20e-9
T_DAC      = 300e-9     # DAC settling after dac_half falls, before the preset closes
T_PRESET   = 2.0e-6
T_AFTER    = 400e-9     # preset released, vctrl settles through R1 and R3
T_RECORDED = (20e-9, 300e-9)

# Held voltages as (volts, fraction of a step above the code below it).
# Fractions near one half put the rounding error near its bound.
HELD = ((0.50, 0.45), (0.77, 0.55), (1.03, 0.35), (1.29, 0.6))

DAC_UNITS = 114.5
DAC_FIRST = 24.5


def dac_voltage(vdd, code):
    return vdd * (DAC_FIRST + code) / DAC_UNITS


def held_voltage(vdd, volts, fraction):
    """A voltage fraction of a step above the code just below volts."""
    code = math.floor(volts * DAC_UNITS / vdd - DAC_FIRST)
    if not 0 <= code < (1 << BITS) - 1:
        raise ValueError(f"{volts} V is outside the DAC's range at {vdd} V")
    return dac_voltage(vdd, code) + fraction * vdd / DAC_UNITS


def dac_code(vdd, vctrl):
    code = int(round(vctrl * DAC_UNITS / vdd - DAC_FIRST))
    return min(max(code, 0), (1 << BITS) - 1)


# ------------------------------------------------------------------------------
# Record and restore control
# ------------------------------------------------------------------------------

def restore_block(index, vhold, vdd):
    """ngspice control lines for one record and restore at vhold."""
    stop = BITS * T_BIT + T_DAC + T_PRESET + T_AFTER
    lines = [
        f"* held at {vhold:.4f} V",
        f"alterparam vhold = {vhold:.6f}",
        "reset",
        "delete all",
    ]
    for bit in range(BITS - 1, -1, -1):
        level = vdd if bit == BITS - 1 else 0.0
        lines.append(f"alter vc{bit}_s dc = {level:.4f}")
    # vectors made before the tran belong to another plot, so code starts here
    lines += [
        f"stop when time = {T_BIT:.6e}",
        f"tran 1n {stop:.6e} 0 10n",
        "let code = 0",
    ]
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        lines += [
            "let last = length(time) - 1",
            "let q = v(cmp_q)[last]",
            f"let keep = q gt {vdd / 2:.4f}",
            f"let code = code + keep*{1 << bit}",
            f"let level = keep*{vdd:.4f}",
            f"alter vc{bit}_s dc = $&level",
        ]
        if bit > 0:
            lines.append(f"alter vc{bit - 1}_s dc = {vdd:.4f}")
            lines.append(f"stop when time = {(step + 2) * T_BIT:.6e}")
        lines.append("resume")
    lines += [
        "let vrec = -1",
        "let vres = -1",
        f"meas tran vrec avg v(vctrl) from={T_RECORDED[0]:.4e} to={T_RECORDED[1]:.4e}",
        f"meas tran vres avg v(vctrl) from={stop - 100e-9:.6e} to={stop:.6e}",
        "if vrec lt 0 | vres lt 0",
        f"  echo \"error: a record and restore measure failed at {vhold:.4f} V\"",
        "  quit 1",
        "end",
        f"let held = abs(vrec - {vhold:.6f}) le 5m",
        f"echo \"restore_held_{index} = $&held\"",
        "let error_mv = 1000*(vres - vrec)",
        f"echo \"restore_code_{index} = $&code\"",
        f"echo \"restore_recorded_{index}_v = $&vrec\"",
        f"echo \"restore_restored_{index}_v = $&vres\"",
        f"echo \"restore_error_{index}_mv = $&error_mv\"",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

OFFSET_LEVELS = (0.5, 0.9, 1.3)
OFFSET_SPAN   = 15e-3      # ramp from -span to +span, 0.5 mV a decision
T_SETTLE      = 100e-9
T_RAMP        = 1.2e-6
T_SEGMENT     = T_SETTLE + T_RAMP + 20e-9


def offset_fields(vdd):
    """Stimulus and measures of the comparator offset deck."""
    inn, ramp, measures = [], [], []
    for segment, level in enumerate(OFFSET_LEVELS):
        start = segment * T_SEGMENT
        ramp_start = start + T_SETTLE
        ramp_end = ramp_start + T_RAMP
        inn += [(start + 1e-9, level), (start + T_SEGMENT, level)]
        ramp += [(start + 1e-9, -OFFSET_SPAN), (ramp_start, -OFFSET_SPAN),
                 (ramp_end, OFFSET_SPAN), (start + T_SEGMENT, OFFSET_SPAN)]
        measures += [
            f"let rise{segment} = -1",
            f"let before{segment} = {vdd:.4f}",
            f"meas tran before{segment} find v(q) at={ramp_start - 10e-9:.6e}",
            f"meas tran rise{segment} when v(q)={vdd / 2:.4f} rise=1 "
            f"from={ramp_start:.6e} to={ramp_end:.6e}",
            f"if before{segment} gt {vdd / 2:.4f} | rise{segment} lt 0",
            f"  echo \"error: comparator offset beyond {OFFSET_SPAN * 1e3:.0f} mV at {level} V\"",
            "  quit 1",
            "end",
            f"let offset = {OFFSET_SPAN * 1e3:.4f}*(2*(rise{segment} - {ramp_start:.6e})"
            f"/{T_RAMP:.6e} - 1)",
            f"echo \"comparator_offset_{segment}_mv = $&offset\"",
        ]
    first = [(0.0, OFFSET_LEVELS[0])]
    return {
        "SPAN_MV": f"{OFFSET_SPAN * 1e3:.0f}",
        "INN_PWL": " ".join(f"{time:.6e} {value:.4f}" for time, value in first + inn),
        "RAMP_PWL": " ".join(f"{time:.6e} {value:.5f}"
                             for time, value in [(0.0, -OFFSET_SPAN)] + ramp),
        "STOP": f"{len(OFFSET_LEVELS) * T_SEGMENT:.6e}",
        "MEASURES": "\n".join(measures),
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(corner):
    started = time.time()
    figures = {}

    # calibration at this corner
    band, group, volts, hertz, halves = calibrate(corner)
    coefficients = np.polyfit(volts, hertz, 2)
    vlock = loop_bench.lock_voltage(coefficients)
    figures["band"] = band
    figures["group"] = group
    figures["osc_halves_ppm"] = halves
    if vlock is None:
        raise SystemExit("pump_bench.py: no vctrl from 0.4 to 1.3 V reaches the target")
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    figures["vlock_v"] = vlock
    figures["kvco_mhz_per_v"] = kvco / 1e6

    # detector, pump, filter and restore deck
    held = [held_voltage(corner.vdd, volts, fraction) for volts, fraction in HELD]
    half_off = BITS * T_BIT
    fields = {
        "CODE": dac_code(corner.vdd, vlock),
        "VLOCK": f"{vlock:.5f}",
        "VDD": f"{corner.vdd:.4f}",
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits((1 << group) - 1, 3)),
        "TBIT": f"{T_BIT:.4e}",
        "THIGH": f"{T_HIGH:.4e}",
        "CMP_AT": f"{T_SET:.4e}",
        "HALF_OFF": f"{half_off:.4e}",
        "PRE_ON": f"{half_off + T_DAC:.4e}",
        "PRE_OFF": f"{half_off + T_DAC + T_PRESET:.4e}",
        "RESTORE": "\n".join(restore_block(i, v, corner.vdd) for i, v in enumerate(held)),
    }
    folder = simulate(corner, "pump", "pump.sp", fields)
    printed = pump_post.read_figures(folder / "run.log")
    figures.update(printed)

    wave = pump_post.load_lock(folder / "pump_lock.txt")
    figures["ref_spur_dbc"] = pump_post.spur_figure(wave, kvco, pump_post.RIPPLE_START)
    # A record whose C1 did not hold its voltage measures nothing, so the
    # restore figure is left out and its row reads as not measured.
    unheld = [i for i in range(len(held)) if printed[f"restore_held_{i}"] != 1]
    if unheld:
        for i in unheld:
            figures.pop(f"restore_error_{i}_mv")
        print(f"note: restore_error_mv is not given, C1 did not hold its voltage at record "
              f"{', '.join(str(i) for i in unheld)}")
    else:
        errors = [printed[f"restore_error_{i}_mv"] for i in range(len(held))]
        figures["restore_error_mv"] = pump_post.worst_error(errors)

    folder = simulate(corner, "offset", "pump_offset.sp", offset_fields(corner.vdd))
    offsets = pump_post.read_figures(folder / "run.log", required=[
        f"comparator_offset_{i}_mv" for i in range(len(OFFSET_LEVELS))])
    figures.update(offsets)
    figures["comparator_offset_mv"] = pump_post.worst_error(offsets.values())
    figures["wall_s"] = time.time() - started
    return figures


def main():
    figures = run(Corner())
    for name, value in figures.items():
        print(pump_post.figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
