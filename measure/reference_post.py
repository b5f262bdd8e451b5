# ==============================================================================
# reference_post.py              lock figures of the behavioural loop
# ==============================================================================

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import crossings, load_wrdata, locked  # noqa: E402

LOCK_WINDOW = 300
PHASE_SPREAD_S = 0.8e-9
PPM_LIMIT = 50.0
LOCK_OFFSET_S = 10e-6 * 10e-9 / 100e-6      # the deck's bleed over its pump current
OFFSET_TOLERANCE_S = 0.5e-9


def setting(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"reference_post: {name} is not set; run it through signoff")
    return value


def main():
    folder = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    try:
        wave = load_wrdata(os.path.join(folder, "reference.txt"), ["ref", "div", "vctrl"])
        ref_edges = crossings(wave["time"], wave["ref"], vdd / 2, "rise")
        div_edges = crossings(wave["time"], wave["div"], vdd / 2, "rise")
        verdict = locked(ref_edges, div_edges, LOCK_WINDOW, PHASE_SPREAD_S, PPM_LIMIT,
                         LOCK_OFFSET_S, OFFSET_TOLERANCE_S)
    except ValueError as error:
        sys.exit(f"reference_post: {error}")

    figures = {
        "phase_ns": verdict.phase_mean_s * 1e9,
        "offset_error_ns": verdict.offset_error_s * 1e9,
        "spread_ns": verdict.phase_spread_s * 1e9,
        "ppm": verdict.frequency_error_ppm,
    }
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        sys.exit(f"reference_post: not a finite number: {', '.join(bad)}")
    print(f"locked = {int(verdict.locked)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
