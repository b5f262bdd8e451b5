#!/usr/bin/env python3
# ==============================================================================
# corner.py                      loop bench at one corner
# ==============================================================================
"""Loop and model benches of one corner, run by signoff as command benches.

    python3 benches/corner.py loop
    python3 benches/corner.py model

signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_VDD. Every figure is printed as `name = number`; figures of the
settling run start with settle_, those of the transistor run with tran_.
"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from spice_run import Corner, bits, simulate  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

F_REF        = 100e6
N_INT        = 30
FRAC_WORD    = (1 << 23) + (1 << 12)          # 0.5 + 2^-12 of 2^24
N_LOCK       = N_INT + FRAC_WORD / 2**24      # 30.5 + 2^-12
F_TARGET     = F_REF * N_LOCK
KVCO_TARGET  = 80e6
BANDS        = 16
GROUPS       = 4
VCTRL_SEARCH = 0.85
VCTRL_GAIN   = (0.7, 1.1)
VCTRL_FIT    = (0.5, 0.7, 0.9, 1.1, 1.3)
VCTRL_RANGE  = (0.4, 1.3)

SETTLE_CYCLES   = 700                         # reference cycles of the settling run
LOCK_WINDOW     = 300                         # cycles judged for lock
LOCK_PHASE_TOL  = 0.8e-9                      # spread allowed by the modulator's excursion
LOCK_PPM        = 50.0
PHASE_STEP      = 1.5e-9                       # start error of the settling run
TRAN_CYCLES     = 10                          # reference cycles on transistors
TRAN_OFFSET     = 1.5e-9                      # start error of the transistor run, divider late
LOCK_OFFSET_NOM = 1.0e-9                      # divider after reference, from the bleed

JOBS = int(os.environ.get("OLOVAR_JOBS", "3"))
if JOBS < 1:
    raise SystemExit("corner.py: OLOVAR_JOBS must be a whole number of at least 1")


# ------------------------------------------------------------------------------
# Oscillator at one code and vctrl
# ------------------------------------------------------------------------------

def oscillator_frequency(corner, band, group, vctrl):
    name = f"osc_b{band:02d}_g{group}_v{int(round(vctrl * 1000)):04d}"
    thermometer = (1 << group) - 1
    folder = simulate(corner, name, "loop_osc.sp", {
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits(thermometer, 3)),
        "VCTRL": f"{vctrl:.4f}",
    })
    wave = measure.load_wrdata(folder / "osc.txt", ["outp", "outn"])
    return measure.frequency(wave["time"], wave["outp"] - wave["outn"], 0.0, start=8e-9)


def sweep(corner, points):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        values = list(pool.map(lambda p: oscillator_frequency(corner, *p), points))
    return dict(zip(points, values))


def bracket(f_top, f_bottom, target, bands=BANDS):
    """The two band codes that bracket target.

    The tank capacitance grows by one step a code, so 1/f^2 is close to
    linear in the code between the top band (code 0) and the bottom one.
    """
    if not f_top > f_bottom > 0:
        raise ValueError("band 0 must run faster than the last band")
    code = (target ** -2 - f_top ** -2) / (f_bottom ** -2 - f_top ** -2) * (bands - 1)
    low = int(np.clip(np.floor(code), 0, bands - 1))
    high = int(np.clip(np.ceil(code), 0, bands - 1))
    return sorted({low, high})


def nearest(candidates, value_of, target):
    """The candidate whose value lies nearest target; the first on a tie."""
    return min(candidates, key=lambda c: abs(value_of(c) - target))


def calibrate(corner):
    """Band and group as the calibration picks them, and f(vctrl) there:
    the end bands predict the band, the two codes that bracket it are
    compared, and the group whose gain lies nearest the target is taken."""
    search_group = 2
    ends = sweep(corner, [(0, search_group, VCTRL_SEARCH), (BANDS - 1, search_group, VCTRL_SEARCH)])
    codes = bracket(ends[(0, search_group, VCTRL_SEARCH)],
                    ends[(BANDS - 1, search_group, VCTRL_SEARCH)], F_TARGET)
    near = sweep(corner, [(b, search_group, VCTRL_SEARCH) for b in codes])
    band = nearest(codes, lambda b: near[(b, search_group, VCTRL_SEARCH)], F_TARGET)

    gains = sweep(corner, [(band, group, v) for group in range(GROUPS) for v in VCTRL_GAIN])
    slope = {}
    for group in range(GROUPS):
        low, high = (gains[(band, group, v)] for v in VCTRL_GAIN)
        slope[group] = (high - low) / (VCTRL_GAIN[1] - VCTRL_GAIN[0])
    group = nearest(range(GROUPS), slope.get, KVCO_TARGET)

    extra = [v for v in VCTRL_FIT if v not in VCTRL_GAIN]
    curve = sweep(corner, [(band, group, v) for v in extra])
    curve.update({key: value for key, value in gains.items() if key[1] == group})
    volts = np.array(VCTRL_FIT)
    hertz = np.array([curve[(band, group, v)] for v in VCTRL_FIT])
    return band, group, slope, volts, hertz


def vctrl_load(corner, band, group, vctrl):
    """Capacitance that the oscillator's varactors put on vctrl, at 1 MHz."""
    thermometer = (1 << group) - 1
    folder = simulate(corner, "vload", "loop_vload.sp", {
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits(thermometer, 3)),
        "VCTRL": f"{vctrl:.4f}",
    })
    found = re.search(r"^cload\s*=\s*([0-9.eE+-]+)", (folder / "run.log").read_text(), re.MULTILINE)
    if not found:
        raise RuntimeError(f"vload: no capacitance printed, see {folder / 'run.log'}")
    return float(found.group(1))


def lock_voltage(coefficients):
    """vctrl at which the fitted oscillator runs at N_LOCK times the reference."""
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= F_TARGET
    roots = [r.real for r in np.roots(shifted) if abs(r.imag) < 1e-9]
    inside = [r for r in roots if VCTRL_RANGE[0] <= r <= VCTRL_RANGE[1]]
    if not inside:
        return None
    return min(inside, key=lambda r: abs(r - 0.85))


def polynomial_expression(coefficients, node):
    terms = []
    order = len(coefficients) - 1
    for power, value in enumerate(coefficients):
        exponent = order - power
        factor = f"{value:.12e}"
        if exponent == 0:
            terms.append(f"({factor})")
        else:
            terms.append(f"({factor})*pwr({node},{exponent})" if exponent > 1
                         else f"({factor})*{node}")
    return "+".join(terms)


# ------------------------------------------------------------------------------
# Settling run: transistor detector, pump, filter and bias
# ------------------------------------------------------------------------------

def settling_run(corner, coefficients, vlock, divider_delay, load):
    reference_delay = 5e-9
    first_error = LOCK_OFFSET_NOM + PHASE_STEP
    # Divider edge k lands at divider_delay + (k - eps0) / F_REF; put it first_error after
    # reference edge k.
    eps0 = (divider_delay - reference_delay - first_error) * F_REF
    stop = SETTLE_CYCLES / F_REF + reference_delay
    folder = simulate(corner, "settle", "loop_settling.sp", {
        "FVCO": polynomial_expression(coefficients, "v(vctrl)"),
        "VLOCK": f"{vlock:.5f}",
        "CLOAD": f"{load:.4e}",
        "EPS0": f"{eps0:.6f}",
        "TDIV": f"{divider_delay:.4e}",
        "TREF": f"{reference_delay:.4e}",
        "TPFD": f"{reference_delay + 0.5 / F_REF + 0.2e-9:.4e}",
        "TPFD1": f"{reference_delay + 0.5 / F_REF + 0.3e-9:.4e}",
        "TSTOP": f"{stop:.6e}",
        "NINT": N_INT,
        "FRAC": FRAC_WORD,
    })
    wave = measure.load_wrdata(folder / "settle.txt", ["ref", "div", "vctrl", "eps", "modulus"])
    level = corner.vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref"], level, "rise")
    div_edges = measure.crossings(wave["time"], wave["div"], level, "rise")
    return ref_edges, div_edges, wave


def settle_time(ref_edges, div_edges, final_phase, tolerance):
    """First time after which the 16-cycle mean phase error stays within
    tolerance of its final value."""
    for name, edges in (("reference", ref_edges), ("divider", div_edges)):
        edges = np.asarray(edges, dtype=float)
        if edges.size < 16 or not np.all(np.isfinite(edges)):
            raise ValueError(f"{name} edges: at least 16 finite edges needed")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    earlier, later = div_edges[index - 1], div_edges[index]
    index = np.where(ref_edges - earlier <= later - ref_edges, index - 1, index)
    phase = div_edges[index] - ref_edges
    mean = np.convolve(phase, np.ones(16) / 16, mode="valid")
    outside = np.flatnonzero(np.abs(mean - final_phase) > tolerance)
    if outside.size == 0:
        return ref_edges[0], phase
    last = outside[-1] + 16
    return (ref_edges[last] if last < ref_edges.size else float("inf")), phase


# ------------------------------------------------------------------------------
# Transistor run: the whole loop on transistors, started in lock
# ------------------------------------------------------------------------------

TRAN_NAMES = ["ref", "div", "clk", "mod0", "vctrl", "c1",
              "ext", "p4", "p3", "p2", "p1", "p0", "ivdd", "clk_out"]
TRAN_WARMUP = 12e-9                           # oscillator and divider start-up


def transistor_run(corner, name, band, group, vlock, reference_delay, enable, stop):
    thermometer = (1 << group) - 1
    folder = simulate(corner, name, "loop_transistor.sp", {
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits(thermometer, 3)),
        "VLOCK": f"{vlock:.5f}",
        "VCMP": f"{0.6 + 0.3:.3f}",
        "VCMN": f"{0.6 - 0.3:.3f}",
        "TREF": f"{reference_delay:.5e}",
        "TPFD": f"{enable:.5e}",
        "TPFD1": f"{enable + 100e-12:.5e}",
        "TSTOP": f"{stop:.5e}",
        "NINT": N_INT,
        "FRAC": FRAC_WORD,
    })
    wave = measure.load_wrdata(folder / "tran.txt", TRAN_NAMES)
    cost = {}
    log = (folder / "run.log").read_text(errors="replace")
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        found = re.search(pattern, log)
        if found:
            cost[key] = float(found.group(1))
    return wave, cost


def free_run(corner, band, group, vlock):
    """Detector held off: where the divider's first edge falls, and how long
    after the last buffer clock edge before it."""
    stop = TRAN_WARMUP + 1.3 / F_REF
    wave, cost = transistor_run(corner, "tran_free", band, group, vlock, 5e-9, 2 * stop, stop)
    level = corner.vdd / 2
    div_edges = measure.crossings(wave["time"], wave["div"], level, "rise")
    div_edges = div_edges[div_edges > TRAN_WARMUP]
    clk_edges = measure.crossings(wave["time"], wave["clk"], level, "rise")
    if div_edges.size < 1:
        raise RuntimeError("tran_free: no divider edge after start-up")
    before = clk_edges[np.searchsorted(clk_edges, div_edges[0]) - 1]
    return div_edges[0], div_edges[0] - before, cost


def corrected_run(corner, band, group, vlock, first_div_edge, offset, tag):
    """Ten reference cycles from a phase error of offset (divider after
    reference), the detector enabled on the falling edge before them."""
    first_ref = first_div_edge - offset
    cycles_before = int(np.floor(first_ref * F_REF))
    reference_delay = first_ref - cycles_before / F_REF
    enable = first_ref - 0.5 / F_REF + 0.2e-9
    stop = first_ref + (TRAN_CYCLES + 0.3) / F_REF
    wave, cost = transistor_run(corner, f"tran_{tag}", band, group, vlock,
                                reference_delay, enable, stop)
    return wave, cost, first_ref, enable


def judge_transistor_run(corner, wave, first_ref, enable, lock_offset):
    from model.divider_post import asked_moduli

    level = corner.vdd / 2
    t = wave["time"]
    clk_edges = measure.crossings(t, wave["clk"], level, "rise")
    ends = measure.crossings(t, wave["mod0"], level, "rise")
    ends = ends[(ends > TRAN_WARMUP) & (ends < clk_edges[-1])]
    moduli = asked_moduli(wave, ends - 5e-12, level)
    errors = measure.count_errors(clk_edges, ends, moduli[:-1])

    ref_edges = measure.crossings(t, wave["ref"], level, "rise")
    div_edges = measure.crossings(t, wave["div"], level, "rise")
    ref_edges = ref_edges[ref_edges >= first_ref - 1e-10]
    phase = []
    for edge in ref_edges[:TRAN_CYCLES]:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        phase.append(nearest - edge)
    phase = np.array(phase)
    c1_start = float(np.interp(enable, t, wave["c1"]))
    c1_end = float(wave["c1"][-1])
    error_sign = np.sign(phase[0] - lock_offset)
    right = bool(error_sign != 0 and np.sign(c1_end - c1_start) == error_sign)

    window = t > t[-1] - 5 / F_REF
    power_mw = -1e3 * corner.vdd * float(np.mean(wave["ivdd"][window]))
    return {
        "count_errors": errors,
        "cycles": int(moduli.size - 1),
        "phase_first_ns": phase[0] * 1e9,
        "phase_last_ns": phase[-1] * 1e9,
        "c1_step_mv": (c1_end - c1_start) * 1e3,
        "right_sign": int(right),
        "power_mw": power_mw,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def loop(corner):
    started = time.time()
    figures = {}

    band, group, slope, volts, hertz = calibrate(corner)
    coefficients = np.polyfit(volts, hertz, 2)
    vlock = lock_voltage(coefficients)
    figures["band"] = band
    figures["group"] = group
    for g in range(GROUPS):
        figures[f"kvco_g{g}_mhzv"] = slope[g] / 1e6
    for v, f in zip(volts, hertz):
        figures[f"f_v{int(round(v * 100)):03d}_ghz"] = f / 1e9
    if vlock is None:
        figures["locked"] = 0
        return finish(figures, started, "no vctrl from 0.4 to 1.3 V reaches the target")
    figures["vlock_v"] = vlock
    figures["kvco_lock_mhzv"] = np.polyval(np.polyder(coefficients), vlock) / 1e6

    load = vctrl_load(corner, band, group, vlock)
    figures["vctrl_load_pf"] = load * 1e12
    first_div_edge, divider_delay, cost_free = free_run(corner, band, group, vlock)
    figures["tran_div_after_clk_ps"] = divider_delay * 1e12

    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, corner, coefficients, vlock, divider_delay, load)
        corrected = pool.submit(corrected_run, corner, band, group, vlock, first_div_edge,
                                LOCK_OFFSET_NOM + TRAN_OFFSET, "late")
        ref_edges, div_edges, wave = settling.result()
        twave, cost, first_ref, enable = corrected.result()

    # ---- settling run
    verdict = measure.locked(ref_edges, div_edges, LOCK_WINDOW, LOCK_PHASE_TOL, LOCK_PPM)
    settled_at, _ = settle_time(ref_edges, div_edges, verdict.phase_mean_s, 0.05 * PHASE_STEP)
    figures["settle_locked"] = int(verdict.locked)
    figures["settle_slipped"] = int(verdict.slipped)
    figures["settle_phase_ns"] = verdict.phase_mean_s * 1e9
    figures["settle_spread_ns"] = verdict.phase_spread_s * 1e9
    figures["settle_ppm"] = verdict.frequency_error_ppm
    figures["settle_time_us"] = settled_at * 1e6
    late = wave["time"] > ref_edges[-LOCK_WINDOW]
    figures["settle_vctrl_v"] = float(np.mean(wave["vctrl"][late]))

    # ---- transistor runs
    judged = judge_transistor_run(corner, twave, first_ref, enable, verdict.phase_mean_s)
    for key, value in judged.items():
        figures[f"tran_{key}"] = value
    for run, spent in (("free", cost_free), ("tran", cost)):
        if "points" not in spent or "seconds" not in spent:
            raise RuntimeError(f"{run}: ngspice printed no run statistics")
        figures[f"{run}_steps"] = int(spent["points"])
        figures[f"{run}_ms_per_step"] = 1e3 * spent["seconds"] / spent["points"]
    figures["power_mw"] = judged["power_mw"]

    figures["locked"] = int(verdict.locked and judged["count_errors"] == 0
                            and judged["right_sign"] == 1)
    return finish(figures, started, None)


def finish(figures, started, problem):
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if problem:
        print(f"corner.py: {problem}", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["loop", "model"])
    arguments = parser.parse_args()
    corner = Corner()
    if arguments.bench == "model":
        import model_bench
        return model_bench.run(corner)
    return loop(corner)


if __name__ == "__main__":
    sys.exit(main())
