# ==============================================================================
# calibration.py                 band search and group select on tuning curves
# ==============================================================================

from dataclasses import dataclass

import numpy as np


F_REF          = 100e6
BANDS          = 16
GROUPS         = 4
SEARCH_START   = 8
SEARCH_GROUP   = 0
VCTRL_PRESET   = 0.85          # fixed presets of a table with no supply
VCTRL_GAIN     = (0.7, 1.1)
CODE_PRESET    = 29            # the sequencer's DAC codes
CODE_GAIN      = (20, 46)
VCTRL_RANGE    = (0.4, 1.3)
KVCO_TARGET    = 80e6
CYCLES_SEARCH  = 256
CYCLES_BRACKET = 2048
CYCLES_GAIN    = 4096


# The DAC's ladder: 114.5 units across vdd, code 0 at 24.5 units above ground.
DAC_UNITS = 114.5
DAC_FIRST = 24.5
DAC_CODES = 64


def dac_voltage(code, vdd, half=False):
    if not 0 <= code < DAC_CODES:
        raise ValueError(f"DAC code {code} out of range")
    return vdd * (DAC_FIRST + code - (0.5 if half else 0.0)) / DAC_UNITS


def dac_code(vctrl, vdd):
    """The nearest DAC code to vctrl, clipped to the ladder's ends."""
    code = int(round(vctrl * DAC_UNITS / vdd - DAC_FIRST))
    return min(max(code, 0), DAC_CODES - 1)


class MissingPoint(LookupError):
    """A tuning point that has not been simulated yet."""


class Tuning:
    """Measured oscillator frequencies, keyed by (band, group, vctrl in mV).

    With a supply, the presets are the DAC's voltages at the sequencer's
    codes, which follow vdd; without one they are fixed."""

    def __init__(self, points=None, vdd=None):
        self.points = {}
        self.missing = set()
        if vdd is None:
            self.preset, self.gain_volts = VCTRL_PRESET, VCTRL_GAIN
        else:
            self.preset = round(dac_voltage(CODE_PRESET, vdd), 3)
            self.gain_volts = tuple(round(dac_voltage(code, vdd), 3) for code in CODE_GAIN)
        for key, value in (points or {}).items():
            self.add(*key, value)

    @staticmethod
    def key(band, group, vctrl):
        return int(band), int(group), int(round(vctrl * 1000))

    def add(self, band, group, vctrl, hertz):
        if not (np.isfinite(hertz) and hertz > 0):
            raise ValueError(f"band {band} group {group} at {vctrl} V: frequency {hertz} is not positive")
        self.points[self.key(band, group, vctrl)] = float(hertz)

    def frequency(self, band, group, vctrl):
        key = self.key(band, group, vctrl)
        if key not in self.points:
            self.missing.add(key)
            raise MissingPoint(key)
        return self.points[key]

    def require(self, points):
        """Note every missing point of a step at once, so that they can be
        simulated together."""
        wanted = [self.key(*p) for p in points]
        absent = [key for key in wanted if key not in self.points]
        if absent:
            self.missing.update(absent)
            raise MissingPoint(absent[0])

    def curve(self, band, group):
        found = sorted((mv / 1000, f) for (b, g, mv), f in self.points.items()
                       if b == band and g == group)
        return np.array([v for v, _ in found]), np.array([f for _, f in found])


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def count(hertz, ratio, cycles, phase=0.5):
    """Divider edges counted over a window of reference cycles."""
    return int(np.floor(hertz * cycles / (ratio * F_REF) + phase))


def count_error(tuning, band, group, ratio, cycles):
    return abs(count(tuning.frequency(band, group, tuning.preset), ratio, cycles) - cycles)


def band_search(tuning, ratio, group=SEARCH_GROUP):
    """Binary search from band 8. A code that counts fast keeps its bit,
    because a larger code puts more capacitance on the tank, so the search
    ends on the slowest band that still runs fast."""
    code = 0
    for bit in reversed(range(4)):
        trial = code | (1 << bit)
        fast = count(tuning.frequency(trial, group, tuning.preset), ratio, CYCLES_SEARCH) > CYCLES_SEARCH
        if fast:
            code = trial
    return code


def bracketing(tuning, band, group, ratio):
    """Keep whichever of band and band + 1 counts the smaller error,
    the lower code on a tie."""
    candidates = [b for b in (band, band + 1) if 0 <= b < BANDS]
    tuning.require([(b, group, tuning.preset) for b in candidates])
    errors = [count_error(tuning, b, group, ratio, CYCLES_BRACKET) for b in candidates]
    return candidates[int(np.argmin(errors))]


def gain(tuning, band, group, ratio):
    low, high = (count(tuning.frequency(band, group, v), ratio, CYCLES_GAIN) for v in tuning.gain_volts)
    return (high - low) * ratio * F_REF / CYCLES_GAIN / (tuning.gain_volts[1] - tuning.gain_volts[0])


def pick_group(gains, target=KVCO_TARGET):
    """Group whose gain lies nearest the target, the lower group on a tie."""
    return min(sorted(gains), key=lambda g: abs(gains[g] - target))


@dataclass
class Calibration:
    ratio: float
    band: int
    group: int
    gains: dict


def recount(tuning, band, group, ratio):
    """The kept band counted again in the chosen group, then its neighbours
    one at a time towards the target until two counts lie either side of
    it or the bands run out; the smaller error of the last two is kept, the
    lower code on a tie. A group moves the tank's frequency at the preset
    as well as its gain, by up to about a band step."""
    counts = {band: count(tuning.frequency(band, group, tuning.preset), ratio, CYCLES_BRACKET)}
    current = band
    while counts[current] != CYCLES_BRACKET:
        fast = counts[current] > CYCLES_BRACKET
        following = current + 1 if fast else current - 1
        if not 0 <= following < BANDS:
            break
        counts[following] = count(tuning.frequency(following, group, tuning.preset), ratio,
                                  CYCLES_BRACKET)
        current = following
        if (counts[current] > CYCLES_BRACKET) != fast or counts[current] == CYCLES_BRACKET:
            break
    last = sorted(counts)[-2:] if current > band else sorted(counts)[:2]
    return min(last, key=lambda b: (abs(counts[b] - CYCLES_BRACKET), b))


def calibrate(tuning, ratio):
    band = band_search(tuning, ratio)
    band = bracketing(tuning, band, SEARCH_GROUP, ratio)
    tuning.require([(band, g, v) for g in range(GROUPS) for v in tuning.gain_volts])
    gains = {g: gain(tuning, band, g, ratio) for g in range(GROUPS)}
    group = pick_group(gains)
    band = recount(tuning, band, group, ratio)
    return Calibration(ratio, band, group, gains)


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def fit_curve(volts, hertz, order=2):
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < order + 3:
        raise ValueError(f"{volts.size} tuning points are too few for an order-{order} fit")
    return np.polyfit(volts, hertz, order)


def lock_vctrl(coefficients, ratio, limits=VCTRL_RANGE):
    """vctrl at which the curve runs at ratio times the reference, or None
    when no point inside the control range does."""
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= ratio * F_REF
    roots = [r.real for r in np.roots(shifted) if abs(r.imag) < 1e-9]
    inside = [r for r in roots if limits[0] <= r <= limits[1]]
    if not inside:
        return None
    return min(inside, key=lambda r: abs(r - VCTRL_PRESET))
