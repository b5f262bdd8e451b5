# ==============================================================================
# divider_run_post.py               cycle counts of the divider bench
# ==============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import mash  # noqa: E402
from measure import count_cycles, crossings, load_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

NAMES = ["clk", "mod0", "fout", "run", "fo0", "fo1", "fo2", "fo3", "fo4",
         "ext", "p4", "p3", "p2", "p1", "p0", "i_div", "i_buf"]
WORD = ["ext", "p4", "p3", "p2", "p1", "p0"]
CELLS = 5

# The source's word m (m = 0 before its first clock edge after the release)
# is registered at the next mod0 edge and counted in the cycle after that.
LATENCY = 2
# The modulator's own first word follows its reset word.
MOD_LATENCY = LATENCY + 1

# edge of the second cell's fo that clocks the third cell
CELL3_CLOCK = "rise"


# ------------------------------------------------------------------------------
# Moduli and words
# ------------------------------------------------------------------------------

def modulus_of(word):
    """Chain modulus of a 6-bit word: ext low leaves four cells."""
    word = np.asarray(word, dtype=int)
    return np.where(word >> 5 & 1, 32 + (word & 31), 16 + (word & 15))


def swallows(modulus, cell):
    """1 where the cell adds an input period in a cycle of that modulus."""
    modulus = np.asarray(modulus, dtype=int)
    if cell == CELLS - 1:
        return np.where(modulus >= 32, (modulus - 32) >> 4 & 1, 0)
    return np.where(modulus >= 32, (modulus - 32) >> cell & 1, (modulus - 16) >> cell & 1)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def load(path):
    return load_wrdata(path, NAMES)


def cycle_edges(wave, vdd):
    """mod0 rising edges from the first one after the source's release."""
    level = vdd / 2
    releases = crossings(wave["time"], wave["run"], level, "rise")
    if releases.size != 1:
        raise ValueError(f"{releases.size} source releases found, 1 expected")
    ends = crossings(wave["time"], wave["mod0"], level, "rise")
    ends = ends[ends > releases[0]]
    if ends.size < 3:
        raise ValueError(f"only {ends.size} mod0 edges after the release")
    return ends


def schedule_asked(words, cycles):
    """Modulus asked of each cycle after the release for a schedule of
    moduli, held at its last; cycle j runs from mod0 edge j to j + 1."""
    index = np.clip(np.arange(cycles) + 1 - LATENCY, 0, len(words) - 1)
    return np.asarray(words, dtype=int)[index]


def modulator_asked(n_int, frac, cycles):
    """Modulus asked of each cycle after the release by the modulator: its
    reset word first, then the reference model's sequence."""
    sequence = mash.moduli(n_int, frac, max(cycles, 1))
    index = np.arange(cycles) + 1 - MOD_LATENCY
    return np.where(index < 0, mash.RESET_MODULUS, sequence[np.clip(index, 0, None)])


def register_words(wave, ends, vdd):
    """Modulus held by the register just before each mod0 edge."""
    times = ends - 5e-12
    word = np.zeros(times.size, dtype=int)
    for name in WORD:
        word = 2 * word + (np.interp(times, wave["time"], wave[name]) > vdd / 2)
    return modulus_of(word)


# ------------------------------------------------------------------------------
# Judging one run
# ------------------------------------------------------------------------------

def judge(name, kind, frequency, wave, asked_of, first, count, vdd):
    """Count errors over count cycles from cycle first (cycle 1 starts at the
    first mod0 edge after the release). asked_of(n) gives the moduli asked
    of cycles 1 to n."""
    level = vdd / 2
    ends = cycle_edges(wave, vdd)
    fin = crossings(wave["time"], wave["clk"], level, "rise")
    ends = ends[ends <= fin[-1]]
    if ends.size < first + count:
        raise ValueError(f"{name}: {ends.size - 1} cycles after the release, "
                         f"{first + count - 1} needed")
    asked = np.asarray(asked_of(ends.size - 1))
    lengths = count_cycles(fin, ends)
    span = slice(first - 1, first - 1 + count)
    wrong = lengths[span] != asked[span]
    held = register_words(wave, ends[:-1], vdd)
    record = {
        "name": name, "kind": kind, "frequency": frequency,
        "asked": asked[span], "lengths": lengths[span],
        "errors": int(np.count_nonzero(wrong)),
        "register_errors": int(np.count_nonzero(held[span] != asked[span])),
        "cells": cell_errors(wave, ends[first - 1:first + count], asked[span], vdd),
    }
    if kind == "speed":
        return record
    t = wave["time"]
    window = (t >= ends[first - 1]) & (t <= ends[first - 1 + count])
    record["divider_w"] = float(np.mean(wave["i_div"][window])) * vdd
    record["buffer_w"] = float(np.mean(wave["i_buf"][window])) * vdd
    return record


def cell_errors(wave, ends, asked, vdd):
    """Errors of each cell's own count in the cycles from ends[0] to ends[-1],
    cycle k being asked asked[k]."""
    level = vdd / 2
    t = wave["time"]
    clocks = [crossings(t, wave["clk"], level, "rise"),
              crossings(t, wave["fo0"], level, "rise"),
              crossings(t, wave["fo1"], level, CELL3_CLOCK),
              crossings(t, wave["fo2"], level, "rise"),
              crossings(t, wave["fo3"], level, "rise")]
    # The fifth cell runs at a sixteenth of the input rate and is held
    # whenever the extension is off, which leaves periods that cannot be
    # told from a count, so the chain's own count judges it.
    errors = []
    for cell in range(CELLS - 1):
        outputs = crossings(t, wave[f"fo{cell}"], level, "rise")
        errors.append(cell_count_errors(clocks[cell], outputs, ends,
                                        int(np.sum(swallows(asked, cell)))))
    return errors


def cell_count_errors(clock, outputs, ends, expected):
    """Errors of one 2/3 cell over the output periods that end between
    ends[0] and ends[-1]: periods that are not two or three clock periods,
    plus the difference between the periods of three and the swallows
    expected."""
    clock = np.asarray(clock, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    before = max(int(np.searchsorted(outputs, ends[0], side="right")) - 1, 0)
    inside = outputs[before:]
    inside = inside[inside <= ends[-1]]
    if clock.size:
        inside = inside[(inside > clock[0]) & (inside <= clock[-1])]
    if inside.size < 2:
        return max(expected, 1)
    lengths = count_cycles(clock, inside)
    bad = int(np.count_nonzero((lengths < 2) | (lengths > 3)))
    return bad + abs(int(np.count_nonzero(lengths == 3)) - expected)


# ------------------------------------------------------------------------------
# Speed plateaus
# ------------------------------------------------------------------------------

def judge_plateaus(wave, plateaus, word, judged, vdd):
    """Count of the last judged cycles that lie whole inside each plateau,
    one input period clear of its step. A plateau with fewer such cycles
    counts each missing one as an error."""
    level = vdd / 2
    t = wave["time"]
    fin = crossings(t, wave["clk"], level, "rise")
    ends = crossings(t, wave["mod0"], level, "rise")
    modulus = int(modulus_of(word))
    points = []
    for begin, end, frequency in plateaus:
        inside = ends[(ends > begin + 1.0 / frequency) & (ends < end)]
        cycles = inside[-(judged + 1):] if inside.size > judged else inside
        if cycles.size >= 2 and fin.size >= 2 and fin[0] < cycles[0] and fin[-1] > cycles[-1]:
            lengths = count_cycles(fin, cycles)
            asked = np.full(lengths.size, modulus)
            cells = cell_errors(wave, cycles, asked, vdd)
        else:
            lengths = np.array([], dtype=int)
            cells = [judged] * (CELLS - 1)
        missing = judged - lengths.size
        points.append({
            "frequency": frequency, "lengths": lengths,
            "errors": int(np.count_nonzero(lengths != modulus)) + missing,
            "cells": [errors + missing for errors in cells] if lengths.size else cells,
        })
    return points


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def crossings_3132(asked):
    asked = np.asarray(asked)
    up = int(np.count_nonzero((asked[:-1] <= 31) & (asked[1:] >= 32)))
    down = int(np.count_nonzero((asked[:-1] >= 32) & (asked[1:] <= 31)))
    return up, down


def predecessors(records):
    """Distinct moduli judged just before each modulus, over the records."""
    seen = {}
    for record in records:
        asked = record["asked"]
        for before, after in zip(asked[:-1], asked[1:]):
            seen.setdefault(int(after), set()).add(int(before))
    return seen


def emit(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def summary(records, needed=1):
    """Count figures of the moduli and modulator runs. Stops where the bench
    did not test what it must: a modulus from 16 to 63 not judged, or judged
    after fewer than the given number of different moduli, or modulator runs
    whose judged cycles never cross 31/32 in each direction."""
    figures = {}
    fixed = [record for record in records if record["kind"] == "fixed"]
    modulator = [record for record in records if record["kind"] not in ("fixed", "speed")]
    if not fixed or not modulator:
        raise ValueError("the bench needs both fixed-modulus and modulator runs")

    total = 0
    for kind in ["fixed"] + sorted({record["kind"] for record in modulator}):
        own = [record for record in records if record["kind"] == kind]
        errors = sum(record["errors"] for record in own)
        total += errors
        figures[f"errors_{kind}"] = errors
        figures[f"cycles_{kind}"] = sum(record["asked"].size for record in own)
    up, down = np.sum([crossings_3132(record["asked"]) for record in modulator], axis=0)
    figures["crossings_up"] = up
    figures["crossings_down"] = down
    if up < 1 or down < 1:
        raise ValueError(f"modulator runs: {up} crossings from 31 to 32 and {down} back, "
                         "at least one of each needed")
    seen = predecessors(fixed)
    asked = set(np.concatenate([record["asked"] for record in fixed]).tolist())
    unjudged = [m for m in range(16, 64) if m not in asked]
    if unjudged:
        raise ValueError(f"moduli never judged: {unjudged}")
    if needed < 1:
        raise ValueError(f"{needed} predecessors asked, at least one needed")
    short = [m for m in range(16, 64) if len(seen.get(m, ())) < needed]
    if short:
        raise ValueError(f"moduli judged after fewer than {needed} different moduli: {short}")
    figures["count_errors"] = total
    figures["register_errors"] = sum(record["register_errors"] for record in fixed + modulator)
    figures["divider_mw"] = 1e3 * np.mean([record["divider_w"] for record in modulator])
    figures["buffer_mw"] = 1e3 * np.mean([record["buffer_w"] for record in modulator])
    return figures


def speed_summary(points, tank, margin, records=()):
    """Speed figures from the plateaus and from count runs at their own
    frequency (the sign-off check, and the full sweep's 3.2 GHz runs).
    fmax_ghz needs the chain's count and cells 1 to 4 on their own clocks
    right."""
    f_top = tank["frequency"]
    if not (math.isfinite(f_top) and f_top > 0):
        raise ValueError(f"band top {f_top} is not a positive frequency")
    if not points and not records:
        raise ValueError("no speed plateau or check run was judged")
    speed = {}
    for record in records:
        ok, cells = speed.get(record["frequency"], (True, [True] * (CELLS - 1)))
        cells = [good and record["cells"][cell] == 0 for cell, good in enumerate(cells)]
        speed[record["frequency"]] = (ok and record["errors"] == 0 and all(cells), cells)
    for point in points:
        cells = [errors == 0 for errors in point["cells"]]
        speed[point["frequency"]] = (point["errors"] == 0 and all(cells), cells)
    frequencies = sorted(speed)
    figures = {
        "band_top_ghz": f_top / 1e9,
        "tank_amplitude_v": tank["amplitude"],
        "tank_vcm_v": tank["vcm"],
        "margin_target_ghz": margin * f_top / 1e9,
    }
    figures["fmax_ghz"] = highest(frequencies, [speed[f][0] for f in frequencies]) / 1e9
    # Rounded so that a plateau at exactly 1.2 times the band gives 20, not
    # 19.999999999999996.
    figures["margin_pct"] = round(100 * (figures["fmax_ghz"] * 1e9 / f_top - 1), 9)
    for cell in range(CELLS - 1):
        fmax = highest(frequencies, [speed[f][1][cell] for f in frequencies])
        figures[f"cell{cell + 1}_fmax_ghz"] = fmax / 1e9
        figures[f"cell{cell + 1}_margin_pct"] = round(100 * (fmax / f_top - 1), 9)
    for point in points:
        figures[f"errors_speed_{int(round(point['frequency'] / 1e6))}"] = point["errors"]
    return figures


def highest(frequencies, good):
    """The highest frequency below which every point is good; zero if the
    lowest one is not."""
    best = 0.0
    for frequency, ok in zip(frequencies, good):
        if not ok:
            break
        best = frequency
    return best
