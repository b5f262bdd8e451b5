# ==============================================================================
# divider_post.py             cycle counts of the divider bench
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import count_cycles, count_errors, crossings, load_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

NAMES = ["clk", "fout", "mod0", "ext", "p4", "p3", "p2", "p1", "p0", "sel", "wrd"]
SETTLE_S = 25e-9            # buffer and chain start-up, not judged
MIN_CYCLES = 24
FIXED_MODULI = set(range(16, 64))


def fail(message):
    print(f"divider_post: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Modulus asked of each cycle
# ------------------------------------------------------------------------------

def sample(t, v, times, level):
    return np.interp(times, t, v) > level


def asked_moduli(wave, times, level):
    """A word taken at one mod0 edge sets the cycle that starts there. With
    ext low the chain has four cells and runs at 16 + p[3:0]."""
    bits = {name: sample(wave["time"], wave[name], times, level)
            for name in ("ext", "p4", "p3", "p2", "p1", "p0")}
    low4 = (8 * bits["p3"] + 4 * bits["p2"] + 2 * bits["p1"] + bits["p0"]).astype(int)
    return np.where(bits["ext"], 32 + 16 * bits["p4"].astype(int) + low4, 16 + low4)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        fail("not run by signoff, missing " + ", ".join(missing))
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    try:
        wave = load_wrdata(os.path.join(folder, "divider.txt"), NAMES)
    except ValueError as error:
        fail(str(error))
    t = wave["time"]

    fin = crossings(t, wave["clk"], level, "rise")
    ends = crossings(t, wave["mod0"], level, "rise")
    fouts = crossings(t, wave["fout"], level, "rise")
    ends = ends[(ends > SETTLE_S) & (ends < fin[-1])]
    if ends.size < 10:
        fail(f"only {ends.size} mod0 edges after start-up")

    # The word is read just before the register moves it.
    moduli = asked_moduli(wave, ends - 5e-12, level)
    sel = sample(t, wave["sel"], ends - 5e-12, level)
    wrd = sample(t, wave["wrd"], ends - 5e-12, level)
    lengths = count_cycles(fin, ends)

    # cycle k runs from ends[k] to ends[k + 1]
    parts = {
        "fixed": ~sel[:-1],
        "n306": sel[:-1] & ~wrd[:-1],
        "n305": sel[:-1] & wrd[:-1],
    }
    total = 0
    for name, mask in parts.items():
        index = np.flatnonzero(mask)
        errors = 0
        for start, stop in runs(index):
            errors += count_errors(fin, ends[start:stop + 2], moduli[start:stop + 1])
        total += errors
        print(f"errors_{name} = {errors}")
        print(f"cycles_{name} = {index.size}")
        if name != "fixed":
            asked = moduli[index]
            crossings_3132 = int(np.count_nonzero((asked[:-1] <= 31) != (asked[1:] <= 31)))
            print(f"crossings_{name} = {crossings_3132}")
            if index.size < MIN_CYCLES:
                fail(f"{name}: {index.size} cycles, at least {MIN_CYCLES} needed")
        else:
            missing = sorted(FIXED_MODULI - set(moduli[index].tolist()))
            if missing:
                fail(f"moduli never asked in the sweep: {missing}")

    print(f"cycles_checked = {lengths.size}")
    print(f"count_errors = {total}")

    # delay of mod0 after its input edge, and how far fout leads mod0
    before = fin[np.searchsorted(fin, ends) - 1]
    print(f"mod0_delay_ps = {1e12 * float(np.median(ends - before)):.1f}")
    leads = [end - fouts[fouts < end][-1] for end in ends if np.any(fouts < end)]
    if leads:
        print(f"fout_lead_ps = {1e12 * float(np.median(leads)):.1f}")


def runs(index):
    """(first, last) of each stretch of consecutive cycle numbers."""
    if index.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(index) != 1)
    starts = np.concatenate(([index[0]], index[breaks + 1]))
    stops = np.concatenate((index[breaks], [index[-1]]))
    return list(zip(starts, stops))


if __name__ == "__main__":
    main()
