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
BANDS, GROUPS = 16, 4

# Grid of the synthetic tables
SYNTHETIC_VOLTS = (0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3)


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

class BandTable:
    """Frequency of every band and group against vctrl, piecewise linear
    between the measured points and held flat past the table's ends."""

    def __init__(self, points, volts):
        points = np.asarray(points, dtype=float)
        volts = np.asarray(volts, dtype=float)
        if volts.ndim != 1 or volts.size < 2 or np.any(np.diff(volts) <= 0):
            raise ValueError("table voltages must rise from point to point")
        if volts[0] > VCTRL_LOW or volts[-1] < VCTRL_HIGH:
            raise ValueError(f"table spans {volts[0]} to {volts[-1]} V, "
                             f"not {VCTRL_LOW} to {VCTRL_HIGH} V")
        if points.shape != (BANDS, GROUPS, volts.size):
            raise ValueError(f"band table has shape {points.shape}, "
                             f"{(BANDS, GROUPS, volts.size)} needed")
        if not np.all(np.isfinite(points)) or np.any(points <= 0):
            raise ValueError("band table holds a frequency that is not a positive number")
        if np.any(np.diff(points, axis=2) <= 0):
            band, group, _ = np.argwhere(np.diff(points, axis=2) <= 0)[0]
            raise ValueError(f"band {band} group {group} does not rise with vctrl")
        self.points = points
        self.volts = volts
        self._curves = points.tolist()
        self._breaks = volts.tolist()

    @classmethod
    def linear(cls, f_top, step, gain0, group_step, pivot, group_offset=0.0):
        """Synthetic table: band b at f_top - b * step at the pivot, gain g
        times (1 + group_step * g) per group, group g group_offset * g hertz
        below group 0 at the pivot."""
        volts = np.array(SYNTHETIC_VOLTS)
        points = np.empty((BANDS, GROUPS, volts.size))
        for band in range(BANDS):
            for group in range(GROUPS):
                gain = gain0 * (1 + group_step * group)
                points[band, group] = (f_top - band * step - group_offset * group
                                       + gain * (volts - pivot))
        return cls(points, volts)

    def shifted(self, offsets):
        """Copy with each band moved by offsets[band] hertz."""
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (BANDS,):
            raise ValueError(f"{BANDS} band offsets needed")
        return BandTable(self.points + offsets[:, None, None], self.volts)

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
        low = self.frequency(band, group, VCTRL_LOW)
        high = self.frequency(band, group, VCTRL_HIGH)
        if not low <= target <= high:
            return None
        return float(np.interp(target, self.points[band, group], self.volts))


def load_band_tables(path):
    """{corner: (BandTable, vdd)} from the oscillator's group table, every
    band and group at the table's vctrl points (make group-table)."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    tables = {}
    for corner, entry in data.items():
        try:
            if not isinstance(entry.get("run"), str) or not entry["run"]:
                raise ValueError("the run that printed the figures is not named")
            volts = [float(v) for v in entry["vctrl_v"]]
            curves = entry["f_ghz"]
            names = [f"b{band:02d}" for band in range(BANDS)]
            if sorted(curves) != names:
                raise ValueError(f"bands {sorted(curves)} given, b00 to b{BANDS - 1} needed")
            points = [[[1e9 * float(f) for f in curve] for curve in curves[name]]
                      for name in names]
            table = BandTable(points, volts)
            vdd = float(entry["vdd"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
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
