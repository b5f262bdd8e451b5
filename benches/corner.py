#!/usr/bin/env python3
# ==============================================================================
# corner.py                      loop bench at one corner
# ==============================================================================
"""Loop bench of one corner, run by signoff as a command bench.

    python3 benches/corner.py loop

signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_VDD. Every figure is printed as `name = number`; figures of the
settling run start with settle_, those of the transistor run with tran_.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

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

SETTLE_CYCLES   = 1200                        # reference cycles of the settling run
LOCK_WINDOW     = 200                         # cycles judged for lock
LOCK_PHASE_TOL  = 0.8e-9                      # spread allowed by the modulator's excursion
LOCK_PPM        = 10.0
PHASE_STEP      = 3e-9                        # start error of the settling run
TRAN_CYCLES     = 10                          # reference cycles on transistors
TRAN_OFFSETS    = (+1.5e-9, -1.5e-9)          # start errors of the transistor runs
LOCK_OFFSET_NOM = 1.0e-9                      # divider after reference, from the bleed

JOBS = int(os.environ.get("OLOVAR_JOBS", "2"))
if JOBS < 1:
    raise SystemExit("corner.py: OLOVAR_JOBS must be a whole number of at least 1")


# ------------------------------------------------------------------------------
# Corner and simulation plumbing
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                  "SIGNOFF_CORNER", "SIGNOFF_VDD")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SystemExit("corner.py: not run by signoff, missing " + ", ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"corner.py: {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.kit = kit_cells(self)


def render(template, fields):
    text = (ROOT / "benches" / template).read_text()
    wanted = set(re.findall(r"@([A-Z0-9_]+)@", text))
    unknown = wanted - set(fields)
    if unknown:
        raise SystemExit(f"corner.py: {template} needs {', '.join(sorted(unknown))}")
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def simulate(corner, name, template, fields):
    """Run one deck in its own folder and return that folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    base = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT,
            "KITCELLS": corner.kit}
    (folder / "deck.sp").write_text(render(template, {**base, **fields}))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failed = re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                       text, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {result.returncode}"
        raise RuntimeError(f"{name}: ngspice failed ({reason}), see {folder / 'run.log'}")
    return folder


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells(corner):
    """Kit standard cells used by the top levels and decks but not by a leaf,
    which signoff's netlist therefore lacks, copied into one file."""
    used = set()
    for path in list((ROOT / "cells" / "top").glob("*.spice")) + list((ROOT / "benches").glob("loop_*.sp")):
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", path.read_text()))
    present = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(),
                             re.IGNORECASE | re.MULTILINE))
    wanted = used - present
    if not KIT_CELLS.is_file():
        raise SystemExit(f"corner.py: kit cell library {KIT_CELLS} not found")
    text = KIT_CELLS.read_text()
    blocks = []
    for name in sorted(wanted):
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise SystemExit(f"corner.py: {name} is not in the kit's cell library")
        blocks.append(found.group(0))
    path = corner.folder / "kit_cells.spice"
    path.write_text("* kit cells of the top levels\n" + "\n\n".join(blocks) + "\n")
    return path


def bits(value, width):
    return ["vdd" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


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


def calibrate(corner):
    """Band and group as the calibration chooses them, and f(vctrl) there."""
    search_group = 2
    coarse = sweep(corner, [(band, search_group, VCTRL_SEARCH) for band in range(BANDS)])
    band = min(range(BANDS), key=lambda b: abs(coarse[(b, search_group, VCTRL_SEARCH)] - F_TARGET))

    gains = sweep(corner, [(band, group, v) for group in range(GROUPS) for v in VCTRL_GAIN])
    slope = {}
    for group in range(GROUPS):
        low, high = (gains[(band, group, v)] for v in VCTRL_GAIN)
        slope[group] = (high - low) / (VCTRL_GAIN[1] - VCTRL_GAIN[0])
    group = min(range(GROUPS), key=lambda g: abs(slope[g] - KVCO_TARGET))

    neighbours = [b for b in (band - 1, band, band + 1) if 0 <= b < BANDS]
    near = sweep(corner, [(b, group, VCTRL_SEARCH) for b in neighbours])
    band = min(neighbours, key=lambda b: abs(near[(b, group, VCTRL_SEARCH)] - F_TARGET))

    curve = sweep(corner, [(band, group, v) for v in VCTRL_FIT])
    volts = np.array(VCTRL_FIT)
    hertz = np.array([curve[(band, group, v)] for v in VCTRL_FIT])
    return band, group, slope, volts, hertz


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

def settling_run(corner, coefficients, vlock, divider_delay):
    reference_delay = 5e-9
    first_error = LOCK_OFFSET_NOM + PHASE_STEP
    # Divider edge k lands at divider_delay + (k - eps0) / F_REF; put it first_error after
    # reference edge k.
    eps0 = (divider_delay - reference_delay - first_error) * F_REF
    stop = SETTLE_CYCLES / F_REF + reference_delay
    folder = simulate(corner, "settle", "loop_settling.sp", {
        "FVCO": polynomial_expression(coefficients, "v(vctrl)"),
        "VLOCK": f"{vlock:.5f}",
        "EPS0": f"{eps0:.6f}",
        "TDIV": f"{divider_delay:.4e}",
        "TREF": f"{reference_delay:.4e}",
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
    figures["kvco_lock_mhzv"] = (
        np.polyval(np.polyder(coefficients), vlock) / 1e6 if vlock is not None else float("nan"))
    for v, f in zip(volts, hertz):
        figures[f"f_v{int(round(v * 100)):03d}_ghz"] = f / 1e9
    if vlock is None:
        figures["locked"] = 0
        figures["vlock_v"] = float("nan")
        return finish(figures, started, "no vctrl in range reaches the target frequency")
    figures["vlock_v"] = vlock

    divider_delay = 0.0
    ref_edges, div_edges, wave = settling_run(corner, coefficients, vlock, divider_delay)
    verdict = measure.locked(ref_edges, div_edges, LOCK_WINDOW, LOCK_PHASE_TOL, LOCK_PPM)
    settled_at, phase = settle_time(ref_edges, div_edges, verdict.phase_mean_s,
                                    0.05 * PHASE_STEP)
    figures["settle_locked"] = int(verdict.locked)
    figures["settle_phase_ns"] = verdict.phase_mean_s * 1e9
    figures["settle_spread_ns"] = verdict.phase_spread_s * 1e9
    figures["settle_ppm"] = verdict.frequency_error_ppm
    figures["settle_time_us"] = settled_at * 1e6
    figures["settle_vctrl_v"] = float(np.mean(wave["vctrl"][wave["time"] > ref_edges[-LOCK_WINDOW]]))

    figures["locked"] = int(verdict.locked)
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
    parser.add_argument("bench", choices=["loop"])
    arguments = parser.parse_args()
    corner = Corner()
    return loop(corner)


if __name__ == "__main__":
    sys.exit(main())
