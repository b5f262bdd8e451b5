# ==============================================================================
# pump_post.py                   figures of the pump and restore bench
# ==============================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import load_wrdata, ref_spur_dbc  # noqa: E402

F_REF        = 100e6
RIPPLE_START = 125e-9     # lock run settled, six reference periods follow
FLAT_DBC     = -150.0     # below this the ripple holds no energy at the reference

# Every figure that the static and lock runs must print
STATIC_FIGURES = (
    "mismatch_max_pct", "iup_1v3_ua", "icp_ua", "ibleed_ua", "lock_offset_ns", "leak_off_na",
)
LOCK_FIGURES = ("pfd_reset_ps", "up_pulse_ps", "vctrl_lock_v")
DECK_FIGURES = STATIC_FIGURES + LOCK_FIGURES

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


# ------------------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------------------

def read_figures(path, required=DECK_FIGURES):
    """Figures echoed by the deck as 'name = value' lines of its log."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path} not found") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} printed twice")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"{path}: no figure for {', '.join(missing)}")
    return figures


def load_lock(path):
    return load_wrdata(path, ["vctrl"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def spur_figure(wave, kvco, start):
    """Reference spur in dBc, refused when the ripple is flat or not finite."""
    if not kvco > 0:
        raise ValueError(f"oscillator gain {kvco} is not positive")
    spur = ref_spur_dbc(wave["time"], wave["vctrl"], F_REF, kvco, start)
    if not math.isfinite(spur) or spur < FLAT_DBC:
        raise ValueError(f"ripple holds no energy at the reference ({spur} dBc)")
    return spur


def worst_error(errors):
    """Largest magnitude of the signed restore errors."""
    values = [float(value) for value in errors]
    if not values:
        raise ValueError("no restore error given")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a restore error is not finite")
    return max(abs(value) for value in values)


def ramp_decision(rise, ramp_start, ramp_time, span, clock_start, period, high):
    """Offset and decision time from the first rise of q on an input that
    ramps from -span to +span. The decision that raised q was made at the
    last clock edge before the rise and the one before it still read low,
    so the threshold is placed half a period before that decision."""
    values = [float(value) for value in (rise, ramp_start, ramp_time, span, clock_start,
                                         period, high)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a ramp decision input is not finite")
    rise, ramp_start, ramp_time, span, clock_start, period, high = values
    if not ramp_start < rise <= ramp_start + ramp_time:
        raise ValueError(f"q rose at {rise} s, outside the ramp from {ramp_start} s")
    edge = clock_start + math.floor((rise - clock_start) / period) * period
    delay = rise - edge
    if not 0.0 < delay < high:
        raise ValueError(f"q rose {delay} s after the clock edge, not while the clock was high")
    crossing = edge - period / 2
    return span * (2.0 * (crossing - ramp_start) / ramp_time - 1.0), delay


def figure_line(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return f"{name} = {value:.6g}"
