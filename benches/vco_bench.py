#!/usr/bin/env python3
# ==============================================================================
# vco_bench.py                   oscillator band ends, sweeps, held codes
# ==============================================================================

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import vco_post  # noqa: E402
from model import calibration  # noqa: E402
from spice_run import Corner, run_times, simulate  # noqa: E402

WORKERS = os.environ.get("OLOVAR_JOBS", "2")
if not WORKERS.isdigit() or int(WORKERS) < 1:
    raise SystemExit("vco_bench.py: OLOVAR_JOBS must be a whole number of at least 1")
WORKERS = int(WORKERS)
TAIL = "@m.xosc.xcore.xmtail.msky130_fd_pr__pfet_01v8"

# Each point runs 6 ns (about 18 cycles) at 6.5 ps, 50 steps a cycle at the
# 3.05 GHz lock point, and keeps the last 3 ns; the first 3 ns cover the kick
# and the amplitude settling.
TRAN = "tran 6.5p 6n 3n"


# ------------------------------------------------------------------------------
# Control steps
# ------------------------------------------------------------------------------

def codes(band, group, vctrl):
    bits = {f"b{k}": (band >> k) & 1 for k in range(4)}
    bits.update({f"g{k}": int(group > k) for k in range(3)})
    bits["vc"] = vctrl
    return [f"alterparam {name} = {value}" for name, value in bits.items()]


def live_codes(band, group, vctrl, vdd):
    """The codes altered in the running circuit at the nominal supply, and
    kept as parameters for the next reset. A reset expands the whole netlist
    again, which costs about as much as a fifth of a point."""
    lines = codes(band, group, vctrl)
    lines += [f"alter vb{k} dc = {((band >> k) & 1) * vdd}" for k in range(4)]
    lines += [f"alter vg{k} dc = {int(group > k) * vdd}" for k in range(3)]
    lines.append(f"alter vctl dc = {vctrl}")
    return lines


def transient(band, group, vctrl, vdd, supply=None):
    """One point. A supply point resets the circuit at its supply and again
    at the nominal one after it, so the points that follow need none."""
    name = vco_post.point_name(band, group, vctrl, supply)
    if supply is None:
        lines = live_codes(band, group, vctrl, vdd)
    else:
        lines = codes(band, group, vctrl) + [f"alterparam vsup = {supply}", "reset"]
    lines += [TRAN,
              f"wrdata pt_{name}.txt v(outp) v(outn) i(vcore)",
              f"wrdata tl_{name}.txt v(vdd) v(xosc.xcore.ptail) {TAIL}[vdsat]",
              "destroy all"]
    if supply is not None:
        lines += [f"alterparam vsup = {vdd}", "reset"]
    return lines


def startup():
    """Start-up gain in bands 8 and 15 and the tail at the zero-swing point."""
    lines = []
    for prefix, band, vctrl in (("ac", 8, 0.85), ("ac15", 15, 0.4)):
        lines += codes(band, 0, vctrl)
        lines += ["alterparam on = 0", "reset", "ac lin 401 2.2g 3.8g",
                  "let zoff = v(outp) - v(outn)", "let gpass = real(1/zoff)",
                  f"wrdata {prefix}_off.txt mag(zoff) gpass", "destroy all",
                  "alterparam on = 1", "reset", "op",
                  f"let zs_b{band} = v(vdd) - v(xosc.xcore.ptail) - abs({TAIL}[vdsat])",
                  f"print zs_b{band}", "destroy all",
                  "reset", "ac lin 401 2.2g 3.8g",
                  "let zon = v(outp) - v(outn)", "let gact = real(1/zon)",
                  f"wrdata {prefix}_on.txt gact", "destroy all"]
    return lines


def vctrl_load():
    """Admittance into vctrl in groups 0 and 3."""
    lines = codes(8, 0, 0.85)
    lines += ["alterparam acd = 0", "alterparam acv = 1"]
    for group in (0, 3):
        lines += [f"alterparam g{k} = {int(group > k)}" for k in range(3)]
        lines += ["reset", "ac lin 1 1meg 1meg", "let yv = 1/v(vctrl)",
                  f"wrdata vctrl_g{group}.txt real(yv) imag(yv)", "destroy all"]
    lines += ["alterparam acd = 1", "alterparam acv = 0", "reset"]
    return lines


def range_jobs(vdd):
    """Group 0 at both ends of the control range in every band."""
    return [startup()] + [transient(b, 0, v, vdd) for b in vco_post.RANGE_BANDS
                          for v in vco_post.RANGE_POINTS]


def sweep_jobs(vdd):
    """Five points a band, the gain bands and the supply points."""
    jobs = [startup() + vctrl_load()]
    jobs += [transient(b, 0, v, vdd) for b in vco_post.RANGE_BANDS
             for v in vco_post.CURVE_POINTS]
    jobs += [transient(b, g, v, vdd) for b in vco_post.GAIN_BANDS for g in vco_post.GROUPS
             for v in vco_post.GAIN_POINTS if not (g == 0 and v in vco_post.CURVE_POINTS)]
    band, group, vctrl = vco_post.PUSH_POINT
    for sign in (-1, 1):
        supply = round(vdd * (1 + sign * vco_post.PUSH_STEP), 4)
        jobs.append(transient(band, group, vctrl, vdd, supply))
    return jobs


def lock_jobs(folder, vdd):
    """Groups 1 to 3 at 0.7 and 1.1 V in the bands that reach the lock range."""
    f_low = [vco_post.point(folder, b, 0, vco_post.VCTRL_LOW)["f"] for b in vco_post.RANGE_BANDS]
    f_high = [vco_post.point(folder, b, 0, vco_post.VCTRL_HIGH)["f"] for b in vco_post.RANGE_BANDS]
    bands = vco_post.lock_bands(f_low, f_high)
    return [transient(b, g, v, vdd) for b in bands for g in vco_post.GROUPS if g > 0
            for v in vco_post.LOCK_POINTS]


def group_jobs(vdd):
    """Every band and group at the group-table points of this supply."""
    return [transient(b, g, v, vdd) for b in vco_post.RANGE_BANDS for g in vco_post.GROUPS
            for v in vco_post.group_points(vdd)]


def calibrated_codes(corner, folder, ratios):
    """{ratio: Calibration} by the logic's calibration at the corner, its
    points simulated in rounds until none is missing. The even bands at the
    preset, which the first search steps visit, come first."""
    tuning = calibration.Tuning(vdd=corner.vdd)
    wanted = {(band, calibration.SEARCH_GROUP, int(round(tuning.preset * 1000)))
              for band in range(0, calibration.BANDS, 2)}
    for round_number in range(12):
        if wanted:
            jobs = [transient(b, g, mv / 1000, corner.vdd) for b, g, mv in sorted(wanted)]
            gather(run_workers(corner, f"cal{round_number}_", jobs), folder)
            for b, g, mv in wanted:
                tuning.add(b, g, mv / 1000, vco_post.point(folder, b, g, mv / 1000)["f"])
        tuning.missing.clear()
        picks = {}
        for ratio in ratios:
            try:
                picks[ratio] = calibration.calibrate(tuning, ratio)
            except calibration.MissingPoint:
                pass
        if not tuning.missing:
            return picks
        wanted = set(tuning.missing)
    raise RuntimeError("the calibration still needs points after twelve rounds")


def held_codes_figures(corner, folder, picks):
    """Both ends of each held band and group's control range at the corner's
    temperature and at both ends of the temperature range, and the drift of
    band 8 at 0.85 V."""
    home = float(os.environ["SIGNOFF_TEMP"])
    temperatures = sorted({home, *vco_post.DRIFT_TEMPERATURES})
    held = sorted({(p.band, p.group) for p in picks.values()})
    ends = {}
    for temperature in temperatures:
        place = folder / f"t{temperature:g}"
        place.mkdir(exist_ok=True)
        jobs = [transient(b, g, v, corner.vdd) for b, g in held for v in vco_post.RANGE_POINTS]
        band, group, vctrl = vco_post.PUSH_POINT
        jobs.append(transient(band, group, vctrl, corner.vdd))
        stage = f"drift{'m' if temperature < 0 else ''}{abs(temperature):g}_"
        gather(run_workers(corner, stage, jobs, None if temperature == home else temperature),
               place)
        for b, g in held:
            ends[(temperature, b, g)] = tuple(vco_post.point(place, b, g, v)["f"]
                                              for v in vco_post.RANGE_POINTS)
        ends[(temperature, "tc")] = vco_post.point(place, band, group, vctrl)["f"]
    return vco_post.drift_figures(picks, ends, temperatures, home)


def run_workers(corner, stage, jobs, temperature=None):
    """Run the jobs (lists of steps) split evenly over the workers, at the
    corner's temperature or at the one given, which a later .temp sets."""
    chunks = [chunk for chunk in (jobs[k::WORKERS] for k in range(WORKERS)) if chunk]
    names = [f"{stage}{k}" for k in range(len(chunks))]
    line = "" if temperature is None else f".temp {temperature:g}"

    def one(k):
        steps = [step for job in chunks[k] for step in job]
        return simulate(corner, names[k], "vco_points.sp", {
            "VDD": corner.vdd, "TAIL": TAIL, "STEPS": "\n".join(steps), "TEMPERATURE": line})

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, range(len(chunks))))


def gather(folders, target):
    """Copy every worker's output files into one folder for the figures."""
    for folder in folders:
        for path in folder.glob("*.txt"):
            (target / path.name).write_bytes(path.read_bytes())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def zero_swing(folders):
    log = "\n".join((f / "run.log").read_text(errors="replace") for f in folders)
    return vco_post.zero_swing_margins(log)


def main(argv):
    started = time.time()
    if argv not in ([], ["full"], ["groups"], ["drift"]):
        raise ValueError("usage: vco_bench.py [full | groups | drift]")
    corner = Corner()
    folder = corner.folder / "points"
    folder.mkdir(parents=True, exist_ok=True)

    if argv == ["full"]:
        first = run_workers(corner, "sweep", sweep_jobs(corner.vdd))
        gather(first, folder)
        jobs = lock_jobs(folder, corner.vdd)
        gather(run_workers(corner, "lock", jobs) if jobs else [], folder)
        figures = vco_post.figures(folder, corner.vdd, zero_swing(first))
    elif argv == ["drift"]:
        picks = calibrated_codes(corner, folder, vco_post.DRIFT_RATIOS)
        figures = held_codes_figures(corner, folder, picks)
    elif argv == ["groups"]:
        gather(run_workers(corner, "groups", group_jobs(corner.vdd)), folder)
        figures = vco_post.group_figures(folder, corner.vdd, float(os.environ["SIGNOFF_TEMP"]))
    else:
        first = run_workers(corner, "ends", range_jobs(corner.vdd))
        gather(first, folder)
        figures = vco_post.range_bench_figures(folder, zero_swing(first))

    figures.update(run_times(started))
    lines = [f"{name} = {value:.6g}" for name, value in vco_post.checked(figures).items()]
    (corner.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, RuntimeError) as error:
        print(f"vco_bench: {error}", file=sys.stderr)
        sys.exit(1)
