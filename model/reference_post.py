# ==============================================================================
# reference_post.py              lock figures of the behavioural loop
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.measure import crossings, load_wrdata, locked  # noqa: E402

LOCK_WINDOW = 300
PHASE_SPREAD_S = 0.8e-9
PPM_LIMIT = 50.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        wave = load_wrdata(os.path.join(folder, "reference.txt"), ["ref", "div", "vctrl"])
        ref_edges = crossings(wave["time"], wave["ref"], vdd / 2, "rise")
        div_edges = crossings(wave["time"], wave["div"], vdd / 2, "rise")
        verdict = locked(ref_edges, div_edges, LOCK_WINDOW, PHASE_SPREAD_S, PPM_LIMIT)
    except ValueError as error:
        print(f"reference_post: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"locked = {int(verdict.locked)}")
    print(f"phase_ns = {verdict.phase_mean_s * 1e9:.4f}")
    print(f"spread_ns = {verdict.phase_spread_s * 1e9:.4f}")
    print(f"ppm = {verdict.frequency_error_ppm:.3f}")


if __name__ == "__main__":
    main()
