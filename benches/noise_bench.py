#!/usr/bin/env python3
# ==============================================================================
# noise_bench.py                 noise sensitivities and sources for the model
# ==============================================================================

import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from spice_run import Corner, bits, render, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BOLTZMANN       = 1.380649e-23
WARMUP          = 4.5e-9     # start-up and swing settling before any kick
STEPS_A_CYCLE   = 200
FREE_RUN_STEP   = 1.6e-12    # 200 steps a cycle at 3.1 GHz, before the period is known
KICKS           = 20
KICK_SPACING    = 4          # cycles from one kick to the next
KICK_CHARGE     = 5e-15
KICK_RISE       = 1e-12
KICK_FLAT       = 2e-12
LINEAR_PHASES   = tuple(0.5 / KICKS + sixth / 6 for sixth in range(3))
LINEAR_TOL      = 0.10
NOISE_DECADES   = (4, 10)    # held tank, 10 kHz to 10 GHz, past the carrier
NOISE_POINTS    = 2          # a decade
FLOOR_RISE      = 3.0        # density half a decade under the carrier, at most
SPECTRUM_RANGE  = (3, 9)     # pump and filter, 1 kHz to 1 GHz
SPECTRUM_POINTS = 5          # a decade
HOLD_INDUCTANCE = 1e6        # DC feed, open above 1 Hz
WELL_CURRENT    = 1e-6       # moves a well about 40 mV through its isolation resistors
VCTRL_STEP      = 0.02
WELL_WARMUP     = 3e-9       # the copies' common drift cancels
WELL_WINDOW     = 2e-9


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Isf:
    phase: np.ndarray           # rad, 0 at the rising zero crossing of outp - outn
    gamma: np.ndarray           # delta_phi = gamma * delta_q / q_max
    q_max: float                # C, differential tank capacitance times amplitude
    f0: float                   # Hz
    amplitude: float            # V, differential peak
    linearity: np.ndarray = None   # double kicks' shift over twice the single's

    @property
    def gamma_rms(self):
        return float(np.sqrt(cycle_mean(self.phase, self.gamma ** 2)))

    @property
    def gamma_dc(self):
        return cycle_mean(self.phase, self.gamma)


@dataclass
class DeviceNoise:
    phase: np.ndarray           # rad
    white: np.ndarray           # A^2/Hz, differential current across the tank
    flicker: np.ndarray         # A^2, S(f) = flicker / f + white
    misfit: np.ndarray = None   # worst factor between fit and density, each phase


@dataclass
class PumpNoise:
    f: np.ndarray               # Hz
    on: np.ndarray              # A^2/Hz, up source steered to the output
    idle: np.ndarray            # A^2/Hz, both sources parked, bleed on


@dataclass
class FilterNoise:
    f: np.ndarray               # Hz
    vctrl: np.ndarray           # V^2/Hz, equivalent at vctrl, pump output open
    node: np.ndarray = None     # V^2/Hz, at the vctrl node itself
    shares: dict = None         # gain shares of the core and unit wells


# ------------------------------------------------------------------------------
# Checks and file reading
# ------------------------------------------------------------------------------

def cycle_mean(phase, values):
    """Mean over the cycle of samples at unevenly spaced phases: each sample
    weighs half the gaps to its neighbours, wrapping round the cycle."""
    phase = np.mod(finite("phase", phase), 2 * np.pi)
    values = finite("values", values)
    if phase.size != values.size or phase.size < 2:
        raise ValueError("need one value at each of at least two phases")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    gaps = np.diff(np.concatenate([phase, phase[:1] + 2 * np.pi]))
    weights = 0.5 * (gaps + np.roll(gaps, 1))
    return float(np.sum(weights * values) / (2 * np.pi))


def finite(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is empty or not finite")
    return array


def density(name, values):
    """A noise density: finite and positive at every point. The kit's fully
    on nfet_g5v0d10v5 is known to give negative or NaN thermal noise."""
    values = finite(name, values)
    if np.any(values <= 0):
        raise ValueError(f"{name} has a zero or negative density")
    return values


def load_spectrum(path):
    """Frequencies and power densities of a wrdata file of one ngspice noise
    spectrum, which holds amplitude densities (per root hertz)."""
    data = measure.load_wrdata(path, ["density"])
    f = finite(f"{path} frequency", data["time"])
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies are not increasing")
    return f, density(str(path), data["density"]) ** 2


def coil():
    """Inductance and series resistance of the coil model."""
    text = (ROOT / "cells" / "top" / "oscillator.spice").read_text()
    values = {}
    for name in ("lcoil", "rcoil"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
        if not found:
            raise ValueError(f"oscillator.spice has no {name}")
        values[name] = spice_number(found.group(1))
    return values["lcoil"], values["rcoil"]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def temperature(corner):
    found = re.search(r"^\.temp\s+(\S+)", corner.header.read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{corner.header} sets no temperature")
    return spice_number(found.group(1)) + 273.15


def codes(band, group):
    return {"BAND": " ".join(bits(band, 4)), "GROUP": " ".join(bits((1 << group) - 1, 3))}


def rig(band, group, vctrl):
    return {"RIG": render("noise_rig.sp", codes(band, group)), "VCTRL": f"{vctrl:.4f}"}


def bank_nodeset(prefix, band, vdd):
    """Starting guess for the MIM bank's switch nodes, 0 V for a set bit and
    vdd for a clear one. Without it the operating point at ff_cold needs
    source stepping, about a second a point."""
    guesses = []
    for bit in range(4):
        level = 0.0 if (band >> bit) & 1 else vdd
        guesses += [f"v({prefix}xbank.a{bit})={level:.3f}", f"v({prefix}xbank.b{bit})={level:.3f}"]
    return ".nodeset " + " ".join(guesses)


def tag(band, group, vctrl):
    return f"b{band:02d}_g{group}_v{int(round(vctrl * 1000)):04d}"


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def zero_crossings(t, v):
    """Rising and falling zero crossings, merged in time order."""
    both = np.concatenate([measure.crossings(t, v, 0.0, "rise"),
                           measure.crossings(t, v, 0.0, "fall")])
    return np.sort(both)


def tank_period(t, v, start):
    rises = measure.crossings(t, v, 0.0, "rise")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise ValueError("fewer than three cycles after start-up")
    return float(np.mean(np.diff(rises))), rises


def kick_schedule(first_rise, period):
    """Kick centres and charges: KICKS kicks stepping through the cycle, then
    kicks of twice the charge a sixth of a cycle apart for the linearity
    check. A kick whose phase lies earlier in the cycle than the last one's
    waits a cycle more, so every kick has KICK_SPACING cycles to settle."""
    fractions = [(k + 0.5) / KICKS for k in range(KICKS)] + list(LINEAR_PHASES)
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * len(LINEAR_PHASES)
    centres, cycle = [], 0
    for index, fraction in enumerate(fractions):
        if index:
            cycle += KICK_SPACING + (fraction < fractions[index - 1])
        centres.append(first_rise + (cycle + fraction) * period)
    return np.array(centres), np.array(charges)


def kick_pwl(centres, charges):
    """PWL points of trapezoidal current pulses with the given charges."""
    width = KICK_RISE + KICK_FLAT
    points = ["0 0"]
    for centre, charge in zip(centres, charges):
        current = charge / width
        start = centre - KICK_FLAT / 2 - KICK_RISE
        for at, value in ((start, 0.0), (start + KICK_RISE, current),
                          (start + KICK_RISE + KICK_FLAT, current),
                          (start + 2 * KICK_RISE + KICK_FLAT, 0.0)):
            points.append(f"{at:.6e} {value:.6e}")
    return "\n+ ".join(points)


def settled_levels(cycles):
    """Final value of each kick's lead, from its last three cycle means.

    After a kick the amplitude recovers geometrically and drags the phase
    with it (AM to PM), so the lead approaches its final value as
    L + A r^m. r is taken from the kicks that move most and shared by all,
    which keeps the kicks near a zero of the sensitivity from dividing by
    noise.
    """
    cycles = [finite("cycle means", c) for c in cycles]
    if any(c.size < 3 for c in cycles):
        raise ValueError("fewer than three cycles between kicks")
    last = np.array([c[-1] for c in cycles])
    step = np.array([c[-1] - c[-2] for c in cycles])
    before = np.array([c[-2] - c[-3] for c in cycles])
    strong = np.abs(before) >= 0.3 * np.max(np.abs(before))
    ratio = float(np.median(step[strong] / before[strong]))
    if not 0 <= ratio < 0.8:
        raise ValueError(f"the phase settles too slowly between kicks (ratio {ratio:.2f} a cycle)")
    return last + step * ratio / (1 - ratio), ratio


def kick_response(t, reference, kicked, centres, period):
    """Phase of each kick in the cycle and the phase shift that it leaves.

    reference and kicked are outp - outn of the two copies. The kicked copy's
    lead over the reference is averaged over each cycle (a rising and a
    falling crossing), its final value after each kick is extrapolated from
    the cycles before the next kick, and the shift is the change of that
    value. A lead is a positive shift.
    """
    t, reference, kicked = (finite(name, values) for name, values in
                            (("time", t), ("reference", reference), ("kicked", kicked)))
    if not t.size == reference.size == kicked.size or np.any(np.diff(t) <= 0):
        raise ValueError("waveforms do not share one increasing time scale")
    centres = finite("kick times", centres)
    if np.any(np.diff(centres) <= 0):
        raise ValueError("kick times are not increasing")
    ref_cross = zero_crossings(t, reference)
    kick_cross = zero_crossings(t, kicked)
    if ref_cross.size != kick_cross.size:
        raise ValueError("the copies do not cross zero equally often")
    lead = 2 * np.pi * (ref_cross - kick_cross) / period
    if np.any(np.abs(lead) > np.pi / 2):
        raise ValueError("the kicked copy moved by more than a quarter cycle")

    first = ref_cross < centres[0] - 0.1 * period
    if np.count_nonzero(first) < 2:
        raise ValueError("no crossings before the first kick")
    start_level = np.mean(lead[first][-2:])
    ends = np.append(centres[1:], t[-1])
    cycles = []
    for centre, end in zip(centres, ends):
        pick = np.flatnonzero((ref_cross > centre + 0.6 * period) & (ref_cross < end - 0.05 * period))
        pairs = pick.size // 2
        pick = pick[pick.size - 2 * pairs:]
        cycles.append(lead[pick].reshape(pairs, 2).mean(axis=1))
    levels, ratio = settled_levels(cycles)
    shifts = np.diff(np.concatenate([[start_level], levels]))
    if np.max(np.abs(shifts)) <= 0:
        raise ValueError("no kick moved the phase")

    rises = measure.crossings(t, reference, 0.0, "rise")
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first rising crossing")
    phases = 2 * np.pi * (centres - rises[index]) / period
    return np.mod(phases, 2 * np.pi), shifts


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    xp, fp = xp[order], fp[order]
    xp = np.concatenate([xp[-1:] - 2 * np.pi, xp, xp[:1] + 2 * np.pi])
    fp = np.concatenate([fp[-1:], fp, fp[:1]])
    return np.interp(np.mod(x, 2 * np.pi), xp, fp)


def linearity(phases, shifts, charges):
    """Shift per unit charge of the two stronger kicks where the single kicks'
    response is largest, over the single kicks' at the same phase; 1 is
    linear."""
    single = charges == np.min(charges)
    strong = np.flatnonzero(~single)
    if strong.size < 2:
        raise ValueError("fewer than two stronger kicks")
    expected = periodic_interp(phases[strong], phases[single],
                               shifts[single] / charges[single])
    best = strong[np.argsort(-np.abs(expected))[:2]]
    expected = expected[np.argsort(-np.abs(expected))[:2]]
    return (shifts[best] / charges[best]) / expected


def tank_capacitance(f0, inductance, resistance):
    """Differential capacitance that resonates with the lossy coil at f0."""
    omega = 2 * np.pi * f0
    return 1.0 / (inductance * (omega ** 2 + (resistance / inductance) ** 2))


def amplitude(t, v, start):
    pick = t >= start
    if np.count_nonzero(pick) < 2 * STEPS_A_CYCLE:
        raise ValueError("too little of the waveform for the amplitude")
    return float((np.max(v[pick]) - np.min(v[pick])) / 2)


# Reference copy's waveform before the first kick, by corner folder, band,
# group and vctrl, for the device noise of the same process.
CYCLES_SEEN = {}

KICKED_COPY = """xkick vdd outp_kick outn_kick vctrl_kick c1_kick noise_rig
.ic v(c1_kick)={vctrl} v(vctrl_kick)={vctrl}
ikick outn_kick outp_kick pwl({kicks})"""


def free_run(corner, name, band, fields, step=FREE_RUN_STEP):
    """Reference copy alone up to the end of the warm-up: its period, its last
    rising crossing and its waveform."""
    folder = simulate(corner, name, "noise_isf.sp", {
        **fields, "KICKED": bank_nodeset("xref.xosc.", band, corner.vdd),
        "VECTORS": "v(outp_ref) v(outn_ref)",
        "TSTEP": f"{step:.5e}", "TSTOP": f"{WARMUP:.5e}"})
    wave = measure.load_wrdata(folder / "isf.txt", ["outp", "outn"])
    t, v = wave["time"], wave["outp"] - wave["outn"]
    _, rises = tank_period(t, v, WARMUP / 2)
    # The varactor gates' bias keeps moving the frequency slowly long after the
    # amplitude has settled, so only the last cycles give the period.
    period = float(np.mean(np.diff(rises[-4:])))
    return period, rises[-1], t, wave


def oscillator_isf(corner, band, group, vctrl):
    """Impulse sensitivity from one kick run of two copies of the rig, with
    the free run before it that places the kicks."""
    fields = rig(band, group, vctrl)
    name = tag(band, group, vctrl)
    period, last_rise, _, _ = free_run(corner, f"noise_isf_free_{name}", band, fields)

    # The free run's step is kept where it gives 200 steps a cycle, so that the
    # warm-up repeats exactly and the kicks land at the planned phases.
    centres, charges = kick_schedule(last_rise + 2 * period, period)
    stop = centres[-1] + KICK_SPACING * period
    step = min(FREE_RUN_STEP, period / STEPS_A_CYCLE)
    kicked = "\n".join([KICKED_COPY.format(vctrl=fields["VCTRL"], kicks=kick_pwl(centres, charges)),
                        bank_nodeset("xref.xosc.", band, corner.vdd),
                        bank_nodeset("xkick.xosc.", band, corner.vdd)])
    folder = simulate(corner, f"noise_isf_{name}", "noise_isf.sp", {
        **fields, "KICKED": kicked,
        "VECTORS": "v(outp_ref) v(outn_ref) v(outp_kick) v(outn_kick)",
        "TSTEP": f"{step:.5e}", "TSTOP": f"{stop:.6e}"})
    np.savetxt(folder / "kicks.txt", np.column_stack([centres, charges]),
               header="centre_s charge_c")
    wave = measure.load_wrdata(folder / "isf.txt", ["outp", "outn", "outp_k", "outn_k"])
    t = wave["time"]
    reference = wave["outp"] - wave["outn"]
    kicked = wave["outp_k"] - wave["outn_k"]
    before = t < centres[0] - 0.1 * period
    CYCLES_SEEN[(str(corner.folder), band, group, vctrl)] = (
        t[before], wave["outp"][before], wave["outn"][before], period)
    return isf_from_run(t, reference, kicked, centres, charges)


def isf_from_run(t, reference, kicked, centres, charges):
    period, _ = tank_period(t, reference, centres[0] - 2e-9)
    phases, shifts = kick_response(t, reference, kicked, centres, period)
    ratios = linearity(phases, shifts, charges)
    if np.any(np.abs(ratios - 1) > LINEAR_TOL):
        raise RuntimeError(f"kick response is not linear: double kicks give "
                           f"{', '.join(f'{2 * r:.3f}' for r in ratios)} times the single shift")

    f0 = 1.0 / period
    inductance, resistance = coil()
    swing = amplitude(t, reference, centres[0] - 2 * period)
    q_max = tank_capacitance(f0, inductance, resistance) * swing
    single = charges == np.min(charges)
    order = np.argsort(phases[single])
    gamma = shifts[single] * q_max / charges[single]
    return Isf(phase=phases[single][order], gamma=gamma[order], q_max=q_max,
               f0=f0, amplitude=swing, linearity=ratios)


# ------------------------------------------------------------------------------
# Device noise at the cycle's bias points
# ------------------------------------------------------------------------------

def fit_white_flicker(f, s, carrier):
    """flicker and white of S(f) = flicker / f + white, and the worst misfit
    as a factor over the frequencies where flicker shows.

    white is the density at the carrier, interpolated on log scales, because
    white noise acts on the phase from around the carrier and its harmonics.
    Half a decade below the carrier the density must be within FLOOR_RISE of
    it, or the spectrum has no floor there. flicker is the geometric mean of
    (S - white) f where S is at least twice white. The tail filter bends the
    low-frequency noise, so the true density is not exactly of this form.
    """
    f = finite("frequency", f)
    s = density("density", s)
    if f.size != s.size or f.size < 3:
        raise ValueError("need at least three frequencies with a density each")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies are not increasing")
    if not f[0] < carrier / np.sqrt(10) or not carrier <= f[-1]:
        raise ValueError("the sweep does not span half a decade under the carrier to the carrier")
    at = lambda frequency: float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(s))))
    white = at(carrier)
    if at(carrier / np.sqrt(10)) > FLOOR_RISE * white:
        raise ValueError("the density has no white floor near the carrier")
    excess = s - white
    shows = excess >= white
    if not np.any(shows):
        return 0.0, white, 1.0
    flicker = float(np.exp(np.mean(np.log(excess[shows] * f[shows]))))
    ratio = (flicker / f[shows] + white) / s[shows]
    return flicker, white, float(np.max(np.maximum(ratio, 1 / ratio)))


def tank_at(t, outp, outn, rises, period, phases):
    """outp and outn at each phase, averaged over the cycles that start at rises."""
    values = []
    for phase in phases:
        at = rises[:, None] + phase / (2 * np.pi) * period
        values.append((np.mean(np.interp(at, t, outp)), np.mean(np.interp(at, t, outn))))
    return np.array(values)


def noise_sweep(points):
    """Control lines that hold the tank at each point and run .noise."""
    lines = []
    for index, (vp, vn) in enumerate(points):
        lines += [f"alter vholdp dc = {vp:.6f}",
                  f"alter vholdn dc = {vn:.6f}",
                  f"noise v(outp,outn) iprobe dec {NOISE_POINTS} "
                  f"{10 ** NOISE_DECADES[0]:.0e} {10 ** NOISE_DECADES[1]:.0e}",
                  "setplot previous",
                  f"wrdata tank_{index:02d}.txt inoise_spectrum",
                  "destroy all"]
    return "\n".join(lines)


def oscillator_noise(corner, band, group, vctrl, phase):
    """Device noise at the bias points of the given phases. The tank voltages
    come from the reference copy of this process's kick run at the same
    point where there is one, and otherwise from a free run of their own at
    50 steps a cycle, which places the bias points well enough."""
    phase = np.mod(finite("phase", phase), 2 * np.pi)
    name = tag(band, group, vctrl)
    seen = CYCLES_SEEN.get((str(corner.folder), band, group, vctrl))
    if seen:
        t, outp, outn, period = seen
    else:
        period, _, t, wave = free_run(corner, f"noise_osc_free_{name}", band,
                                      rig(band, group, vctrl), 4 * FREE_RUN_STEP)
        outp, outn = wave["outp"], wave["outn"]
    _, rises = tank_period(t, outp - outn, WARMUP / 2)
    rises = rises[rises < t[-1] - period][-3:]
    points = tank_at(t, outp, outn, rises, period, phase)

    folder = simulate(corner, f"noise_osc_{name}", "noise_osc.sp", {
        **codes(band, group), "VCTRL": f"{vctrl:.4f}", "NODESET": bank_nodeset("", band, corner.vdd),
        "HOLD": f"{HOLD_INDUCTANCE:.3e}", "SWEEP": noise_sweep(points)})
    inductance, resistance = coil()
    omega = 2 * np.pi / period
    coil_white = 4 * BOLTZMANN * temperature(corner) * resistance / (
        resistance ** 2 + (omega * inductance) ** 2)
    white, flicker, misfit = [], [], []
    for index in range(len(points)):
        f, s = load_spectrum(folder / f"tank_{index:02d}.txt")
        k, w, worst = fit_white_flicker(f, s, 1 / period)
        flicker.append(k)
        white.append(w + coil_white)
        misfit.append(worst)
    return DeviceNoise(phase=phase, white=np.array(white), flicker=np.array(flicker),
                       misfit=np.array(misfit))


# ------------------------------------------------------------------------------
# Pump and filter
# ------------------------------------------------------------------------------

def spectrum_fields():
    return {"FSTART": f"{10 ** SPECTRUM_RANGE[0]:.0e}", "FSTOP": f"{10 ** SPECTRUM_RANGE[1]:.0e}",
            "POINTS": SPECTRUM_POINTS, "HOLD": f"{HOLD_INDUCTANCE:.3e}"}


def pump_noise(corner, vctrl):
    folder = simulate(corner, f"noise_pump_v{int(round(vctrl * 1000)):04d}", "noise_pump.sp", {
        **spectrum_fields(), "VCTRL": f"{vctrl:.4f}", "VDD": f"{corner.vdd:.4f}",
        "NODESET": bank_nodeset("xosc.", 8, corner.vdd)})
    f_on, on = load_spectrum(folder / "pump_on.txt")
    f_idle, idle = load_spectrum(folder / "pump_idle.txt")
    if f_on.size != f_idle.size or not np.allclose(f_on, f_idle, rtol=1e-9):
        raise ValueError("pump spectra have different frequencies")
    return PumpNoise(f=f_on, on=on, idle=idle)


WELL_COPY = """x{copy} vdd outp_{copy} outn_{copy} vctrl_{copy} c1_{copy} noise_rig
.ic v(c1_{copy})={vctrl} v(vctrl_{copy})={vctrl}"""


def tuning_wells(group):
    """Nodes of the core's wells and of the switched units' wells that tune
    in this group, inside one rig."""
    core = ["xosc.xvar.wellp", "xosc.xvar.welln"]
    units = [f"xosc.xsvar.well{unit}" for unit in range(group)]
    return core, units


def well_weights(corner, band, group, vctrl):
    """Each tuning well's share of the oscillator's gain, and the slopes.

    Copies of the oscillator run together: as they are, with the core wells
    moved by an offset current, with the tuning units' wells moved (group 1
    and up) and with vctrl moved. A share is the frequency step per volt of
    its own wells over the sum of them; the vctrl step must give the same
    sum within 20%, or some tuning path is missing.
    """
    core, units = tuning_wells(group)
    moved = {"core": core, "units": units}
    copies = ["base", "core"] + (["units"] if units else []) + ["step"]
    lines, vectors = [], []
    for copy in copies:
        level = vctrl + VCTRL_STEP if copy == "step" else vctrl
        lines.append(WELL_COPY.format(copy=copy, vctrl=f"{level:.4f}"))
        lines.append(bank_nodeset(f"x{copy}.xosc.", band, corner.vdd))
        for index, node in enumerate(moved.get(copy, [])):
            lines.append(f"iwell_{copy}{index} 0 x{copy}.{node} {WELL_CURRENT:.3e}")
        vectors += [f"v(outp_{copy})", f"v(outn_{copy})"]
    names = [f"{copy}_{side}" for copy in copies for side in ("p", "n")]
    for copy in copies:
        for node in core + units:
            vectors.append(f"v(x{copy}.{node})")
            names.append(f"{copy}:{node}")

    step = 4 * FREE_RUN_STEP
    folder = simulate(corner, f"noise_wells_{tag(band, group, vctrl)}", "noise_wells.sp", {
        **rig(band, group, vctrl), "COPIES": "\n".join(lines), "VECTORS": " ".join(vectors),
        "TSTEP": f"{step:.5e}", "TSTOP": f"{WELL_WARMUP + WELL_WINDOW:.5e}"})
    wave = measure.load_wrdata(folder / "wells.txt", names)
    return shares_from_run(wave, copies, core, units)


def shares_from_run(wave, copies, core, units):
    """Shares of the gain and the slopes of frequency against each group of
    wells and against vctrl.

    The wells sit below vctrl by the swing's rectification, and a vctrl step
    moves them by a little more than the step. The shares are normalised to
    their sum, so noise on vctrl itself comes through at full weight. The
    step copy must move the frequency as its wells' moves predict, within
    20%, or a tuning path is missing.
    """
    t = wave["time"]
    late = t >= WELL_WARMUP
    f = {copy: measure.frequency(t, wave[f"{copy}_p"] - wave[f"{copy}_n"], 0.0, start=WELL_WARMUP)
         for copy in copies}

    def moved(copy, nodes):
        return float(np.mean([np.mean(wave[f"{copy}:{node}"][late] - wave[f"base:{node}"][late])
                              for node in nodes]))

    groups = {"core": core, "units": units} if units else {"core": core}
    slopes = {}
    for name, nodes in groups.items():
        step = moved(name, nodes)
        if abs(step) < 1e-3:
            raise RuntimeError(f"the {name} wells moved by only {step * 1e3:.3f} mV")
        slopes[name] = (f[name] - f["base"]) / step
    predicted = sum(slopes[name] * moved("step", nodes) for name, nodes in groups.items())
    actual = f["step"] - f["base"]
    if not actual * predicted > 0 or abs(predicted / actual - 1) > 0.2:
        raise RuntimeError(f"the vctrl step moves the frequency by {actual / 1e6:.3f} MHz but "
                           f"its wells predict {predicted / 1e6:.3f} MHz")
    total = sum(slopes.values())
    return {"core": slopes["core"] / total, "units": slopes.get("units", 0.0) / total}, slopes


def filter_noise(corner, band, group, vctrl):
    """Noise at vctrl as the oscillator sees it: each tuning well's voltage
    noise, weighted by its share of the gain, so the isolation resistors'
    noise counts where it acts."""
    shares, _ = well_weights(corner, band, group, vctrl)
    core, units = tuning_wells(group)
    terms = [f"{shares['core'] / len(core):.6e}*v(xrig.{node})" for node in core]
    terms += [f"{shares['units'] / len(units):.6e}*v(xrig.{node})" for node in units]
    folder = simulate(corner, f"noise_filter_{tag(band, group, vctrl)}", "noise_filter.sp", {
        **spectrum_fields(), **rig(band, group, vctrl), "WEIGHTED": " + ".join(terms),
        "NODESET": bank_nodeset("xrig.xosc.", band, corner.vdd)})
    f, weighted = load_spectrum(folder / "filter.txt")
    f_node, node = load_spectrum(folder / "vctrl.txt")
    if f_node.size != f.size or not np.allclose(f_node, f, rtol=1e-9):
        raise ValueError("filter spectra have different frequencies")
    return FilterNoise(f=f, vctrl=weighted, node=node, shares=shares)


# ------------------------------------------------------------------------------
# Phase noise from the measurements
# ------------------------------------------------------------------------------

def phase_noise_parts(isf, device, offset):
    """Free-running phase noise at offset by the impulse sensitivity method,
    as the white part, the flicker part and their sum, in dBc/Hz.

    Each source is taken as a noise amplitude that follows the bias point
    round the cycle, so the white part weighs gamma squared by the white
    density and the flicker part squares the mean of gamma times the root
    of the flicker coefficient. A flicker source whose sign turns over
    within the cycle is not told apart, so that part is an estimate.
    """
    if not np.allclose(np.mod(isf.phase, 2 * np.pi), np.mod(device.phase, 2 * np.pi), atol=1e-9):
        raise ValueError("sensitivity and noise are not at the same phases")
    white = cycle_mean(isf.phase, isf.gamma ** 2 * density("white", device.white))
    flicker = cycle_mean(isf.phase, isf.gamma * np.sqrt(finite("flicker", device.flicker))) ** 2
    scale = 2 * isf.q_max ** 2 * (2 * np.pi * offset) ** 2
    parts = {"white": white / scale, "flicker": flicker / offset / scale}
    parts["total"] = parts["white"] + parts["flicker"]
    return {name: 10 * np.log10(value) if value > 0 else -np.inf for name, value in parts.items()}


def phase_noise_dbc(isf, device, offset):
    return phase_noise_parts(isf, device, offset)["total"]


# ------------------------------------------------------------------------------
# Trial run
# ------------------------------------------------------------------------------

def at(f, values, frequency):
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(values))))


def timed(figures, name, call, *arguments):
    started = time.time()
    result = call(*arguments)
    figures[f"{name}_wall_s"] = time.time() - started
    return result


def main():
    import argparse
    parser = argparse.ArgumentParser(description="noise measurements of one corner at its lock point")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--group", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    arguments = parser.parse_args()
    corner = Corner()
    point = (corner, arguments.band, arguments.group, arguments.vctrl)
    figures = {}

    isf = timed(figures, "isf", oscillator_isf, *point)
    figures["f0_ghz"] = isf.f0 / 1e9
    figures["amplitude_v"] = isf.amplitude
    figures["q_max_pc"] = isf.q_max * 1e12
    figures["gamma_rms"] = isf.gamma_rms
    figures["gamma_dc"] = isf.gamma_dc
    figures["gamma_peak"] = float(np.max(np.abs(isf.gamma)))
    for index, ratio in enumerate(isf.linearity):
        figures[f"double_kick_{index}"] = 2 * ratio

    device = timed(figures, "device", oscillator_noise, *point, isf.phase)
    figures["white_a2hz"] = cycle_mean(device.phase, device.white)
    figures["flicker_a2"] = cycle_mean(device.phase, device.flicker)
    figures["flicker_misfit"] = float(np.max(device.misfit))
    for name, value in phase_noise_parts(isf, device, 1e6).items():
        figures[f"pn_1mhz_{name}_dbc"] = value

    pump = timed(figures, "pump", pump_noise, corner, arguments.vctrl)
    loop_filter = timed(figures, "filter", filter_noise, *point)
    for label, frequency in (("10k", 1e4), ("1m", 1e6)):
        figures[f"pump_on_{label}_a2hz"] = at(pump.f, pump.on, frequency)
        figures[f"pump_idle_{label}_a2hz"] = at(pump.f, pump.idle, frequency)
        figures[f"filter_{label}_v2hz"] = at(loop_filter.f, loop_filter.vctrl, frequency)
        figures[f"vctrl_node_{label}_v2hz"] = at(loop_filter.f, loop_filter.node, frequency)
    figures["core_share"] = loop_filter.shares["core"]

    for name, value in figures.items():
        print(f"{name} = {float(finite(name, value)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
