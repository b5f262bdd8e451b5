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


def summary(records, f_band, f_judged):
    """Figures of the whole bench. Stops where the bench did not test what
    it must: a modulus without two predecessors, or a ratio whose judged
    cycles never cross 31/32 in each direction."""
    if not f_band > 0 or not math.isfinite(f_band):
        raise ValueError(f"band top {f_band} is not a positive frequency")
    figures = {}
    judged = [record for record in records if record["kind"] != "speed"]
    if not judged:
        raise ValueError("no judged runs")
    total = 0
    for kind in sorted({record["kind"] for record in judged}):
        own = [record for record in judged if record["kind"] == kind]
        errors = sum(record["errors"] for record in own)
        total += errors
        figures[f"errors_{kind}"] = errors
        figures[f"cycles_{kind}"] = sum(record["asked"].size for record in own)
        if kind != "fixed":
            up, down = crossings_3132(np.concatenate([record["asked"] for record in own]))
            figures[f"crossings_up_{kind}"] = up
            figures[f"crossings_down_{kind}"] = down
            if up < 1 or down < 1:
                raise ValueError(f"{kind}: {up} crossings from 31 to 32 and {down} back, "
                                 "at least one of each needed")
    fixed = [record for record in judged if record["kind"] == "fixed"]
    if not fixed:
        raise ValueError("no fixed-modulus runs")
    seen = predecessors(fixed)
    short = [m for m in range(16, 64) if len(seen.get(m, ())) < 2]
    if short:
        raise ValueError(f"moduli judged after fewer than two different moduli: {short}")
    figures["count_errors"] = total
    figures["register_errors"] = sum(record["register_errors"] for record in judged)
    figures["divider_mw"] = 1e3 * np.mean([record["divider_w"] for record in fixed])
    figures["buffer_mw"] = 1e3 * np.mean([record["buffer_w"] for record in fixed])

    # speed: the judged frequency, then the sweep above it
    points = {f_judged: (total == 0, [sum(r["cells"][c] for r in judged) == 0
                                      for c in range(CELLS - 1)])}
    for record in records:
        if record["kind"] == "speed":
            points[record["frequency"]] = (record["errors"] == 0,
                                           [errors == 0 for errors in record["cells"]])
    frequencies = sorted(points)
    figures["band_top_ghz"] = f_band / 1e9
    figures["fmax_ghz"] = highest(frequencies, [points[f][0] for f in frequencies]) / 1e9
    figures["margin_pct"] = 100 * (figures["fmax_ghz"] * 1e9 / f_band - 1)
    for cell in range(CELLS - 1):
        good = [points[f][1][cell] for f in frequencies]
        fmax = highest(frequencies, good)
        figures[f"cell{cell + 1}_fmax_ghz"] = fmax / 1e9
        figures[f"cell{cell + 1}_margin_pct"] = 100 * (fmax / f_band - 1)
    for record in records:
        if record["kind"] == "speed":
            ghz = record["frequency"] / 1e9
            figures[f"errors_speed_{int(round(ghz * 1000))}"] = record["errors"]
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
