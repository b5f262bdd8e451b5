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
COSIM_IMAGE = ROOT / "build" / "cosim" / "mash11_cosim.vvp"
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model.calibration import dac_voltage  # noqa: E402
from spice_run import Corner, bits, run_times, simulate  # noqa: E402,F401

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
CODE_SEARCH  = 29                             # the sequencer's preset codes
CODE_GAIN    = (20, 46)
VCTRL_FIT    = (0.5, 0.9, 1.3)                # with the two gain points
VCTRL_RANGE  = (0.4, 1.3)

SETTLE_CYCLES    = 900                        # reference cycles of the settling run
SETTLE_START_PCT = 0.5                        # start frequency above the lock, in percent
PHASE_STEP       = 1.5e-9                     # start error of both runs
LOCK_WINDOW      = 300                        # cycles judged for lock
LOCK_PHASE_TOL   = 0.8e-9                     # spread allowed by the modulator's excursion
LOCK_PPM         = 50.0
LOCK_OFFSET_TOL  = 0.5e-9                     # settled mean phase from the measured offset
TRAN_CYCLES      = 10                         # reference cycles on transistors
TRAN_MIN_COUNTED = 9                          # divider cycles counted in them
CHARGE_FLOOR     = 0.5e-9                     # smallest cycle error whose charge is judged
CHARGE_FACTOR    = 2.0
MODEL_PPM        = 1000.0                     # phase-domain oscillator against the free run
SETTLED_PPM      = 250.0                      # halves of a settled oscillator window
OSC_WINDOW_START = 24e-9                      # fit and free-run windows start here
FIT_WINDOW       = (OSC_WINDOW_START, 37e-9)  # settled varactor bias, every fit point
SEARCH_WINDOW    = (3e-9, 7e-9)               # band counts, as the pump bench takes them
GAIN_WINDOW      = (4e-9, 10e-9)              # group gains
IC_TOL           = 2e-3                       # vctrl at time zero from the value set

JOBS = int(os.environ.get("OLOVAR_JOBS", "2"))
if JOBS < 1:
    raise SystemExit("corner.py: OLOVAR_JOBS must be a whole number of at least 1")


# ------------------------------------------------------------------------------
# Oscillator at one code and vctrl
# ------------------------------------------------------------------------------

def oscillator_point(corner, band, group, vctrl, window=FIT_WINDOW):
    """Frequency of the window with the trapezoidal rule's slowing taken
    out, the difference of its halves in ppm, and the window's mean vctrl."""
    start, stop = window
    name = f"osc_b{band:02d}_g{group}_v{int(round(vctrl * 1000)):04d}_{stop * 1e9:.0f}ns"
    thermometer = (1 << group) - 1
    folder = simulate(corner, name, "loop_osc.sp", {
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits(thermometer, 3)),
        "VCTRL": f"{vctrl:.4f}",
        "STOP": f"{stop:.4e}",
    })
    wave = measure.load_wrdata(folder / "osc.txt", ["outp", "outn", "vctrl"])
    if abs(wave["vctrl"][0] - vctrl) > IC_TOL:
        raise RuntimeError(f"{name}: vctrl starts at {wave['vctrl'][0]:.4f} V, not the "
                           f"{vctrl:.4f} V set, so the operating point lost its initial "
                           "conditions")
    edges = measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, "rise")
    return settled_window(wave["time"], edges, wave["vctrl"], start)


def oscillator_frequency(corner, band, group, vctrl):
    frequency, halves_ppm, _ = oscillator_point(corner, band, group, vctrl)
    return frequency, halves_ppm


def settled_window(t, edges, vctrl, start=OSC_WINDOW_START):
    window = edges[edges > start]
    frequency, halves_ppm = window_frequency(window)
    frequency *= 1 + measure.trapezoid_slowing(t, window[0], window[-1], frequency)
    inside = (t >= window[0]) & (t <= window[-1])
    return frequency, halves_ppm, float(np.mean(vctrl[inside]))


def sweep(corner, points, window=FIT_WINDOW):
    """Frequency of each point, the difference of its window's halves in
    ppm, and its window's mean vctrl."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        values = list(pool.map(lambda p: oscillator_point(corner, *p, window), points))
    return dict(zip(points, values))


def frequencies(swept):
    return {point: value[0] for point, value in swept.items()}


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


def straddle(codes, frequency_of, target, bands=BANDS):
    """The bracketing pair moved a code at a time until its two frequencies
    lie either side of target, as the logic's bracketing count compares the
    band the search ends on with the next. The end bands' 1/f^2 predicts the
    pair, and where the curve of frequency against code bends it can miss by
    a code."""
    codes = sorted(codes)
    if len(codes) == 1:
        codes = [codes[0], codes[0] + 1] if codes[0] + 1 < bands else [codes[0] - 1, codes[0]]
    for _ in range(bands):
        hertz = [frequency_of(b) for b in codes]
        if min(hertz) > target and codes[-1] + 1 < bands:
            codes = [codes[-1], codes[-1] + 1]
        elif max(hertz) < target and codes[0] > 0:
            codes = [codes[0] - 1, codes[0]]
        else:
            break
    return codes


def nearest(candidates, value_of, target):
    """The candidate whose value lies nearest target; the first on a tie."""
    return min(candidates, key=lambda c: abs(value_of(c) - target))


def preset_volts(vdd):
    """vctrl of the sequencer's search code and of its two gain codes, which
    the DAC sets as fractions of vdd."""
    return dac_voltage(CODE_SEARCH, vdd), tuple(dac_voltage(code, vdd) for code in CODE_GAIN)


def calibrate(corner):
    """Band and group as the sequencer picks them, and f(vctrl) there: the
    end bands predict the band, the two codes that bracket it are compared,
    the group whose gain lies nearest the target is taken, and the two
    bands that bracket the target are compared again in that group."""
    search, gain_volts = preset_volts(corner.vdd)
    search_group = 2
    ends = frequencies(sweep(corner, [(0, search_group, search), (BANDS - 1, search_group, search)],
                             SEARCH_WINDOW))
    codes = bracket(ends[(0, search_group, search)], ends[(BANDS - 1, search_group, search)],
                    F_TARGET)
    near = frequencies(sweep(corner, [(b, search_group, search) for b in codes], SEARCH_WINDOW))

    def searched(b):
        if (b, search_group, search) not in near:
            near.update(frequencies(sweep(corner, [(b, search_group, search)], SEARCH_WINDOW)))
        return near[(b, search_group, search)]

    codes = straddle(codes, searched, F_TARGET)
    band = nearest(codes, searched, F_TARGET)

    slope = group_gains(corner, band, gain_volts)
    group = nearest(sorted(slope), slope.get, KVCO_TARGET)

    # recount in the chosen group: a band code up is a step down in frequency
    here = frequencies(sweep(corner, [(band, group, search)], SEARCH_WINDOW))[(band, group, search)]
    # and the pair walks a code at a time until it straddles the target
    recount = {(band, group, search): here}

    def recounted(b):
        if (b, group, search) not in recount:
            recount.update(frequencies(sweep(corner, [(b, group, search)], SEARCH_WINDOW)))
        return recount[(b, group, search)]

    start = band if here > F_TARGET else max(band - 1, 0)
    pair = straddle([b for b in (start, start + 1) if b < BANDS], recounted, F_TARGET)
    band = nearest(pair, recounted, F_TARGET)

    # A band step is about 1% and the group gains lie 15% apart, so the
    # search and gain points read short windows that the varactor bias still
    # moves by a few hundred ppm. Every fit point becomes the settling run's
    # oscillator and waits for the bias.
    fit = sorted(VCTRL_FIT + gain_volts)
    curve = sweep(corner, [(band, group, v) for v in fit])
    for v in fit:
        halves_ppm = curve[(band, group, v)][1]
        if abs(halves_ppm) > SETTLED_PPM:
            raise RuntimeError(f"band {band} group {group} at {v:.3f} V: the oscillator has not "
                               f"settled, the halves of its window differ by {halves_ppm:.0f} ppm")
    volts = np.array([curve[(band, group, v)][2] for v in fit])
    hertz = np.array([curve[(band, group, v)][0] for v in fit])
    return band, group, slope, volts, hertz


def group_gains(corner, band, gain_volts):
    """Gain of each group from its two gain points. Every group switches one
    more svar unit onto vctrl, so the gain rises with the group, and once a
    gain reaches the target no higher group can lie nearer it. Groups 0 and
    1 are measured, each further group only while the last gain is below the
    target, and all four where the measured gains do not rise."""
    slope = {}

    def measure_groups(groups):
        gains = sweep(corner, [(band, g, v) for g in groups for v in gain_volts], GAIN_WINDOW)
        for g in groups:
            (f_low, _, v_low), (f_high, _, v_high) = (gains[(band, g, v)] for v in gain_volts)
            slope[g] = (f_high - f_low) / (v_high - v_low)

    measure_groups([0, 1])
    while len(slope) < GROUPS:
        last = len(slope) - 1
        rising = all(slope[g] > slope[g - 1] for g in range(1, last + 1))
        if rising and slope[last] >= KVCO_TARGET:
            break
        measure_groups([last + 1] if rising else list(range(last + 1, GROUPS)))
    return slope


def static_run(corner, band, group, vctrl):
    """Varactor capacitance on vctrl at 1 MHz, and the pump's up, down and
    bleed currents with its output held at vctrl."""
    thermometer = (1 << group) - 1
    folder = simulate(corner, "static", "loop_vload.sp", {
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits(thermometer, 3)),
        "VCTRL": f"{vctrl:.4f}",
        "VDD": f"{corner.vdd:.4f}",
    })
    return read_static((folder / "run.log").read_text(errors="replace"))


def read_static(log):
    """Load and pump currents from the static run's log. The output current
    into the filter is positive, so the idle current is minus the bleed."""
    values = {}
    for name in ("cload", "i_idle", "i_up", "i_down"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"static: {name} printed {len(found)} times")
        values[name] = finite(f"static {name}", found[0])
    bleed = -values["i_idle"]
    result = {
        "cload": values["cload"],
        "bleed": bleed,
        "up": values["i_up"] + bleed,
        "down": -(values["i_down"] + bleed),
    }
    for name, value in result.items():
        if value <= 0:
            raise RuntimeError(f"static: {name} is {value:.4g}, not positive")
    return result


def finite(name, text):
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"{name}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is not a finite number")
    return value


def lock_voltage(coefficients, target=F_TARGET, near=0.85):
    """vctrl at which the fitted oscillator runs at target, the root inside
    the vctrl range nearest near."""
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= target
    roots = [r.real for r in np.roots(shifted) if abs(r.imag) < 1e-9]
    inside = [r for r in roots if VCTRL_RANGE[0] <= r <= VCTRL_RANGE[1]]
    if not inside:
        return None
    return min(inside, key=lambda r: abs(r - near))


def start_voltage(coefficients, vlock):
    """vctrl at which the fitted oscillator runs SETTLE_START_PCT above the
    lock frequency, on the side of vlock where the gain carries it there."""
    gain = np.polyval(np.polyder(coefficients), vlock)
    if not gain > 0:
        raise ValueError("the fitted oscillator does not rise with vctrl at the lock voltage")
    start = lock_voltage(coefficients, F_TARGET * (1 + SETTLE_START_PCT / 100), vlock)
    if start is None or start <= vlock:
        return None
    return start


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

def settling_run(corner, coefficients, vstart, first_error, divider_delay, load):
    reference_delay = 5e-9
    # Divider edge k lands at divider_delay + (k - eps0) / F_REF; put it first_error after
    # reference edge k.
    eps0 = (divider_delay - reference_delay - first_error) * F_REF
    stop = SETTLE_CYCLES / F_REF + reference_delay
    enable = reference_delay + 0.5 / F_REF + 0.2e-9
    folder = simulate(corner, "settle", "loop_settling.sp", {
        "FVCO": polynomial_expression(coefficients, "v(vctrl)"),
        "VSTART": f"{vstart:.5f}",
        "CLOAD": f"{load:.4e}",
        "EPS0": f"{eps0:.6f}",
        "TDIV": f"{divider_delay:.4e}",
        "TREF": f"{reference_delay:.4e}",
        "TPFD": f"{enable:.4e}",
        "TPFD1": f"{enable + 0.1e-9:.4e}",
        "TSTOP": f"{stop:.6e}",
        "NINT": N_INT,
        "FRAC": FRAC_WORD,
    })
    wave = measure.load_wrdata(folder / "settle.txt", ["ref", "div", "vctrl", "eps", "modulus"])
    level = corner.vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref"], level, "rise")
    div_edges = measure.crossings(wave["time"], wave["div"], level, "rise")
    return ref_edges[ref_edges > enable], div_edges, wave


def settled_index(phase, final_phase, tolerance, width=16):
    """Index of the first cycle after which the width-cycle mean of phase
    stays within tolerance of final_phase; len(phase) when it never does."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < width:
        raise ValueError(f"at least {width} cycles needed")
    mean = np.convolve(phase, np.ones(width) / width, mode="valid")
    outside = np.flatnonzero(np.abs(mean - final_phase) > tolerance)
    if outside.size == 0:
        return 0
    return int(min(outside[-1] + width, phase.size))


def peak_error(phase, final_phase):
    """(index, error) of the largest excursion of phase from its final value."""
    error = np.asarray(phase, dtype=float) - final_phase
    index = int(np.argmax(np.abs(error)))
    return index, float(error[index])


def step_response(phase, final_phase, period=1 / F_REF):
    """Peak error, its time and the 5% settling time of a phase record, one
    value a reference cycle. The peak is taken on the 16-cycle mean, so that
    the modulator's cycle-to-cycle excursion does not set it."""
    error = np.asarray(phase, dtype=float) - final_phase
    smooth = np.convolve(error, np.ones(16) / 16, mode="valid")
    index, value = peak_error(smooth, 0.0)
    settled = settled_index(error, 0.0, 0.05 * abs(value))
    return value, (index + 7.5) * period, settled * period


# ------------------------------------------------------------------------------
# Model comparison
# ------------------------------------------------------------------------------

def compare_with_model(model_phase, run_phase, model_c1, run_c1, period=1 / F_REF):
    """Worst relative error, in percent, of the model against the runs.

    model_phase and run_phase are the phase errors of the settling run's
    reference cycles from the lock offset (model stepped from the same
    vctrl and phase error), and model_c1 and run_c1 the C1 voltages at the
    transistor run's reference edges. The figures compared are the peak
    phase error, its time, the 5% settling time and the C1 step from the
    first edge, the last relative to the largest step of the run. Returns
    (worst, its name, every error).
    """
    model_phase = np.asarray(model_phase, dtype=float)
    run_phase = np.asarray(run_phase, dtype=float)
    model_c1 = np.asarray(model_c1, dtype=float)
    run_c1 = np.asarray(run_c1, dtype=float)
    for name, values in (("model_phase", model_phase), ("run_phase", run_phase),
                         ("model_c1", model_c1), ("run_c1", run_c1)):
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must hold at least 2 finite values")
    if model_phase.size < run_phase.size or model_c1.size < run_c1.size:
        raise ValueError("the model must cover every cycle of the runs")
    model_phase = model_phase[:run_phase.size]
    model_c1 = model_c1[:run_c1.size]

    errors = {}
    figures = {name: step_response(phase, 0.0, period)
               for name, phase in (("model", model_phase), ("run", run_phase))}
    for key, position in (("peak", 0), ("peak_time", 1), ("settle_time", 2)):
        reference = figures["run"][position]
        if reference == 0:
            raise ValueError(f"the run's {key} is zero, so no relative error exists")
        errors[key] = 100 * abs(figures["model"][position] - reference) / abs(reference)

    run_step = run_c1 - run_c1[0]
    scale = np.max(np.abs(run_step))
    if scale == 0:
        raise ValueError("C1 does not move in the run")
    errors["c1"] = 100 * np.max(np.abs((model_c1 - model_c1[0]) - run_step)) / scale
    worst = max(errors, key=errors.get)
    return errors[worst], worst, errors


def model_parameters(corner, band, group, vlock):
    """Detector overlap and the filter with its varactor load, measured as
    the model bench measures them."""
    import model_bench

    _, _, overlap = model_bench.pump_block(corner)
    filt, _ = model_bench.filter_block(corner, band, group, vlock)
    return filt, overlap


def model_error(coefficients, settle_start, static, overlap, filt, run_phase, run_state):
    """Model against the runs, each stepped from the run's own start.

    settle_start is the settling run's start vctrl, run_phase its phase at
    each compared reference edge, and run_state the transistor run's C1 at
    its reference edges, its node voltages at the first one (vctrl, the pump
    output and the main varactor's wells), its phase there and the input
    periods that its divider counted from each reference edge to the next. The model's
    filter starts from those voltages, because the tank's start-up and the
    bleed before the first comparison draw vctrl and the wells below the
    lock voltage they were set to; every well branch of the fitted load
    starts at the wells' mean.
    """
    from model import mash, relock

    c1, start, tran_phase, counted = run_state
    pump = (static["up"], static["down"], static["bleed"], overlap)
    moduli = mash.moduli(N_INT, FRAC_WORD, run_phase.size)
    settling = relock.settle(coefficients, settle_start, run_phase[0], *pump, filt, moduli)
    known = {"in": start["pump_out"], "c1": c1[0], "out": start["vctrl"]}
    well = 0.5 * (start["wellp"] + start["welln"])
    nodes = [known.get(name, well) for name in filt.nodes()[0]]
    transistor = relock.settle(coefficients, start["vctrl"], tran_phase, *pump, filt,
                               aligned_moduli(counted, c1.size), nodes=nodes)
    model_phase = settling["phase"] - np.mean(settling["phase"][-LOCK_WINDOW:])
    phase = run_phase - np.mean(run_phase[-LOCK_WINDOW:])
    return compare_with_model(model_phase, phase, transistor["c1"], c1)


def aligned_moduli(counted, size, search=64):
    """The modulator's sequence over the stretch that the transistor run's
    divider counted. The model's modulus k is the divider period that ends
    at its edge k, so counted[k], the period from the edge paired with
    reference edge k to the next, is its modulus k + 1; modulus 0 only sets
    the start. The chain can start its first cycle a modulus earlier or
    later than the compared reference edges, so the model takes its moduli
    from the run rather than from the sequence's start."""
    from model import mash

    counted = np.asarray(counted, dtype=int)
    sequence = mash.moduli(N_INT, FRAC_WORD, search + max(size, counted.size) + 1)
    for shift in range(search):
        if np.array_equal(sequence[shift + 1:shift + 1 + counted.size], counted):
            return sequence[shift:shift + size]
    raise RuntimeError(f"tran: the counted divider cycles {counted.tolist()} follow no "
                       f"stretch of the modulator's first {search} moduli")


# ------------------------------------------------------------------------------
# Transistor runs: the whole loop on transistors
# ------------------------------------------------------------------------------

TRAN_NAMES = ["ref", "div", "clk", "mod0", "vctrl", "c1",
              "ext", "p4", "p3", "p2", "p1", "p0", "ivdd", "clk_out", "ipump",
              "pump_out", "wellp", "welln"]
TRAN_WARMUP = 12e-9                           # oscillator and divider start-up
WORD = ["ext", "p4", "p3", "p2", "p1", "p0"]


def transistor_run(corner, name, band, group, vctrl, reference_delay, enable, stop):
    """The whole deck, the detector enabled at enable and the pump half a
    reference period earlier, as the sequencer releases them."""
    thermometer = (1 << group) - 1
    enable_pump = enable - 0.5 / F_REF
    folder = simulate(corner, name, "loop_transistor.sp", {
        "TCP": f"{enable_pump:.5e}",
        "TCP1": f"{enable_pump + 100e-12:.5e}",
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits(thermometer, 3)),
        "VLOCK": f"{vctrl:.5f}",
        "TREF": f"{reference_delay:.5e}",
        "TPFD": f"{enable:.5e}",
        "TPFD1": f"{enable + 100e-12:.5e}",
        "TSTOP": f"{stop:.5e}",
        "NINT": N_INT,
        "FRAC": FRAC_WORD,
    })
    wave = measure.load_wrdata(folder / "tran.txt", TRAN_NAMES)
    # ngspice falls back to a transient operating point that drops the
    # initial conditions when its own stepping fails
    if abs(wave["vctrl"][0] - vctrl) > IC_TOL:
        raise RuntimeError(f"{name}: vctrl starts at {wave['vctrl'][0]:.4f} V, not the "
                           f"{vctrl:.4f} V set, so the operating point lost its initial "
                           "conditions")
    cost = {}
    log = (folder / "run.log").read_text(errors="replace")
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        found = re.search(pattern, log)
        if found:
            cost[key] = float(found.group(1))
    return wave, cost


def window_frequency(edges):
    """Frequency over a run of rising edges and the difference of its two
    halves in ppm of it."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 9 or not np.all(np.isfinite(edges)):
        raise ValueError("at least 9 finite edges needed")
    whole = (edges.size - 1) / (edges[-1] - edges[0])
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    return whole, 1e6 * (second - first) / whole


def free_run(corner, band, group, vlock):
    """Detector and pump held off: the oscillator's settled frequency and vctrl,
    where the divider's first edge falls, and how long after the last
    buffer clock edge before it."""
    stop = OSC_WINDOW_START + 1.3 / F_REF
    wave, cost = transistor_run(corner, "tran_free", band, group, vlock, 5e-9, 2 * stop, stop)
    level = corner.vdd / 2
    t = wave["time"]
    div_edges = measure.crossings(t, wave["div"], level, "rise")
    div_edges = div_edges[div_edges > TRAN_WARMUP]
    clk_edges = measure.crossings(t, wave["clk"], level, "rise")
    if div_edges.size < 1:
        raise RuntimeError("tran_free: no divider edge after start-up")
    before = clk_edges[np.searchsorted(clk_edges, div_edges[0]) - 1]
    frequency, halves_ppm, vctrl = settled_window(t, clk_edges, wave["vctrl"])
    return {"first_div": div_edges[0], "div_after_clk": div_edges[0] - before,
            "frequency": frequency, "halves_ppm": halves_ppm, "vctrl": vctrl, "cost": cost}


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


def asked_moduli(wave, times, level):
    """Modulus held by the register just before each of times: ext low
    leaves four cells, so the chain runs at 16 + p[3:0]."""
    word = np.zeros(np.size(times), dtype=int)
    for name in WORD:
        word = 2 * word + (np.interp(times, wave["time"], wave[name]) > level)
    return np.where(word >> 5 & 1, 32 + (word & 31), 16 + (word & 15))


def judge_transistor_run(corner, wave, first_ref, enable, static, offset):
    level = corner.vdd / 2
    t = wave["time"]
    clk_edges = measure.crossings(t, wave["clk"], level, "rise")
    ends = measure.crossings(t, wave["mod0"], level, "rise")
    ends = ends[(ends > TRAN_WARMUP) & (ends < clk_edges[-1])]
    if ends.size < 2:
        raise RuntimeError(f"tran: {ends.size} divider cycle ends after start-up")
    moduli = asked_moduli(wave, ends - 5e-12, level)
    lengths = measure.count_cycles(clk_edges, ends)

    ref_edges = measure.crossings(t, wave["ref"], level, "rise")
    ref_edges = ref_edges[ref_edges >= first_ref - 1e-10][:TRAN_CYCLES]
    if ref_edges.size != TRAN_CYCLES:
        raise RuntimeError(f"tran: {ref_edges.size} reference edges, {TRAN_CYCLES} expected")
    div_edges = measure.crossings(t, wave["div"], level, "rise")
    verdict = measure.correction(ref_edges, div_edges, 1 / F_REF, t, wave["ipump"],
                                 lengths, moduli[:-1], offset, static["up"], static["down"],
                                 min_cycles=TRAN_MIN_COUNTED, error_floor_s=CHARGE_FLOOR,
                                 factor=CHARGE_FACTOR)

    c1 = np.interp(ref_edges, t, wave["c1"])
    paired = div_edges[measure.nearest_pairs(ref_edges, div_edges)]
    counted = np.diff(np.searchsorted(clk_edges, paired))
    start = {name: float(np.interp(ref_edges[0], t, wave[name]))
             for name in ("vctrl", "pump_out", "wellp", "welln")}
    window = t > t[-1] - 5 / F_REF
    figures = {
        "paired": int(verdict.paired),
        "cycles": verdict.cycles_counted,
        "count_errors": verdict.count_errors,
        "cycles_judged": verdict.cycles_judged,
        "wrong_charges": verdict.wrong_charges,
        "c1_step_mv": (c1[-1] - c1[0]) * 1e3,
        "vctrl_first_v": start["vctrl"],
        "pump_out_first_v": start["pump_out"],
        "well_first_v": 0.5 * (start["wellp"] + start["welln"]),
        "power_mw": -1e3 * corner.vdd * float(np.mean(wave["ivdd"][window])),
    }
    if verdict.paired:
        figures["phase_first_ns"] = verdict.phase_s[0] * 1e9
        figures["phase_last_ns"] = verdict.phase_s[-1] * 1e9
        figures["charge_first_fc"] = verdict.charge_c[0] * 1e15
    if verdict.cycles_judged:
        figures["charge_ratio_min"] = verdict.ratio_min
        figures["charge_ratio_max"] = verdict.ratio_max
    return verdict, figures, (c1, start, counted)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def loop(corner):
    started = time.time()
    figures = {}

    # ngspice's d_cosim waits for ever on a missing image instead of failing
    if not COSIM_IMAGE.is_file():
        raise SystemExit(f"corner.py: {COSIM_IMAGE.relative_to(ROOT)} is missing, run make cosim")

    band, group, slope, volts, hertz = calibrate(corner)
    coefficients = np.polyfit(volts, hertz, 2)
    vlock = lock_voltage(coefficients)
    figures["band"] = band
    figures["group"] = group
    for g in sorted(slope):
        figures[f"kvco_g{g}_mhzv"] = slope[g] / 1e6
    for index, (v, f) in enumerate(zip(volts, hertz)):
        figures[f"fit{index}_ghz"] = f / 1e9
        figures[f"fit{index}_vctrl_v"] = v
    if vlock is None:
        figures["locked"] = 0
        return finish(figures, started, "no vctrl from 0.4 to 1.3 V reaches the target")
    figures["vlock_v"] = vlock
    figures["kvco_lock_mhzv"] = np.polyval(np.polyder(coefficients), vlock) / 1e6
    vstart = start_voltage(coefficients, vlock)
    if vstart is None:
        figures["locked"] = 0
        return finish(figures, started, "no vctrl up to 1.3 V runs "
                      f"{SETTLE_START_PCT}% above the target")
    figures["settle_start_vctrl_v"] = vstart
    figures["settle_start_ppm"] = 1e6 * (np.polyval(coefficients, vstart) / F_TARGET - 1)

    # ---- static pump and varactor load, then the free run
    static = static_run(corner, band, group, vlock)
    offset = measure.lock_offset(static["bleed"], static["up"], 1 / F_REF)
    figures["static_cload_pf"] = static["cload"] * 1e12
    figures["static_up_ua"] = static["up"] * 1e6
    figures["static_down_ua"] = static["down"] * 1e6
    figures["static_bleed_ua"] = static["bleed"] * 1e6
    figures["static_offset_ns"] = offset * 1e9

    with ThreadPoolExecutor(max_workers=min(JOBS, 2)) as pool:
        free_job = pool.submit(free_run, corner, band, group, vlock)
        model_job = pool.submit(model_parameters, corner, band, group, vlock)
        free = free_job.result()
        filt, overlap = model_job.result()
    model_hz = np.polyval(coefficients, free["vctrl"])
    model_ppm = 1e6 * (model_hz / free["frequency"] - 1)
    figures["tran_div_after_clk_ps"] = free["div_after_clk"] * 1e12
    figures["tran_free_ghz"] = free["frequency"] / 1e9
    figures["tran_free_vctrl_v"] = free["vctrl"]
    figures["tran_free_halves_ppm"] = free["halves_ppm"]
    figures["tran_free_model_ppm"] = model_ppm
    if abs(free["halves_ppm"]) > SETTLED_PPM:
        figures["locked"] = 0
        return finish(figures, started, "the transistor free run has not settled: its halves "
                      f"differ by {free['halves_ppm']:.0f} ppm")
    if abs(model_ppm) > MODEL_PPM:
        figures["locked"] = 0
        return finish(figures, started, "the phase-domain oscillator differs from the transistor "
                      f"free run by {model_ppm:.0f} ppm")

    # ---- settling and transistor runs side by side
    with ThreadPoolExecutor(max_workers=min(JOBS, 2)) as pool:
        settling = pool.submit(settling_run, corner, coefficients, vstart, offset - PHASE_STEP,
                               free["div_after_clk"], static["cload"])
        corrected = pool.submit(corrected_run, corner, band, group, vlock, free["first_div"],
                                offset + PHASE_STEP, "late")
        ref_edges, div_edges, wave = settling.result()
        twave, cost, first_ref, enable = corrected.result()

    # ---- settling run
    verdict = measure.locked(ref_edges, div_edges, LOCK_WINDOW, LOCK_PHASE_TOL, LOCK_PPM,
                             offset, LOCK_OFFSET_TOL)
    phase = div_edges[measure.nearest_pairs(ref_edges, div_edges)] - ref_edges
    peak, peak_time, settled_time = step_response(phase, verdict.phase_mean_s)
    figures["settle_locked"] = int(verdict.locked)
    figures["settle_slipped"] = int(verdict.slipped)
    figures["settle_phase_ns"] = verdict.phase_mean_s * 1e9
    figures["settle_offset_error_ns"] = verdict.offset_error_s * 1e9
    figures["settle_spread_ns"] = verdict.phase_spread_s * 1e9
    figures["settle_ppm"] = verdict.frequency_error_ppm
    figures["settle_peak_ns"] = peak * 1e9
    figures["settle_peak_us"] = peak_time * 1e6
    if settled_time < phase.size / F_REF:
        figures["settle_time_us"] = settled_time * 1e6
    else:
        figures["settle_time_us"] = float("inf")
    late = wave["time"] > ref_edges[-LOCK_WINDOW]
    figures["settle_vctrl_v"] = float(np.mean(wave["vctrl"][late]))
    figures["settle_vctrl_min_v"] = float(np.min(wave["vctrl"]))
    figures["settle_vctrl_max_v"] = float(np.max(wave["vctrl"]))

    # ---- transistor run
    judged, tran_figures, (c1, tran_start, counted) = judge_transistor_run(corner, twave, first_ref,
                                                                   enable, static, offset)
    for key, value in tran_figures.items():
        figures[f"tran_{key}"] = value

    # ---- model against both runs
    figures["model_overlap_ps"] = overlap * 1e12
    if judged.paired:
        worst, _, errors = model_error(coefficients, vstart, static, overlap, filt,
                                       phase, (c1, tran_start, judged.phase_s[0], counted))
        for key, value in errors.items():
            figures[f"model_{key}_pct"] = value
        figures["model_error_pct"] = worst
    for run, spent in (("tran_free", free["cost"]), ("tran", cost)):
        if "points" not in spent or "seconds" not in spent:
            raise RuntimeError(f"{run}: ngspice printed no run statistics")
        figures[f"{run}_steps"] = int(spent["points"])
        figures[f"{run}_ms_per_step"] = 1e3 * spent["seconds"] / spent["points"]
    figures["power_mw"] = tran_figures["power_mw"]

    figures["locked"] = int(verdict.locked and judged.passed)
    return finish(figures, started, None)


def finish(figures, started, problem):
    """Print every figure that is a finite number; any other, or a problem,
    fails the bench."""
    figures.update(run_times(started))
    bad = []
    for name, value in figures.items():
        if isinstance(value, (bool, int, np.integer)):
            print(f"{name} = {int(value)}")
        elif np.isfinite(value):
            print(f"{name} = {float(value):.6g}")
        else:
            bad.append(name)
    if bad:
        print(f"corner.py: not a finite number: {', '.join(bad)}", file=sys.stderr)
    if problem:
        print(f"corner.py: {problem}", file=sys.stderr)
    return 1 if bad or problem else 0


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
