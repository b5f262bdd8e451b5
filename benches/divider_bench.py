#!/usr/bin/env python3
# ==============================================================================
# divider_bench.py               divider chain moduli and speed, one corner
# ==============================================================================
"""Divider bench of one corner, run by signoff as a command bench.

    python3 benches/divider_bench.py [RUN ...]

Named runs (fixed0, n306, speed3800, band_top and so on) are made alone for
design work, and then only their counts are printed, no figures.
"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import divider_run_post as post  # noqa: E402
from model import mash  # noqa: E402
from spice_run import Corner, kit_cell_library, simulate  # noqa: E402
import corner as loop  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_IN         = 3.2e9                 # judged input frequency
STEPS        = 50                    # time steps an input period, at most
T_RUN        = 6e-9                  # start-up before the source runs
SWEEP_CHUNKS = 4                     # runs sharing the fixed-modulus schedule
MOD_CYCLES   = 16                    # judged modulator cycles at each ratio
RATIOS       = {"n306": 30.6, "n305": 30.5 + 2**-12}
SPEED_GHZ    = (3.4, 3.6, 3.8, 4.0, 4.2)
BAND_TOP     = (0, 0, 1.3)           # band, group and vctrl of the top frequency

JOBS = int(os.environ.get("OLOVAR_JOBS", "3"))
if JOBS < 1:
    raise SystemExit("divider_bench.py: OLOVAR_JOBS must be a whole number of at least 1")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

SCHEDULE = """.model player d_state(clk_delay=180p reset_delay=180p state_file="schedule.txt" reset_state=0)
aplay  [low] dmclk stop [d5 d4 d3 d2 d1 d0] player"""

MODULATOR = """.model mash d_cosim simulation="ivlng" delay=180p
+ sim_args=["{root}/build/cosim/mash11_cosim.vvp"
+           "+n_int0={n_int}" "+frac0={frac}" "+n_int1={n_int}" "+frac1={frac}"]
amash  [dmclk run low] [d5 d4 d3 d2 d1 d0] mash"""


def kit_file(corner):
    """Kit cells of the deck and the chain that signoff's netlist lacks."""
    text = (ROOT / "benches" / "divider_run.sp").read_text()
    text += (ROOT / "cells" / "top" / "divider.spice").read_text()
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    present = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(),
                             re.IGNORECASE | re.MULTILINE))
    library = kit_cell_library().read_text()
    blocks = []
    for name in sorted(used - present):
        found = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.MULTILINE | re.DOTALL)
        if not found:
            raise SystemExit(f"divider_bench.py: {name} is not in the kit's cell library")
        blocks.append(found.group(0))
    path = corner.folder / "divider_kit_cells.spice"
    path.write_text("* kit cells of the divider bench\n" + "\n\n".join(blocks) + "\n")
    return path


def state_file(words):
    """d_state table that steps through words, one a clock, then holds the last."""
    lines = ["* bench schedule, one word a modulator clock"]
    for index, word in enumerate(words):
        bits = " ".join(f"{(word >> bit) & 1}s" for bit in reversed(range(6)))
        following = min(index + 1, len(words) - 1)
        lines.append(f"{index} {bits} 0 -> {following}")
        lines.append(f"{index} {bits} 1 -> {following}")
    return "\n".join(lines) + "\n"


def run(corner, kit, name, frequency, periods, source, words=None):
    """One transient of periods input periods after the source's release."""
    period = 1.0 / frequency
    stop = T_RUN + periods * period
    fields = {
        "KITCELLS": kit,
        "FIN": f"{frequency:.6e}",
        "TSTEP": f"{1e12 * period / STEPS:.4f}",
        "TSTOP": f"{1e9 * stop:.3f}",
        "TRUN": f"{1e9 * T_RUN:.3f}",
        "TRUN1": f"{1e9 * T_RUN + 0.1:.3f}",
        "SOURCE": source,
    }
    if words is not None:
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "schedule.txt").write_text(state_file(words))
    started = time.time()
    folder = simulate(corner, name, "divider_run.sp", fields)
    return folder, time.time() - started


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def sweep_words():
    """Every modulus twice: ascending, then low and high in turn, so each
    has two different predecessors and the extension switches every cycle."""
    ascending = list(range(16, 64))
    turns = []
    low, high = 16, 63
    while low < high:
        turns += [high, low]
        low, high = low + 1, high - 1
    return ascending + turns


# The moduli that load the first cells hardest: all swallows, none, and the
# extension switching in both directions.
SPEED_WORDS = [31, 63, 16, 47, 32]


def chunks(words, count):
    """count pieces of words with about equal input periods, each led by
    the word before it."""
    total = sum(words)
    pieces, start, running = [], 0, 0
    for index, word in enumerate(words):
        running += word
        if running >= total * (len(pieces) + 1) / count or index == len(words) - 1:
            lead = words[start - 1] if start else words[0]
            pieces.append([lead] + words[start:index + 1])
            start = index + 1
    return pieces


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def plan():
    """(kind, name, frequency, words or ratio, first judged cycle, cycles judged)"""
    jobs = []
    for index, words in enumerate(chunks(sweep_words(), SWEEP_CHUNKS)):
        jobs.append(("fixed", f"fixed{index}", F_IN, words, 1, len(words) + 1))
    for label, ratio in RATIOS.items():
        jobs.append((label, label, F_IN, ratio, post.MOD_LATENCY, MOD_CYCLES))
    for ghz in SPEED_GHZ:
        jobs.append(("speed", f"speed{int(round(ghz * 1000))}", ghz * 1e9, SPEED_WORDS,
                     1, len(SPEED_WORDS) + 1))
    return jobs


def asked_of(job):
    kind, _, _, words, _, _ = job
    if kind in RATIOS:
        n_int, frac = mash.fraction_word(words)
        return lambda cycles: post.modulator_asked(n_int, frac, cycles)
    return lambda cycles: post.schedule_asked(words, cycles)


def simulate_job(corner, kit, job):
    kind, name, frequency, words, first, count = job
    # input periods to the last judged edge, with a cycle's wait for the release
    periods = int(sum(asked_of(job)(first + count + 1))) + 2 * 64
    if kind in RATIOS:
        n_int, frac = mash.fraction_word(words)
        source = MODULATOR.format(root=ROOT, n_int=n_int, frac=frac)
        return run(corner, kit, name, frequency, periods, source)
    return run(corner, kit, name, frequency, periods, SCHEDULE, words)


def main(selected):
    started = time.time()
    corner = Corner()
    kit = kit_file(corner)
    if not (ROOT / "build" / "cosim" / "mash11_cosim.vvp").is_file():
        raise SystemExit("divider_bench.py: build/cosim/mash11_cosim.vvp is missing, run make cosim")
    jobs = [job for job in plan() if not selected or job[1] in selected]
    unknown = set(selected) - {job[1] for job in plan()} - {"band_top"}
    if unknown:
        raise SystemExit(f"divider_bench.py: no run named {', '.join(sorted(unknown))}")

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        wanted = not selected or "band_top" in selected
        top = pool.submit(loop.oscillator_frequency, corner, *BAND_TOP) if wanted else None
        runs = list(pool.map(lambda job: simulate_job(corner, kit, job), jobs))
        f_band = top.result() if top else None

    records = []
    for job, (folder, seconds) in zip(jobs, runs):
        kind, name, frequency, _, first, count = job
        wave = post.load(folder / "divider.txt")
        records.append(post.judge(name, kind, frequency, wave, asked_of(job), first, count,
                                  corner.vdd))
        print(f"wall_{name}_s = {seconds:.0f}")
    if selected:
        if f_band is not None:
            print(f"band_top_ghz = {f_band / 1e9:.4f}")
        for record in records:
            print(record["name"], record["errors"], record["register_errors"], record["cells"])
            print(" asked  ", list(record["asked"]))
            print(" counted", list(record["lengths"]))
        return 0

    figures = post.summary(records, f_band, F_IN)
    for key, value in figures.items():
        post.emit(key, value)
    post.emit("wall_s", time.time() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError) as error:
        print(f"divider_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
