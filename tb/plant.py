# ==============================================================================
# plant.py                       the loop as the logic sees it
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass

import numpy as np

from model.calibration import DAC_CODES, DAC_FIRST, DAC_UNITS, dac_code, dac_voltage  # noqa: F401

F_REF = 100e6
T_REF = 1.0 / F_REF

VCTRL_LOW, VCTRL_HIGH = 0.4, 1.3
GAIN_BANDS = (3, 6, 9)
BANDS, GROUPS = 16, 4

# Breakpoints of the tuning curve. The bench gives every band at 0.4 and
# 1.3 V and the gain bands' slopes over 0.5 to 0.9 and 0.9 to 1.3 V.
BREAKPOINTS = np.array([0.4, 0.5, 0.9, 1.3])

# Groups are taken to tune about this vctrl: a unit off vctrl sits at the
# fixed bias where its capacitance equals that of a unit at 0.9 V.
GROUP_PIVOT = 0.9


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

class BandTable:
    """Frequency of every band and group against vctrl, piecewise linear."""

    def __init__(self, points):
        points = np.asarray(points, dtype=float)
        if points.shape != (BANDS, GROUPS, BREAKPOINTS.size):
            raise ValueError(f"band table has shape {points.shape}, "
                             f"{(BANDS, GROUPS, BREAKPOINTS.size)} needed")
        if not np.all(np.isfinite(points)) or np.any(points <= 0):
            raise ValueError("band table holds a frequency that is not a positive number")
        self.points = points
        self._curves = points.tolist()
        self._breaks = BREAKPOINTS.tolist()

    @classmethod
    def from_figures(cls, f_low, f_high, gains):
        """From the oscillator bench's figures (Hz, Hz, {band: {group: (k1, k2)}} in Hz/V)."""
        f_low = np.asarray(f_low, dtype=float)
        f_high = np.asarray(f_high, dtype=float)
        if f_low.shape != (BANDS,) or f_high.shape != (BANDS,):
            raise ValueError(f"{BANDS} bands needed at 0.4 and 1.3 V")
        if np.any(f_high <= f_low):
            raise ValueError("a band runs slower at 1.3 V than at 0.4 V")
        for band in GAIN_BANDS:
            if band not in gains or any(g not in gains[band] for g in range(GROUPS)):
                raise ValueError(f"gains of band {band} are missing")

        points = np.empty((BANDS, GROUPS, BREAKPOINTS.size))
        for band in range(BANDS):
            source = min(GAIN_BANDS, key=lambda b: (abs(b - band), b))
            shape = cls._shape(f_low[source], f_high[source], gains[source][0])
            span = f_high[band] - f_low[band]
            base = f_low[band] + shape * span
            base_pivot = np.interp(GROUP_PIVOT, BREAKPOINTS, base)
            for group in range(GROUPS):
                k1 = gains[source][group][0] / gains[source][0][0]
                k2 = gains[source][group][1] / gains[source][0][1]
                ratio = np.array([k1, k1, k1, k2])
                points[band, group] = base_pivot + (base - base_pivot) * ratio
        return cls(points)

    @staticmethod
    def _shape(f_low, f_high, gain0):
        # tuning curve from 0.4 to 1.3 V, normalised to 0 and 1
        f09 = f_high - 0.4 * gain0[1]
        f05 = f09 - 0.4 * gain0[0]
        curve = np.array([f_low, f05, f09, f_high])
        return (curve - f_low) / (f_high - f_low)

    @classmethod
    def linear(cls, f_top, step, gain0, group_step, pivot):
        """Synthetic table: band b at f_top - b * step at the pivot, gain g
        times (1 + group_step * g) per group, every group tuning about pivot."""
        points = np.empty((BANDS, GROUPS, BREAKPOINTS.size))
        for band in range(BANDS):
            for group in range(GROUPS):
                gain = gain0 * (1 + group_step * group)
                points[band, group] = f_top - band * step + gain * (BREAKPOINTS - pivot)
        return cls(points)

    def shifted(self, offsets):
        """Copy with each band moved by offsets[band] hertz."""
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (BANDS,):
            raise ValueError(f"{BANDS} band offsets needed")
        return BandTable(self.points + offsets[:, None, None])

    def frequency(self, band, group, vctrl):
        if not (0 <= band < BANDS and 0 <= group < GROUPS):
            raise ValueError(f"band {band} or group {group} out of range")

        # plain interpolation, held flat past the ends as np.interp does; the
        # logic bench calls this twice an event
        curve, breaks = self._curves[band][group], self._breaks
        if vctrl <= breaks[0]:
            return curve[0]
        for k in range(1, len(breaks)):
            if vctrl <= breaks[k]:
                share = (vctrl - breaks[k - 1]) / (breaks[k] - breaks[k - 1])
                return curve[k - 1] + share * (curve[k] - curve[k - 1])
        return curve[-1]

    def gain(self, band, group, vctrl, step=1e-3):
        return (self.frequency(band, group, vctrl + step)
                - self.frequency(band, group, vctrl - step)) / (2 * step)

    def lock_point(self, band, group, target):
        """vctrl at which the band runs at target, or None outside 0.4 to 1.3 V."""
        curve = self.points[band, group]
        if not curve[0] <= target <= curve[-1]:
            return None
        return float(np.interp(target, curve, BREAKPOINTS))


def load_band_tables(path):
    """{corner: (BandTable, vdd)} from the oscillator bench's typed figures."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    tables = {}
    for corner, entry in data.items():
        try:
            gains = {}
            for key, groups in entry["gain_mhz_per_v"].items():
                band = int(key.lstrip("b"))
                gains[band] = {int(g.lstrip("g")): tuple(1e6 * float(k) for k in pair)
                               for g, pair in groups.items()}
            table = BandTable.from_figures(
                [1e9 * float(f) for f in entry["f_low_ghz"]],
                [1e9 * float(f) for f in entry["f_high_ghz"]],
                gains)
            vdd = float(entry["vdd"])
            if not entry["run"]:
                raise ValueError("the run that printed the figures is not named")
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner {corner}: {error}") from error
        tables[corner] = (table, vdd)
    if not tables:
        raise ValueError(f"{path}: no corner")
    return tables


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclass
class LoopParameters:
    icp: float = 100e-6          # pump current
    r1: float = 15e3             # filter zero resistor
    c1: float = 120e-12          # filter integrating capacitor
    bleed: float = 0.1           # bleed as a share of icp, sign sets the lock side
    preset_tau: float = 0.3e-6   # preset switches against C1
    preset_slew: float = 0.6e6   # V/s, DAC buffer into C1
    dac_tau: float = 35e-9       # DAC tap into the comparator
    droop: float = 42.0          # V/s on C1 with the pump off (5 nA on 120 pF)
    comparator_offset: float = 0.0


def group_of(thermometer):
    """Group from the svar thermometer word: group g drives (1 << g) - 1."""
    table = {0b000: 0, 0b001: 1, 0b011: 2, 0b111: 3}
    if thermometer not in table:
        raise ValueError(f"grp {thermometer:03b} is not a thermometer code")
    return table[thermometer]


class Plant:
    """Oscillator, pump, filter, DAC and comparator around the logic.

    Time is in seconds. The bench calls advance() at every event, the PFD
    hooks at reference and divider edges, and update_loop() once each
    reference period whether or not the reference runs.
    """

    def __init__(self, table, vdd, loop=None, vctrl=0.85):
        self.table = table
        self.vdd = vdd
        self.loop = loop or LoopParameters()
        self.time = 0.0
        self.last_update = 0.0
        self.v_c1 = vctrl
        self.vctrl = vctrl
        self.vset = 0.0
        self.phase = 0.0
        self.pinned = None

        # controls, as last read from the logic
        self.powered = False
        self.preset = False
        self.code = 29
        self.dac_on = False
        self.dac_half = False
        self.band = 8
        self.group = 0
        self.pump_on = False
        self.cmp_q = 0

        # PFD
        self.up = False
        self.down = False
        self.up_since = 0.0
        self.down_since = 0.0
        self.net_up = 0.0

    # ---- controls

    def set_controls(self, powered, preset, code, dac_on, dac_half, band, group, pump_on):
        self.powered = powered
        self.preset = preset
        self.code = code
        self.dac_on = dac_on
        self.dac_half = dac_half
        self.band = band
        self.group = group
        if not pump_on:
            self.up = self.down = False
        self.pump_on = pump_on

    def pin_frequency(self, frequency):
        """Hold the oscillator at frequency whatever vctrl (None releases it)."""
        self.pinned = frequency

    # ---- oscillator

    def frequency(self):
        if not self.powered:
            return 0.0
        if self.pinned is not None:
            return self.pinned
        return self.table.frequency(self.band, self.group, self.vctrl)

    def advance(self, time):
        """Run the oscillator phase and the DAC tap up to time."""
        dt = time - self.time
        if dt < 0:
            raise ValueError("plant time runs backwards")
        self.phase += self.frequency() * dt
        target = dac_voltage(self.code, self.vdd, self.dac_half) if self.dac_on else 0.0
        self.vset = target + (self.vset - target) * math.exp(-dt / self.loop.dac_tau)
        self.time = time

    def time_to_phase(self, phase):
        f = self.frequency()
        if f <= 0:
            return None
        return self.time + max(phase - self.phase, 0.0) / f

    # ---- detector

    def reference_edge(self, time):
        if not self.pump_on:
            return
        if self.down:
            self.net_up -= time - self.down_since
            self.down = False
        elif not self.up:
            self.up, self.up_since = True, time

    def divider_edge(self, time):
        if not self.pump_on:
            return
        if self.up:
            self.net_up += time - self.up_since
            self.up = False
        elif not self.down:
            self.down, self.down_since = True, time

    # ---- filter

    def update_loop(self, time):
        """Averaged pump charge over the period that ends at time."""
        dt = time - self.last_update
        self.last_update = time
        if dt <= 0:
            return
        loop = self.loop
        if self.up:
            self.net_up += time - self.up_since
            self.up_since = time
        if self.down:
            self.net_up -= time - self.down_since
            self.down_since = time

        if self.preset and self.dac_on:
            target = dac_voltage(self.code, self.vdd)
            settled = target + (self.v_c1 - target) * math.exp(-dt / loop.preset_tau)
            move = max(-loop.preset_slew * dt, min(loop.preset_slew * dt, settled - self.v_c1))
            self.v_c1 += move
            self.vctrl = self.v_c1
        elif self.pump_on:
            current = loop.icp * self.net_up / dt - loop.bleed * loop.icp
            self.v_c1 += current * dt / loop.c1
            self.v_c1 = min(max(self.v_c1, VCTRL_LOW), VCTRL_HIGH)
            self.vctrl = min(max(self.v_c1 + loop.r1 * current, VCTRL_LOW), VCTRL_HIGH)
        else:
            self.v_c1 -= loop.droop * dt
            self.vctrl = self.v_c1
        self.net_up = 0.0

    # ---- comparator

    def compare(self):
        """Latch the comparator: 1 when C1 is above vset."""
        self.cmp_q = int(self.v_c1 > self.vset + self.loop.comparator_offset)
        return self.cmp_q
