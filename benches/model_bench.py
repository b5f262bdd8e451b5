# ==============================================================================
# model_bench.py                 block measurements and the loop model
# ==============================================================================

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import calibration, loop, mash, noise, relock, spurs, stepping  # noqa: E402
from spice_run import bits, run_times, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF          = 100e6
RATIO_RANGE    = (29.2, 30.6)
RATIO_STEP     = 0.01
N_INT          = 30
FRAC_WORD      = (1 << 23) + (1 << 12)
N_NOISE        = N_INT + FRAC_WORD / mash.FULL_SCALE        # 30.5 + 2^-12
VCTRL_CURVE    = (0.5, 0.9, 1.3)                             # with the gain points and preset
HALVES_TOL     = 1e-3                                       # kept window's halves, relative
CURVE_ORDER    = 3                                         # f(vctrl) through six points
LOAD_BRANCHES  = 3
LOAD_FIT_BAND  = 30e6                                        # Hz, top of the load fit
LOAD_FIT_TOL   = 0.03                                        # on the filter's Z(s)
SPUR_CYCLES    = spurs.SPECTRUM_BINS

WORKERS = int(os.environ.get("OLOVAR_JOBS", "2"))
if WORKERS < 1:
    raise SystemExit("model_bench.py: OLOVAR_JOBS must be a whole number of at least 1")


def fail(message):
    raise RuntimeError(f"model_bench: {message}")


# ------------------------------------------------------------------------------
# Oscillator points
# ------------------------------------------------------------------------------

def point_name(band, group, millivolts):
    return f"pt_b{band:02d}_g{group}_v{millivolts:04d}"


def point_lines(band, group, millivolts):
    thermometer = (1 << group) - 1
    values = {"vc": f"{millivolts / 1000:.4f}",
              "b3": band >> 3 & 1, "b2": band >> 2 & 1, "b1": band >> 1 & 1, "b0": band & 1,
              "g2": thermometer >> 2 & 1, "g1": thermometer >> 1 & 1, "g0": thermometer & 1}
    lines = [f"alterparam {key} = {value}" for key, value in values.items()]
    return lines + ["reset", "tran 6.5p 6n 3n",
                    f"wrdata {point_name(band, group, millivolts)}.txt v(outp) v(outn)",
                    "destroy all"]


def oscillator_batch(corner, name, points):
    """Frequency of each point over the kept 3 ns, checked against each
    half of it. One ngspice run holds the batch, so the kit loads once."""
    lines = [line for p in points for line in point_lines(*p)]
    folder = simulate(corner, name, "model_osc.sp", {"POINTS": "\n".join(lines)})
    result = []
    for band, group, millivolts in points:
        path = folder / f"{point_name(band, group, millivolts)}.txt"
        wave = measure.load_wrdata(path, ["outp", "outn"])
        t, v = wave["time"], wave["outp"] - wave["outn"]
        middle = 0.5 * (t[0] + t[-1])
        whole = measure.frequency(t, v, 0.0)
        first = measure.frequency(t[t <= middle], v[t <= middle], 0.0)
        second = measure.frequency(t[t >= middle], v[t >= middle], 0.0)
        if abs(first - second) > HALVES_TOL * whole:
            fail(f"{path}: halves of the kept window differ ({first / 1e9:.5f} and "
                 f"{second / 1e9:.5f} GHz), the oscillator has not settled")
        result.append(whole)
    return result


def fill(corner, tuning, points, pool, label):
    points = sorted(set(points))
    if not points:
        return
    shares = [points[k::WORKERS] for k in range(WORKERS)]
    jobs = [pool.submit(oscillator_batch, corner, f"model_osc_{label}_{k}", share)
            for k, share in enumerate(shares) if share]
    for share, job in zip([s for s in shares if s], jobs):
        for (band, group, millivolts), hertz in zip(share, job.result()):
            tuning.add(band, group, millivolts / 1000, hertz)


def spur_ratio(fraction):
    n_int = N_INT if N_INT + fraction <= RATIO_RANGE[1] else N_INT - 1
    return n_int, int(round(fraction * mash.FULL_SCALE))


def spur_ratios():
    found = set()
    for fraction in spurs.fractions():
        n_int, word = spur_ratio(fraction)
        found.add(n_int + word / mash.FULL_SCALE)
    return found


def ratios(sampled=False):
    """Every ratio of the range at RATIO_STEP, the spur ratios and the noise
    ratio. A mismatch sample judges the fractional spur alone, so it
    calibrates only the spur ratios and the noise ratio."""
    count = int(round((RATIO_RANGE[1] - RATIO_RANGE[0]) / RATIO_STEP)) + 1
    grid = set() if sampled else {round(RATIO_RANGE[0] + k * RATIO_STEP, 6) for k in range(count)}
    return sorted(grid | spur_ratios() | {N_NOISE})


def missing_curve(tuning, pairs):
    """Points of the fit not yet simulated: the curve's five, the gain points
    and the preset."""
    volts = VCTRL_CURVE + tuning.gain_volts + (tuning.preset,)
    return [(b, g, int(round(v * 1000))) for b, g in pairs for v in volts
            if tuning.key(b, g, v) not in tuning.points]


def calibrate_ratio(tuning, ratio):
    """The logic's calibration of one ratio, with the group select cut short.

    Every group switches one more svar unit onto vctrl, so the gain rises
    with the group, and once a group's gain reaches the target no higher
    group can lie nearer it. Groups 0 and 1 are measured, each further group
    only while the last gain is still below the target. Where the measured
    gains do not rise, all four groups are measured, as the logic does.
    """
    band = calibration.band_search(tuning, ratio)
    band = calibration.bracketing(tuning, band, calibration.SEARCH_GROUP, ratio)
    measured = 2
    while True:
        tuning.require([(band, g, v) for g in range(measured) for v in tuning.gain_volts])
        gains = {g: calibration.gain(tuning, band, g, ratio) for g in range(measured)}
        rising = all(gains[g] > gains[g - 1] for g in range(1, measured))
        if measured == calibration.GROUPS:
            break
        if rising and gains[measured - 1] >= calibration.KVCO_TARGET:
            break
        measured = measured + 1 if rising else calibration.GROUPS
    group = calibration.pick_group(gains)

    band = calibration.recount(tuning, band, group, ratio)
    return calibration.Calibration(ratio, band, group, gains)


def calibrate_rounds(corner, tuning, pool, wanted, prefix):
    """Calibrate the wanted ratios, simulating the points they visit in
    rounds until none is missing."""
    for round_number in range(1, 10):
        tuning.missing.clear()
        picks = {}
        for ratio in wanted:
            try:
                picks[ratio] = calibrate_ratio(tuning, ratio)
            except calibration.MissingPoint:
                pass
        if not tuning.missing:
            return picks
        fill(corner, tuning, tuning.missing, pool, f"{prefix}{round_number}")
    fail("calibration still needs points after nine rounds")


def calibrate_all(corner, tuning, pool, early=None, sampled=False):
    """Calibration of every ratio and the curve of each chosen group.

    The noise point is calibrated first, and early(pick, curve) is called
    with its curve, so that the noise runs overlap the other ratios' points.
    """
    # The first three steps of every band search land on even codes; the odd
    # codes of the last step and the bracketing bands come in rounds.
    first = [(band, calibration.SEARCH_GROUP, int(round(tuning.preset * 1000)))
             for band in range(2, calibration.BANDS, 2)]
    fill(corner, tuning, first, pool, "0")
    if early is not None:
        pick = calibrate_rounds(corner, tuning, pool, [N_NOISE], "n")[N_NOISE]
        pair = (pick.band, pick.group)
        fill(corner, tuning, missing_curve(tuning, [pair]), pool, "nc")
        early(pick, calibration.fit_curve(*tuning.curve(*pair), CURVE_ORDER))

    picks = calibrate_rounds(corner, tuning, pool, ratios(sampled), "r")
    chosen = sorted({(p.band, p.group) for p in picks.values()})
    fill(corner, tuning, missing_curve(tuning, chosen), pool, "c")
    curves, residual = {}, 0.0
    for band, group in chosen:
        volts, hertz = tuning.curve(band, group)
        curves[(band, group)] = calibration.fit_curve(volts, hertz, CURVE_ORDER)
        residual = max(residual, np.max(np.abs(np.polyval(curves[(band, group)], volts) - hertz)))
    return picks, curves, residual


# ------------------------------------------------------------------------------
# Pump, detector and filter
# ------------------------------------------------------------------------------

def read_printed(path, name):
    text = Path(path).read_text(errors="replace")
    for line in text.splitlines():
        if line.strip().startswith(name) and "=" in line:
            value = float(line.split("=", 1)[1].split()[0])
            if not np.isfinite(value):
                fail(f"{name} in {path} is not finite")
            return value
    fail(f"{name} not found in {path}")


class PumpCurrents:
    def __init__(self, volts, up, down, bleed):
        self.volts, self.up_curve, self.down_curve, self.bleed_curve = volts, up, down, bleed

    def at(self, vctrl):
        values = [float(np.interp(vctrl, self.volts, c))
                  for c in (self.up_curve, self.down_curve, self.bleed_curve)]
        if not (self.volts[0] <= vctrl <= self.volts[-1]):
            fail(f"vctrl {vctrl:.3f} V is outside the pump sweep")
        return values


def pump_block(corner):
    folder = simulate(corner, "model_pump", "model_pump.sp", {})
    static = measure.load_wrdata(folder / "static.txt", ["up", "idle", "down"])
    volts = static["time"]
    if volts.size != 10:
        fail(f"pump static sweep gave {volts.size} points, not 10")
    up = static["up"] - static["idle"]
    down = static["idle"] - static["down"]
    bleed = -static["idle"]
    if not (np.all(up > 0) and np.all(down > 0) and np.all(bleed > 0)):
        fail("pump currents are not all positive over the sweep")
    leak = read_printed(folder / "leak.txt", "leak")

    wave = measure.load_wrdata(folder / "pfd.txt", ["up", "dn"])
    level = corner.vdd / 2
    rises = measure.crossings(wave["time"], wave["dn"], level, "rise")
    falls = measure.crossings(wave["time"], wave["dn"], level, "fall")
    widths = []
    for edge in rises[rises > 20e-9]:
        after = falls[falls > edge]
        if after.size:
            widths.append(after[0] - edge)
    if len(widths) < 3:
        fail(f"only {len(widths)} down pulses in the detector run")
    overlap = float(np.mean(widths))
    if not 50e-12 < overlap < 2e-9:
        fail(f"detector overlap {overlap * 1e12:.0f} ps is implausible")
    return PumpCurrents(volts, up, down, bleed), leak, overlap


def filter_block(corner, band, group, vctrl):
    name = f"model_filter_b{band:02d}_g{group}"
    folder = simulate(corner, name, "model_filter.sp", {
        "BAND": " ".join(bits(band, 4)),
        "GROUP": " ".join(bits((1 << group) - 1, 3)),
        "VCTRL": f"{vctrl:.4f}",
    })
    keys = ["in_in", "c1_in", "out_in", "c1_c1", "in_c1", "out_out", "in_out"]
    names = [f"{part}_{k}" for k in keys for part in ("re", "im")]
    data = measure.load_wrdata(folder / "filter.txt", names)
    omega = 2 * np.pi * data["time"][0]
    y = {k: complex(data[f"re_{k}"][0], data[f"im_{k}"][0]) for k in keys}
    r1 = -1 / y["c1_in"].real
    r3 = -1 / y["out_in"].real
    c2 = (y["in_in"] + y["c1_in"] + y["out_in"]).imag / omega
    c1 = (y["c1_c1"] + y["in_c1"]).imag / omega
    c3 = (y["out_out"] + y["in_out"]).imag / omega

    values = dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3)
    for key, value in values.items():
        if not (np.isfinite(value) and value > 0):
            fail(f"filter {key} = {value} from {folder}")

    # The wells' distributed resistors fit a few branches only roughly, so the
    # fit is judged by the transimpedance that the loop sees.
    load = measure.load_wrdata(folder / "load.txt", ["re", "im"])
    band = load["time"] <= LOAD_FIT_BAND
    f, admittance = load["time"][band], load["re"][band] + 1j * load["im"][band]
    c_direct, branches, _ = loop.fit_load(f, admittance, LOAD_BRANCHES)
    fitted = loop.Filter(r1, c1, c2, r3, c3, c_direct, tuple(branches))
    bare = loop.Filter(r1, c1, c2, r3, c3)
    s = 2j * np.pi * f
    misfit = float(np.max(np.abs(fitted.impedance(s) / bare.impedance(s, admittance) - 1)))
    if misfit > LOAD_FIT_TOL:
        fail(f"the varactor load fit moves the filter's Z(s) by {100 * misfit:.1f}%, see {folder}")
    return fitted, misfit


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def lock_point(curves, pick):
    coefficients = curves[(pick.band, pick.group)]
    vlock = calibration.lock_vctrl(coefficients, pick.ratio)
    if vlock is None:
        return None, None
    return vlock, float(np.polyval(np.polyder(coefficients), vlock))


def loop_spread(figures, locks, pump, filters):
    """Least and greatest bandwidth, greatest peaking and the span of the
    gain over the lock point of every ratio, each with its own pump
    currents and varactor load."""
    widths, peaks = [], []
    for ratio, (p, v, k) in locks.items():
        up_r, down_r, _ = pump.at(v)
        gain_icp = 0.5 * (up_r + down_r)
        f_band = filters[(p.band, p.group)]
        widths.append(loop.bandwidth(gain_icp, f_band, k, ratio))
        peaks.append(loop.peaking_db(gain_icp, f_band, k, ratio))
    figures["bw_min_mhz"] = min(widths) / 1e6
    figures["bw_max_mhz"] = max(widths) / 1e6
    figures["peaking_db"] = max(peaks)
    kvcos = [k for _, _, k in locks.values()]
    figures["kvco_min_mhzv"] = min(kvcos) / 1e6
    figures["kvco_max_mhzv"] = max(kvcos) / 1e6


def start_noise(corner, pool, jobs):
    """Submit the noise runs of the noise point as soon as its curve is
    known, so that they overlap the remaining oscillator points."""
    import noise_bench

    def early(pick, coefficients):
        vlock = calibration.lock_vctrl(coefficients, N_NOISE)
        if vlock is None:
            fail(f"N = {N_NOISE} has no lock point in band {pick.band} group {pick.group}")
        jobs["vlock"] = vlock
        jobs["isf"] = pool.submit(noise_bench.oscillator_isf, corner, pick.band, pick.group, vlock)
        jobs["pump"] = pool.submit(noise_bench.pump_noise, corner, vlock)
        jobs["filter"] = pool.submit(noise_bench.filter_noise, corner, pick.band, pick.group, vlock)
    return early


def main_figures(corner, figures, notes, sampled, pool=None, noise_jobs=None):
    own_pool = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=WORKERS)
    tuning = calibration.Tuning(vdd=corner.vdd)
    pump_job = pool.submit(pump_block, corner)
    early = start_noise(corner, pool, noise_jobs) if noise_jobs is not None else None
    picks, curves, residual = calibrate_all(corner, tuning, pool, early, sampled)
    pump, leak, overlap = pump_job.result()
    figures["osc_points"] = len(tuning.points)
    figures["curve_fit_mhz"] = residual / 1e6

    # ---- lock points of every ratio
    locks = {}
    for ratio, pick in picks.items():
        vlock, kvco = lock_point(curves, pick)
        if vlock is None:
            fail(f"ratio {ratio:.4f}: band {pick.band} group {pick.group} has no lock point "
                 "from 0.4 to 1.3 V")
        locks[ratio] = (pick, vlock, kvco)
    bands = sorted({(p.band, p.group) for p in picks.values()})
    figures["bands_locking"] = len({b for b, _ in bands})
    figures["band_low"] = min(b for b, _ in bands)
    figures["band_high"] = max(b for b, _ in bands)

    # ---- filter with the varactor load of each chosen band and group
    # A sample steps its spurs with the noise point's filter alone, so it
    # measures no other.
    filters = {}
    pick = picks[N_NOISE]
    for band, group in ([(pick.band, pick.group)] if sampled else bands):
        volts = [v for r, (p, v, k) in locks.items() if (p.band, p.group) == (band, group)]
        filters[(band, group)] = pool.submit(filter_block, corner, band, group, float(np.median(volts)))
    filters = {key: job.result() for key, job in filters.items()}
    misfit = max(m for _, m in filters.values())
    filters = {key: f for key, (f, _) in filters.items()}

    pick, vlock, kvco = locks[N_NOISE]
    filt = filters[(pick.band, pick.group)]
    up, down, bleed = pump.at(vlock)
    icp = 0.5 * (up + down)
    figures.update({
        "band": pick.band, "group": pick.group, "vlock_v": vlock,
        "kvco_mhzv": kvco / 1e6, "icp_ua": icp * 1e6, "up_ua": up * 1e6, "down_ua": down * 1e6,
        "mismatch_pct": 100 * (up - down) / icp, "bleed_ua": bleed * 1e6,
        "overlap_ps": overlap * 1e12, "leak_na": leak * 1e9,
        "r1_kohm": filt.r1 / 1e3, "c1_pf": filt.c1 * 1e12, "c2_pf": filt.c2 * 1e12,
        "r3_kohm": filt.r3 / 1e3, "c3_pf": filt.c3 * 1e12, "cvar_direct_pf": filt.c_direct * 1e12,
        "load_fit_pct": 100 * misfit,
    })
    for index, (r, c) in enumerate(filt.branches):
        figures[f"rwell{index}_kohm"] = r / 1e3
        figures[f"cwell{index}_pf"] = c * 1e12

    # ---- bandwidth and peaking over every ratio
    if not sampled:
        loop_spread(figures, locks, pump, filters)
        figures["bw_noise_mhz"] = loop.bandwidth(icp, filt, kvco, N_NOISE) / 1e6

    # ---- fractional spurs
    cases = []
    for fraction in spurs.fractions():
        n_int, word = spur_ratio(fraction)
        ratio = n_int + word / mash.FULL_SCALE
        p = picks[ratio]
        coefficients = curves.get((p.band, p.group))
        if coefficients is None:
            fail(f"ratio {ratio:.4f} calibrates to band {p.band} group {p.group}, not measured")
        v = calibration.lock_vctrl(coefficients, ratio)
        if v is None:
            fail(f"ratio {ratio:.4f} has no lock point")
        up_r, down_r, bleed_r = pump.at(v)
        cases.append(dict(n_int=n_int, frac=word, v0=v, f0=np.polyval(coefficients, v),
                          kvco=np.polyval(np.polyder(coefficients), v),
                          up=up_r, down=down_r, bleed=bleed_r))
    worst, index, levels, tones = spurs.worst_spur(filt, cases, overlap, cycles=SPUR_CYCLES)
    figures["frac_spur_dbc"] = worst
    figures["frac_spur_at"] = cases[index]["n_int"] + cases[index]["frac"] / mash.FULL_SCALE
    figures["frac_spur_tones"] = int(np.sum(tones))
    if not tones[index]:
        notes.append("frac_spur_dbc is the largest spectral bin: no discrete tone stood out at its fraction")
    if own_pool:
        pool.shutdown()
    return dict(pump=pump, leak=leak, overlap=overlap, filt=filt, pick=pick, vlock=vlock,
                kvco=kvco, icp=icp, up=up, down=down, bleed=bleed, curves=curves)


def noise_figures(corner, figures, notes, state, pool, jobs):
    import noise_bench

    pick, vlock = state["pick"], state["vlock"]
    if abs(jobs["vlock"] - vlock) > 1e-9:
        fail("the noise runs were started at another lock voltage")
    isf = jobs["isf"].result()
    device = pool.submit(noise_bench.oscillator_noise, corner, pick.band, pick.group,
                         vlock, isf.phase).result()
    pump_spectrum, filter_spectrum = jobs["pump"].result(), jobs["filter"].result()

    f = noise.grid()
    period = 1 / F_REF
    offset = float(stepping.Pump(state["up"], state["down"], state["bleed"],
                                        state["overlap"]).lock_offset(period))
    pump_current = noise.pump_current_noise(pump_spectrum, f, offset + state["overlap"],
                                            state["overlap"], period)
    filter_vctrl = noise.log_interp(f, filter_spectrum.f, filter_spectrum.vctrl, "filter")
    loopset = dict(icp=state["icp"], filt=state["filt"], kvco=state["kvco"], n=N_NOISE, f_ref=F_REF)
    spectra = noise.phase_noise(f, loopset, isf, device, pump_current, filter_vctrl)
    f_out = N_NOISE * F_REF
    total = sum(spectra.values())
    names = list(noise.SOURCES)
    np.savetxt(corner.folder / "noise_spectra.txt",
               np.column_stack([f, total] + [spectra[name] for name in names]),
               header="f total " + " ".join(names))
    figures["jitter_ps"] = noise.jitter_s(f, total, f_out) * 1e12
    for name in noise.SOURCES:
        figures[f"jitter_{name}_ps"] = noise.jitter_s(f, spectra[name], f_out) * 1e12
    figures["pn_1mhz_dbc"] = float(10 * np.log10(noise.oscillator_ssb(np.array([1e6]), isf, device)[0]))
    figures["isf_rms"] = noise.isf_rms(isf.phase, isf.gamma)
    figures["flicker_corner_khz"] = noise.flicker_corner(isf, device) / 1e3
    figures["lock_offset_ns"] = offset * 1e9
    notes.append("divider and PFD noise are not modelled")
    notes.append("jitter_ps and pn_1mhz_dbc are estimates from impulse sensitivity and .noise")
    return spectra, f


def relock_figures(figures, state):
    moduli = mash.moduli(N_INT, FRAC_WORD, relock.RELOCK_CYCLES)
    worst, times = relock.relock(state["curves"][(state["pick"].band, state["pick"].group)],
                                 state["vlock"], state["up"], state["down"], state["bleed"],
                                 state["overlap"], state["leak"], state["filt"], moduli)
    figures["relock_us"] = worst * 1e6
    case = max(times, key=times.get)
    figures["relock_restore_mv"] = case[0] * 1e3
    figures["relock_phase_ns"] = case[1] * 1e9
    figures["relock_standby_s"] = case[2]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(corner):
    started = time.time()
    figures, notes = {}, []
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    jobs = None if sampled else {}
    state = main_figures(corner, figures, notes, sampled, pool, jobs)
    # progress on stderr, so that a later failure still shows these
    for name, value in figures.items():
        print(f"model_bench: {name} = {value}", file=sys.stderr, flush=True)
    if sampled:
        notes.append("mismatch sample: noise, relock, bandwidth and peaking are not run, "
                     "only the fractional spur, only the spur ratios are calibrated, and only "
                     "the noise point's filter is measured")
    else:
        relock_figures(figures, state)
        print(f"model_bench: relock_us = {figures['relock_us']}", file=sys.stderr, flush=True)
        noise_figures(corner, figures, notes, state, pool, jobs)
    pool.shutdown()
    figures.update(run_times(started))

    for name, value in figures.items():
        if not np.isfinite(float(value)):
            fail(f"{name} is not a finite number ({value})")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value):.6g}")
    for line in notes:
        print(f"note: {line}")
    return 0
