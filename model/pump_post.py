# ==============================================================================
# pump_post.py                   reference spur and wall time of the pump bench
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.measure import load_wrdata, ref_spur_dbc  # noqa: E402

F_REF = 100e6


def read_values(path):
    """Read 'name = value' lines written by the deck's print."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if "=" in line:
                name, value = line.split("=", 1)
                values[name.strip()] = float(value)
    return values


def read_time(path):
    with open(path) as handle:
        return float(handle.read().strip())


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # A missing or garbled file raises, so no stale figure is printed
    settings = read_values(os.path.join(folder, "pump_kvco.txt"))
    kvco = settings["kvco"]
    start = settings["tstart"]
    if not kvco > 0:
        raise SystemExit(f"pump_post: oscillator gain {kvco} is not positive")

    wave = load_wrdata(os.path.join(folder, "pump_lock.txt"), ["vctrl"])
    spur = ref_spur_dbc(wave["time"], wave["vctrl"], F_REF, kvco, start)
    print(f"ref_spur_dbc = {spur:.2f}")

    wall = read_time(os.path.join(folder, "wall_end.txt")) - read_time(
        os.path.join(folder, "wall_start.txt"))
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    main()
