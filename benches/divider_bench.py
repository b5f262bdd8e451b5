#!/usr/bin/env python3
# ==============================================================================
# divider_bench.py               divider chain moduli and speed, one corner
# ==============================================================================
"""Divider bench of one corner, run by signoff as a command bench.

    python3 benches/divider_bench.py [--speed | --full] [RUN ...]

Alone it is the sign-off moduli bench, --speed the sign-off speed check at
1.2 times the top band, and --full the longer sweep of make divider-full with
both. Named runs (tank, moduli0, n306, speed and so on) are made alone for
design work, and then only their counts are printed.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import divider_run_post as post  # noqa: E402
from model import mash  # noqa: E402
from measure import crossings, load_wrdata  # noqa: E402
from spice_run import Corner, bits, kit_cell_library, run_times, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_IN          = 3.2e9                # judged input frequency
STEPS         = 50                   # time steps an input period, at most
T_RUN         = 6e-9                 # start-up before the source runs
RELEASE_WAIT  = 40                   # input periods, the cycle in progress at release

# tank point: band, thermometer group and vctrl of the corner's top frequency
TANK_BAND, TANK_GROUP, TANK_VCTRL = 0, 0, 1.3
TANK_STEP   = 5e-12
TANK_STOP   = 30e-9
TANK_WINDOW = 18e-9                  # amplitude and frequency from here on

RATIOS = {"n306": 30.6, "n305": 30.5 + 2**-12}

WORKERS = int(os.environ.get("OLOVAR_JOBS", "2"))
if WORKERS < 1:
    raise SystemExit("divider_bench.py: OLOVAR_JOBS must be a whole number of at least 1")

# Speed: the sign-off check counts CHECK_WORDS at MARGIN times the top band,
# every swallow of cells 1 to 4 (31) and of all five (63) and the extension
# switching both ways. The full sweep steps the input through plateaus, each
# long enough for a cycle across the step and SPEED_JUDGED cycles after it.
MARGIN       = 1.2
CHECK_LEAD   = 47
CHECK_WORDS  = (31, 63, 31, 32, 16, 47)
SPEED_WORD   = 31                    # every swallow of cells 1 to 4
SPEED_JUDGED = 1
PLATEAUS     = (1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4, 1.45, 1.5, 1.55, 1.6)


class Plan:
    """What a bench run holds: the sign-off moduli runs, the sign-off speed
    check, or the full sweep with both. The sign-off runs hold the clock gate
    shut and give the modulator's clock root its leaves' input pins only, so
    clk and mod0 carry the same loads while the gate's driver and the leaves
    stay quiet."""

    def __init__(self, mode="moduli"):
        if mode not in ("moduli", "speed", "full"):
            raise ValueError(f"no bench mode {mode}")
        self.mode = mode
        self.full = mode == "full"
        self.counts = mode != "speed"
        self.plateaus = PLATEAUS if self.full else ()
        self.check = [CHECK_LEAD, *CHECK_WORDS] if mode == "speed" else None
        self.quiet = not self.full
        if self.full:
            self.sweep = ascending() + turns()
            self.sweep_runs = 4
            self.predecessors = 2
            self.mod_cycles = {"n306": 16, "n305": 16}
        else:
            self.sweep = turns()
            self.sweep_runs = 1
            self.predecessors = 1
            self.mod_cycles = {"n306": 4, "n305": 8}

    def jobs(self):
        """(kind, name, words or ratio, first judged cycle, cycles judged)"""
        jobs = []
        if not self.counts:
            return jobs
        for index, words in enumerate(chunks(self.sweep, self.sweep_runs)):
            jobs.append(("fixed", f"moduli{index}", words, 1, len(words) + 1))
        for label, ratio in RATIOS.items():
            jobs.append((label, label, ratio, post.MOD_LATENCY, self.mod_cycles[label]))
        return jobs


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def ascending():
    return list(range(16, 64))


def turns():
    """Every modulus once, high and low in turn (63, 16, 62, 17 and so on),
    so the extension switches at every cycle."""
    words = []
    low, high = 16, 63
    while low < high:
        words += [high, low]
        low, high = low + 1, high - 1
    return words


def chunks(words, count):
    """count pieces of words with about equal input periods. Each piece is
    led by the word before it, which is asked but not judged, so every word
    is judged after the same predecessor as in the whole list."""
    total = sum(words)
    pieces, start, running = [], 0, 0
    for index, word in enumerate(words):
        running += word
        if running >= total * (len(pieces) + 1) / count or index == len(words) - 1:
            lead = words[start - 1] if start else words[-1]
            pieces.append([lead] + words[start:index + 1])
            start = index + 1
    return pieces


def state_file(words):
    """d_state table that steps through words, one a clock, then holds the last."""
    lines = ["* bench schedule, one word a modulator clock"]
    for index, word in enumerate(words):
        code = word if word >= 32 else word - 16
        levels = " ".join(f"{(code >> bit) & 1}s" for bit in reversed(range(6)))
        following = min(index + 1, len(words) - 1)
        lines.append(f"{index} {levels} 0 -> {following}")
        lines.append(f"{index} {levels} 1 -> {following}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

SCHEDULE = """.model player d_state(clk_delay=180p reset_delay=180p state_file="schedule.txt" reset_state=0)
aplay  [low] dmclk stop [d5 d4 d3 d2 d1 d0] player"""

MODULATOR = """.model mash d_cosim simulation="ivlng" delay=180p
+ sim_args=["{root}/build/cosim/mash11_cosim.vvp"
+           "+n_int0={n_int}" "+frac0={frac}" "+n_int1={n_int}" "+frac1={frac}"]
amash  [dmclk run low] [d5 d4 d3 d2 d1 d0] mash"""

SINE = """vtp    tankp  0  sin({vcm:.4f}  {amplitude:.4f} {frequency:.6e})
vtn    tankn  0  sin({vcm:.4f} -{amplitude:.4f} {frequency:.6e})"""

LEAVES = """xleaf0 mroot 0 0 vdd vdd mclk sky130_fd_sc_hd__clkbuf_4
xleaf1 mroot 0 0 vdd vdd mclk1 sky130_fd_sc_hd__clkbuf_4
xleaf2 mroot 0 0 vdd vdd mclk2 sky130_fd_sc_hd__clkbuf_4
xleaf3 mroot 0 0 vdd vdd mclk3 sky130_fd_sc_hd__clkbuf_4
cmclk0 mclk  0 36f ; 20 dfxtp_1 clock pins of 1.8 fF
cmclk1 mclk1 0 36f ; 20 pins
cmclk2 mclk2 0 36f ; 20 pins
cmclk3 mclk3 0 32f ; 18 pins, 78 in all
cw_mclk0 mclk  0 5f ; est. wire
cw_mclk1 mclk1 0 5f ; est. wire
cw_mclk2 mclk2 0 5f ; est. wire
cw_mclk3 mclk3 0 5f ; est. wire"""

LEAF_PINS = """cleaves mroot 0 8.4f ; the four leaf clkbuf_4 inputs of 2.1 fF
rmclk  mroot mclk 1 ; the source's clock"""

# The phase is a ramp whose slope steps from plateau to plateau, so the tank
# changes frequency without a jump in phase.
STEPPED = """vphase phase  0  pwl({points})
btp    tankp  0  v = {vcm:.4f} + {amplitude:.4f} * sin(v(phase))
btn    tankn  0  v = {vcm:.4f} - {amplitude:.4f} * sin(v(phase))"""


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


def timed(corner, name, template, fields):
    started = time.time()
    folder = simulate(corner, name, template, fields)
    return folder, time.time() - started


def count_run(corner, kit, tank, name, frequency, periods, source, words=None, quiet=False):
    """One transient of periods input periods after the source's release."""
    period = 1.0 / frequency
    stop = T_RUN + periods * period
    drive = SINE.format(vcm=tank["vcm"], amplitude=tank["amplitude"], frequency=frequency)
    return run_deck(corner, kit, name, drive, period / STEPS, stop, source, words, quiet)


def run_deck(corner, kit, name, drive, step, stop, source, words, quiet=False):
    fields = {
        "KITCELLS": kit,
        "OPTIONS": ".option method=trap klu",
        "GATE": "0" if quiet else "en",
        "TREE": LEAF_PINS if quiet else LEAVES,
        "DRIVE": drive,
        "TSTEP": f"{1e12 * step:.4f}",
        "TSTOP": f"{1e9 * stop:.3f}",
        "TRUN": f"{1e9 * T_RUN:.3f}",
        "TRUN1": f"{1e9 * T_RUN + 0.1:.3f}",
        "SOURCE": source,
    }
    if words is not None:
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "schedule.txt").write_text(state_file(words))
    return timed(corner, name, "divider_run.sp", fields)


# ------------------------------------------------------------------------------
# Tank point
# ------------------------------------------------------------------------------

def tank_point(corner):
    """The corner's top frequency, with the tank's amplitude a side and its
    common mode there."""
    fields = {
        "BAND": " ".join(bits(TANK_BAND, 4)),
        "GROUP": " ".join(bits((1 << TANK_GROUP) - 1, 3)),
        "VCTRL": f"{TANK_VCTRL:.4f}",
        "TSTEP": f"{1e12 * TANK_STEP:.3f}",
        "TSTOP": f"{1e9 * TANK_STOP:.3f}",
    }
    folder, seconds = timed(corner, "tank", "divider.sp", fields)
    return tank_figures(load_wrdata(folder / "osc.txt", ["outp", "outn"])), seconds


def tank_figures(wave):
    t = wave["time"]
    window = t >= TANK_WINDOW
    if np.count_nonzero(window) < 10:
        raise ValueError("tank: the run ends before its window")
    difference = wave["outp"][window] - wave["outn"][window]
    edges = crossings(t[window], difference, 0.0, "rise")
    if edges.size < 9:
        raise ValueError(f"tank: {edges.size} rising crossings in the window, not oscillating")
    figures = {
        "frequency": (edges.size - 1) / (edges[-1] - edges[0]),
        "amplitude": 0.25 * (difference.max() - difference.min()),
        "vcm": float(np.mean(0.5 * (wave["outp"][window] + wave["outn"][window]))),
    }
    if figures["amplitude"] < 0.1:
        raise ValueError(f"tank: {figures['amplitude']:.3f} V a side, not oscillating")
    return figures


# ------------------------------------------------------------------------------
# Speed plateaus
# ------------------------------------------------------------------------------

def plateau_plan(f_top, factors, word=SPEED_WORD, judged=SPEED_JUDGED):
    """(start, stop, frequency) of each plateau. The first one also holds the
    start-up and the word's latency, and every plateau holds the cycle that
    its step falls in, the judged cycles and half a cycle. The source gives
    its one word from reset, so there is no release to wait for."""
    plateaus, begin = [], 0.0
    for index, factor in enumerate(factors):
        frequency = factor * f_top
        length = (judged + 1.5) * word / frequency
        if index == 0:
            length += T_RUN + (post.LATENCY + 1) * word / frequency
        plateaus.append((begin, begin + length, frequency))
        begin += length
    return plateaus


def phase_points(plateaus):
    points, phase = [(0.0, 0.0)], 0.0
    for begin, end, frequency in plateaus:
        phase += 2 * math.pi * frequency * (end - begin)
        points.append((end, phase))
    return " ".join(f"{1e9 * t:.4f}n {value:.6f}" for t, value in points)


def speed_run(corner, kit, tank, factors, quiet):
    plateaus = plateau_plan(tank["frequency"], factors)
    drive = STEPPED.format(points=phase_points(plateaus), vcm=tank["vcm"],
                           amplitude=tank["amplitude"])
    step = 1.0 / max(p[2] for p in plateaus) / STEPS
    folder, seconds = run_deck(corner, kit, "speed", drive, step, plateaus[-1][1], SCHEDULE,
                               [SPEED_WORD], quiet=quiet)
    return folder, seconds, plateaus


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def asked_of(job):
    kind, _, words = job[:3]
    if kind in RATIOS:
        n_int, frac = mash.fraction_word(words)
        return lambda cycles: post.modulator_asked(n_int, frac, cycles)
    return lambda cycles: post.schedule_asked(words, cycles)


def check_job(plan, tank):
    """The sign-off speed check, a schedule run at MARGIN times the top band."""
    frequency = MARGIN * tank["frequency"]
    return ("speed", "speed", plan.check, 1, len(plan.check) + 1, frequency)


def job_frequency(job):
    return job[5] if len(job) > 5 else F_IN


def simulate_job(corner, kit, tank, plan, job):
    kind, name, words, first, count = job[:5]
    frequency = job_frequency(job)
    periods = int(sum(asked_of(job)(first + count + 1))) + RELEASE_WAIT
    if kind in RATIOS:
        n_int, frac = mash.fraction_word(words)
        source = MODULATOR.format(root=ROOT, n_int=n_int, frac=frac)
        return count_run(corner, kit, tank, name, frequency, periods, source, quiet=plan.quiet)
    return count_run(corner, kit, tank, name, frequency, periods, SCHEDULE, words,
                     quiet=plan.quiet)


def ngspice_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments):
    started = time.time()
    plan = Plan("full" if arguments.full else "speed" if arguments.speed else "moduli")
    corner = Corner()
    kit = kit_file(corner)
    if not (ROOT / "build" / "cosim" / "mash11_cosim.vvp").is_file():
        raise SystemExit("divider_bench.py: build/cosim/mash11_cosim.vvp is missing, run make cosim")
    jobs = plan.jobs()
    names = ({job[1] for job in jobs} | {"tank"}
             | ({"speed"} if plan.plateaus or plan.check else set()))
    selected = set(arguments.runs)
    if selected - names:
        raise SystemExit(f"divider_bench.py: no run named {', '.join(sorted(selected - names))}")
    if selected:
        jobs = [job for job in jobs if job[1] in selected]

    tank, tank_seconds = tank_point(corner)
    seconds = {"tank": tank_seconds}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        speed = None
        if plan.plateaus and (not selected or "speed" in selected):
            speed = pool.submit(speed_run, corner, kit, tank, plan.plateaus, plan.quiet)
        if plan.check:
            jobs = [check_job(plan, tank)]
        runs = list(pool.map(lambda job: simulate_job(corner, kit, tank, plan, job), jobs))
        speed = speed.result() if speed else None

    records = []
    for job, (folder, run_seconds) in zip(jobs, runs):
        kind, name, _, first, count = job[:5]
        wave = post.load(folder / "divider.txt")
        frequency = job_frequency(job)
        records.append(post.judge(name, kind, frequency, wave, asked_of(job), first, count,
                                  corner.vdd))
        seconds[name] = run_seconds
    points = []
    if speed:
        folder, seconds["speed"], plateaus = speed
        wave = post.load(folder / "divider.txt")
        points = post.judge_plateaus(wave, plateaus, SPEED_WORD, SPEED_JUDGED, corner.vdd)

    if selected:
        print(f"tank: {tank['frequency'] / 1e9:.4f} GHz, {tank['amplitude']:.3f} V a side "
              f"at {tank['vcm']:.3f} V")
        for record in records:
            print(record["name"], record["errors"], record["register_errors"], record["cells"])
            print(" asked  ", [int(m) for m in record["asked"]])
            print(" counted", [int(m) for m in record["lengths"]])
        for point in points:
            print(f"speed {point['frequency'] / 1e9:.3f} GHz", point["errors"], point["cells"],
                  [int(m) for m in point["lengths"]])
        for name, value in seconds.items():
            print(f"{name}: {value:.0f} s")
        return 0

    figures = {}
    if plan.counts:
        figures.update(post.summary(records, needed=plan.predecessors))
    if plan.plateaus or plan.check:
        figures.update(post.speed_summary(points, tank, MARGIN, records))
    else:
        figures["band_top_ghz"] = tank["frequency"] / 1e9
        figures["tank_amplitude_v"] = tank["amplitude"]
        figures["tank_vcm_v"] = tank["vcm"]
    for key, value in figures.items():
        post.emit(key, value)
    for name, value in seconds.items():
        post.emit(f"wall_{name}_s", value)
    times = run_times(started)
    post.emit("ngspice_cpu_s", ngspice_cpu())
    post.emit("cpu_s", times["cpu_s"])
    post.emit("wall_s", times["wall_s"])
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--speed", action="store_true", help="the sign-off speed check alone")
    mode.add_argument("--full", action="store_true", help="the longer sweep of make divider-full")
    parser.add_argument("runs", nargs="*", help="runs to make alone, counts only")
    try:
        sys.exit(main(parser.parse_args()))
    except (RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"divider_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
