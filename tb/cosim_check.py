# ==============================================================================
# cosim_check.py                 co-simulated moduli against the Python model
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure
from model import mash

VDD = 1.8
SETTLE = 5e-9
LINES = ["ext", "p4", "p3", "p2", "p1", "p0"]

# Ratio of each run from reset, in the order of the deck's reset releases
RUNS = [("30p5", 30.5 + 2**-12), ("30p6", 30.6)]


def decode(data, times):
    index = np.searchsorted(data["time"], times)
    word = np.zeros(times.size, dtype=int)
    for name in LINES:
        word = 2 * word + (data[name][index] > VDD / 2)
    return word


def main(path):
    data = measure.load_wrdata(path, ["clk", "rst_n"] + LINES)
    t = data["time"]

    all_edges = measure.crossings(t, data["clk"], VDD / 2, "rise")
    edges = all_edges[all_edges + SETTLE < t[-1]]
    releases = measure.crossings(t, data["rst_n"], VDD / 2, "rise")
    asserts = measure.crossings(t, data["rst_n"], VDD / 2, "fall")
    if releases.size != len(RUNS):
        raise ValueError(f"{releases.size} reset releases found, {len(RUNS)} expected")
    ends = np.append(asserts[asserts > releases[0]], np.inf)[:len(RUNS)]

    in_reset = np.ones(edges.size, dtype=bool)
    for start, end in zip(releases, ends):
        in_reset &= ~((edges > start) & (edges < end))
    held = decode(data, edges[in_reset] + SETTLE)
    errors_reset = int(np.count_nonzero(held != mash.RESET_MODULUS))
    print(f"cosim_reset_cycles = {held.size}")
    print(f"cosim_reset_errors = {errors_reset}")

    # Delay from each clock edge to the modulus lines' crossings after it,
    # while the modulator runs
    delays = []
    for name in LINES:
        for edge in ("rise", "fall"):
            times = measure.crossings(t, data[name], VDD / 2, edge)
            running = np.zeros(times.size, dtype=bool)
            for start, end in zip(releases, ends):
                running |= (times > start) & (times < end)
            times = times[running]
            delays.append(times - all_edges[np.searchsorted(all_edges, times) - 1])
    delays = np.concatenate(delays)
    print(f"cosim_delay_min_ns = {1e9 * delays.min():.3f}")
    print(f"cosim_delay_max_ns = {1e9 * delays.max():.3f}")

    failed = errors_reset > 0
    for (label, ratio), start, end in zip(RUNS, releases, ends):
        run = edges[(edges > start) & (edges < end)]
        if run.size < 50:
            raise ValueError(f"run {label} has only {run.size} clock edges")
        loaded = decode(data, run + SETTLE)
        n_int, frac = mash.fraction_word(ratio)
        errors = int(np.count_nonzero(loaded != mash.moduli(n_int, frac, run.size)))
        print(f"cosim_cycles_{label} = {run.size}")
        print(f"cosim_errors_{label} = {errors}")
        print(f"cosim_count_32_{label} = {int(np.count_nonzero(loaded == 32))}")
        failed = failed or errors > 0
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cosim_check.py WRDATA_FILE")
    sys.exit(main(sys.argv[1]))
