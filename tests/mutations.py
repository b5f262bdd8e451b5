#!/usr/bin/env python3
# ==============================================================================
# mutations.py                   mutation run over the model and measurements
# ==============================================================================
"""Apply each mutation of the table to a copy of the tree and run its tests.

    python3 tests/mutations.py                 the working tree's tracked files
    python3 tests/mutations.py --commit REV    the tree of a commit
    python3 tests/mutations.py --only ID ...   some rows only

A mutation is caught when pytest fails on the mutated copy. The copy is made
once in a scratch folder, each mutated file is restored before the next row,
and the working tree is never written. Run by hand, never from make check.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tarfile
import tempfile
from dataclasses import dataclass
from io import BytesIO
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Tests run for each mutated file
# ------------------------------------------------------------------------------

MEASURE  = ["tests/test_measure.py", "tests/test_corner.py", "tests/test_bench_posts.py",
            "tests/test_noise_bench.py"]
NOISE    = ["tests/test_model_noise.py", "tests/test_model_bench.py"]
SPURS    = ["tests/test_model_time.py", "tests/test_model_bench.py"]
RELOCK   = ["tests/test_model_time.py", "tests/test_model_bench.py", "tests/test_corner.py"]
BENCH    = ["tests/test_model_bench.py"]

FILES = {
    "measure/__init__.py": MEASURE,
    "model/noise.py": NOISE,
    "model/spurs.py": SPURS,
    "model/relock.py": RELOCK,
    "benches/model_bench.py": BENCH,
}


@dataclass
class Mutation:
    name: str
    path: str
    kind: str
    old: str
    new: str


def m(name, path, kind, old, new):
    return Mutation(name, path, kind, old, new)


# ------------------------------------------------------------------------------
# Mutation table
# ------------------------------------------------------------------------------

N, S, R, B, M = ("model/noise.py", "model/spurs.py", "model/relock.py",
                 "benches/model_bench.py", "measure/__init__.py")

TABLE = [
    # ---- noise model
    m("noise-cycle-mean-half", N, "factor 2",
      "np.diff(x)) / (2 * np.pi))", "np.diff(x)) / np.pi)"),
    m("noise-cycle-mean-wrap", N, "swapped edge",
      "y = np.concatenate([y, [y[0]]])", "y = np.concatenate([y, [y[-1]]])"),
    m("noise-ssb-3db", N, "factor 2",
      "/ (2 * isf.q_max ** 2 * omega ** 2)", "/ (isf.q_max ** 2 * omega ** 2)"),
    m("noise-ssb-flicker-sign", N, "flipped sign",
      "(white_term + flicker_term / f)", "(white_term - flicker_term / f)"),
    m("noise-ssb-flicker-isf-sign", N, "flipped sign",
      "_cycle_mean(phase, gamma * np.sqrt(flicker)) ** 2",
      "_cycle_mean(phase, -gamma * np.sqrt(flicker)) ** 2"),
    m("noise-corner-inverted", N, "swapped argument order",
      "return flicker / white if white > 0", "return white / flicker if white > 0"),
    m("noise-mash-first-order", N, "first-order shaping",
      "mash_divider_phase(f, 2, f_ref)", "mash_divider_phase(f, 1, f_ref)"),
    m("noise-mash-default-order", N, "first-order shaping",
      "def mash_divider_phase(f, order=2,", "def mash_divider_phase(f, order=1,"),
    m("noise-mash-3db", N, "factor 2",
      "return 2 * (2 * np.pi) ** 2 / (12 * f_ref) * shaping",
      "return (2 * np.pi) ** 2 / (12 * f_ref) * shaping"),
    m("noise-mash-over-n", N, "missing 1/N",
      "* through / n ** 2", "* through / n"),
    m("noise-osc-3db", N, "factor 2",
      'spectra["osc"] = 2 * oscillator_ssb', 'spectra["osc"] = oscillator_ssb'),
    m("noise-osc-lowpassed", N, "swapped transfer",
      "oscillator_ssb(f, isf, device) * high_pass", "oscillator_ssb(f, isf, device) * through"),
    m("noise-high-pass-sign", N, "flipped sign",
      "high_pass = np.abs(1 / (1 + gain)) ** 2", "high_pass = np.abs(1 / (1 - gain)) ** 2"),
    m("noise-filter-3db", N, "factor 2",
      "np.asarray(filter_vctrl) * (kvco / f) ** 2", "2 * np.asarray(filter_vctrl) * (kvco / f) ** 2"),
    m("noise-pump-half-gain", N, "factor 2",
      "(2 * np.pi / icp) ** 2", "(np.pi / icp) ** 2"),
    m("noise-reference-3db", N, "factor 2",
      '"reference"] = 2 * 10 ** (REFERENCE_DBC / 10)', '"reference"] = 10 ** (REFERENCE_DBC / 10)'),
    m("noise-gate-up-twice", N, "swapped argument",
      "for tau in (on_time_up, on_time_down))", "for tau in (on_time_up, on_time_up))"),
    m("noise-gate-sign", N, "flipped sign",
      "np.maximum(on - off, 0.0)", "np.maximum(off - on, 0.0)"),
    m("noise-gate-sinc-width", N, "factor 2",
      "np.sinc(harmonics * tau / period)", "np.sinc(harmonics * tau / (2 * period))"),
    m("noise-integrate-double", N, "factor 2",
      "return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))",
      "return float(np.sum((y[1:] + y[:-1]) * np.diff(x)))"),
    m("noise-jitter-pi", N, "factor 2",
      "/ (2 * np.pi * f_out)", "/ (np.pi * f_out)"),
    m("noise-grid-reversed", N, "swapped edge",
      "np.logspace(np.log10(band[0]), np.log10(band[1]), points)",
      "np.logspace(np.log10(band[1]), np.log10(band[0]), points)"),
    m("noise-floor-min", N, "min and max swapped",
      "floor = max(values.max() * 1e-30, 1e-300)", "floor = min(values.max() * 1e-30, 1e-300)"),

    # ---- fractional spurs
    m("spur-level-3db", S, "factor 2",
      "dbc = 10 * np.log10(level / 4)", "dbc = 10 * np.log10(level / 2)"),
    m("spur-worst-argmin", S, "min and max swapped",
      "worst = int(np.argmax(levels))", "worst = int(np.argmin(levels))"),
    m("spur-largest-tone-smallest", S, "min and max swapped",
      "if best is None or dbc > best[0]:", "if best is None or dbc < best[0]:"),
    m("spur-amplitude-half", S, "factor 2",
      "amplitude = 2 * np.abs(", "amplitude = np.abs("),
    m("spur-enbw-double", S, "factor 2",
      "enbw = size * np.sum(window ** 2)", "enbw = 2 * size * np.sum(window ** 2)"),
    m("spur-tone-power-times-enbw", S, "swapped argument order",
      "return np.sum(power[max(k - 3, 0):k + 4]) / enbw",
      "return np.sum(power[max(k - 3, 0):k + 4]) * enbw"),
    m("spur-margin-inverted", S, "flipped comparison",
      "power[k] < np.median(neighbours) * 10", "power[k] > np.median(neighbours) * 10"),
    m("spur-halves-inverted", S, "flipped comparison",
      "abs(10 * np.log10(s / level)) <= 3", "abs(10 * np.log10(s / level)) >= 3"),
    m("spur-no-tone-min", S, "min and max swapped",
      "return 10 * np.log10(power[skip:].max() / 4), None",
      "return 10 * np.log10(power[skip:].min() / 4), None"),
    m("spur-start-phase-sign", S, "flipped sign",
      'theta = moduli[0] - field("f0") * offset', 'theta = moduli[0] + field("f0") * offset'),
    m("spur-ideal-clock-sign", S, "flipped sign",
      'steps = np.cumsum(whole - field("frac")', 'steps = np.cumsum(-whole + field("frac")'),
    m("spur-pump-up-down", S, "swapped argument order",
      'stepping.Pump(field("up"), field("down"),', 'stepping.Pump(field("down"), field("up"),'),
    m("spur-oscillator-sign", S, "flipped sign",
      'field("f0") - field("kvco") * field("v0")', 'field("f0") + field("kvco") * field("v0")'),
    m("spur-window-sign", S, "flipped sign",
      "a[0] - a[1] * np.cos(x)", "a[0] + a[1] * np.cos(x)"),
    m("spur-detrend-sign", S, "flipped sign",
      "centred = phase - np.polyval", "centred = phase + np.polyval"),
    m("spur-halves-enbw", S, "swapped argument",
      "max(centre - 1, 0), e)", "max(centre - 1, 0), enbw)"),
    m("spur-halves-bin", S, "swapped argument order",
      "centre = int(round(k * half / phase.size))", "centre = int(round(k * phase.size / half))"),

    # ---- relock and settling
    m("relock-worst-min", R, "min and max swapped",
      "return max(times.values()), times", "return min(times.values()), times"),
    m("relock-restore-one-sign", R, "flipped sign",
      "itertools.product((RESTORE_ERROR, -RESTORE_ERROR),",
      "itertools.product((RESTORE_ERROR, RESTORE_ERROR),"),
    m("relock-start-sign", R, "flipped sign",
      'volts[index, column] = vlock + (error', 'volts[index, column] = vlock - (error'),
    m("relock-restart-sign", R, "flipped sign",
      "phase[index] = offset + restart", "phase[index] = offset - restart"),
    m("relock-droop-half", R, "factor 2",
      "droop = leak * standby / total", "droop = leak * standby / (2 * total)"),
    m("relock-droop-sign", R, "flipped sign",
      "droop = leak * standby / total", "droop = -leak * standby / total"),
    m("relock-ppm-ratio", R, "swapped argument order",
      "ppm = np.diff(theta - baseline) / ratio * 1e6", "ppm = np.diff(theta - baseline) * ratio * 1e6"),
    m("relock-first-outside", R, "first in place of last",
      "else (bad[-1] + 2) * period", "else (bad[0] + 2) * period"),
    m("relock-both-outside", R, "either and both swapped",
      "> PHASE_WINDOW) | (np.abs", "> PHASE_WINDOW) & (np.abs"),
    m("relock-final-window-start", R, "swapped edge",
      "phase_final = phase[-FINAL_CYCLES:].mean()", "phase_final = phase[:FINAL_CYCLES].mean()"),
    m("relock-baseline-swapped", R, "swapped argument order",
      'relock_time(result["theta"][:, index], result["theta"][:, 0],',
      'relock_time(result["theta"][:, 0], result["theta"][:, index],'),
    m("relock-ratio-max", R, "mean and max swapped",
      "ratio = float(np.mean(moduli))", "ratio = float(np.max(moduli))"),
    m("settle-lead-max", R, "min and max swapped",
      "lead = min(phase_error, 0.0) - 0.5e-9", "lead = max(phase_error, 0.0) - 0.5e-9"),
    m("settle-phase-sign", R, "flipped sign",
      "* (phase_error - lead)])", "* (lead - phase_error)])"),
    m("settle-pump-up-down", R, "swapped argument order",
      "pump = stepping.Pump(up, down, bleed, overlap)\n    loop = stepping.Loop(filt, oscillator, pump, 1 / f_ref, 1)",
      "pump = stepping.Pump(down, up, bleed, overlap)\n    loop = stepping.Loop(filt, oscillator, pump, 1 / f_ref, 1)"),
    m("relock-pump-up-down", R, "swapped argument order",
      "pump = stepping.Pump(up, down, bleed, overlap)\n    loop = stepping.Loop(filt, oscillator, pump, period, runs)",
      "pump = stepping.Pump(down, up, bleed, overlap)\n    loop = stepping.Loop(filt, oscillator, pump, period, runs)"),

    # ---- model bench
    m("bench-bw-min-max", B, "min and max swapped",
      'figures["bw_min_mhz"] = min(widths)', 'figures["bw_min_mhz"] = max(widths)'),
    m("bench-bw-max-min", B, "min and max swapped",
      'figures["bw_max_mhz"] = max(widths)', 'figures["bw_max_mhz"] = min(widths)'),
    m("bench-peaking-min", B, "min and max swapped",
      'figures["peaking_db"] = max(peaks)', 'figures["peaking_db"] = min(peaks)'),
    m("bench-bw-last", B, "last in place of worst",
      'figures["bw_min_mhz"] = min(widths)', 'figures["bw_min_mhz"] = widths[-1]'),
    m("bench-peaking-first", B, "first in place of worst",
      'figures["peaking_db"] = max(peaks)', 'figures["peaking_db"] = peaks[0]'),
    m("bench-relock-case-min", B, "min and max swapped",
      "case = max(times, key=times.get)", "case = min(times, key=times.get)"),
    m("bench-relock-case-fields", B, "swapped argument order",
      'figures["relock_restore_mv"] = case[0] * 1e3', 'figures["relock_restore_mv"] = case[1] * 1e3'),
    m("bench-icp-double", B, "factor 2",
      "icp = 0.5 * (up + down)", "icp = up + down"),
    m("bench-gain-icp-double", B, "factor 2",
      "gain_icp = 0.5 * (up_r + down_r)", "gain_icp = up_r + down_r"),
    m("bench-mismatch-sign", B, "flipped sign",
      '"mismatch_pct": 100 * (up - down) / icp', '"mismatch_pct": 100 * (down - up) / icp'),
    m("bench-pump-up-sign", B, "swapped argument order",
      'up = static["up"] - static["idle"]', 'up = static["idle"] - static["up"]'),
    m("bench-pump-down-sign", B, "swapped argument order",
      'down = static["idle"] - static["down"]', 'down = static["down"] - static["idle"]'),
    m("bench-overlap-max", B, "mean and max swapped",
      "overlap = float(np.mean(widths))", "overlap = float(np.max(widths))"),
    m("bench-overlap-edges", B, "swapped edge",
      'rises = measure.crossings(wave["time"], wave["dn"], level, "rise")',
      'rises = measure.crossings(wave["time"], wave["dn"], level, "fall")'),
    m("bench-spur-at-first", B, "first in place of worst",
      'figures["frac_spur_at"] = cases[index]["n_int"]', 'figures["frac_spur_at"] = cases[0]["n_int"]'),
    m("bench-spur-pump-swapped", B, "swapped argument order",
      "cases.append(dict(n_int=n_int, frac=word, v0=v, f0=np.polyval(coefficients, v),\n"
      "                          kvco=np.polyval(np.polyder(coefficients), v),\n"
      "                          up=up_r, down=down_r,",
      "cases.append(dict(n_int=n_int, frac=word, v0=v, f0=np.polyval(coefficients, v),\n"
      "                          kvco=np.polyval(np.polyder(coefficients), v),\n"
      "                          up=down_r, down=up_r,"),
    m("bench-noise-on-times-swapped", B, "swapped argument order",
      'offset + state["overlap"],\n                                            state["overlap"], period)',
      'state["overlap"],\n                                            offset + state["overlap"], period)'),
    m("bench-noise-offset-up-down", B, "swapped argument order",
      'stepping.Pump(state["up"], state["down"], state["bleed"],',
      'stepping.Pump(state["down"], state["up"], state["bleed"],'),
    m("bench-pn-twenty-log", B, "factor 2",
      'figures["pn_1mhz_dbc"] = float(10 * np.log10', 'figures["pn_1mhz_dbc"] = float(20 * np.log10'),
    m("bench-spur-ratio-edge", B, "swapped edge",
      "n_int = N_INT if N_INT + fraction <= RATIO_RANGE[1] else N_INT - 1",
      "n_int = N_INT if N_INT + fraction <= RATIO_RANGE[0] else N_INT - 1"),
    m("bench-pump-range-edges", B, "swapped edge",
      "if not (self.volts[0] <= vctrl <= self.volts[-1]):",
      "if not (self.volts[-1] <= vctrl <= self.volts[0]):"),
    m("bench-kvco-min-max", B, "min and max swapped",
      'figures["kvco_min_mhzv"] = min(kvcos)', 'figures["kvco_min_mhzv"] = max(kvcos)'),

    # ---- measurements
    m("measure-crossing-edges", M, "swapped edge",
      'if edge == "rise":\n        index = np.flatnonzero(~above[:-1] & above[1:])',
      'if edge == "rise":\n        index = np.flatnonzero(above[:-1] & ~above[1:])'),
    m("measure-crossing-sign", M, "flipped sign",
      "return t0 + (level - v0) * (t1 - t0) / (v1 - v0)",
      "return t0 - (level - v0) * (t1 - t0) / (v1 - v0)"),
    m("measure-frequency-start", M, "swapped edge",
      'edges = _edges("rising crossings after start", edges[edges >= start], 2)\n'
      '    return (edges.size - 1)',
      'edges = _edges("rising crossings after start", edges[edges <= start], 2)\n'
      '    return (edges.size - 1)'),
    m("measure-frequency-half", M, "factor 2",
      "return (edges.size - 1) / (edges[-1] - edges[0])",
      "return (edges.size - 1) / (2 * (edges[-1] - edges[0]))"),
    m("measure-trapezoid-sixth", M, "factor 2",
      "np.sum(steps) / 12)", "np.sum(steps) / 6)"),
    m("measure-count-side", M, "swapped edge",
      'index = np.searchsorted(fin_edges, fout_edges, side="right")',
      'index = np.searchsorted(fin_edges, fout_edges, side="left")'),
    m("measure-ref-spur-2fref", M, "factor 2",
      "kvco_hz_per_v * amplitude / (2.0 * f_ref))", "kvco_hz_per_v * amplitude / f_ref)"),
    m("measure-ref-spur-detrend-sign", M, "flipped sign",
      "ripple = ripple - (slope * grid + offset)", "ripple = ripple + (slope * grid + offset)"),
    m("measure-ref-spur-amplitude-half", M, "factor 2",
      "amplitude = 2.0 * abs(np.dot(ripple, phasor))", "amplitude = abs(np.dot(ripple, phasor))"),
    m("measure-nearest-swapped", M, "swapped argument order",
      "later - ref_edges, index - 1, index)", "later - ref_edges, index, index - 1)"),
    m("measure-lock-phase-sign", M, "flipped sign",
      "phase = div_edges[index] - ref_edges", "phase = ref_edges - div_edges[index]"),
    m("measure-lock-ppm-sign", M, "flipped sign",
      "frequency_error_ppm = float(-slope * 1e6)", "frequency_error_ppm = float(slope * 1e6)"),
    m("measure-lock-spread-min", M, "min and max swapped",
      "spread = float(np.max(np.abs(phase - mean)))", "spread = float(np.min(np.abs(phase - mean)))"),
    m("measure-lock-half-period", M, "factor 2",
      "half_period = 0.5 * (ref_edges[-1]", "half_period = 1.0 * (ref_edges[-1]"),
    m("measure-lock-offset-inverted", M, "swapped argument order",
      "return bleed_a * period_s / pump_a", "return pump_a * period_s / bleed_a"),
    m("measure-pair-window", M, "factor 2",
      "low = ref_edges - period_s / 2\n    high = ref_edges + period_s / 2\n    inside",
      "low = ref_edges - period_s\n    high = ref_edges + period_s / 2\n    inside"),
    m("measure-charge-double", M, "factor 2",
      "np.cumsum(0.5 * (current[1:] + current[:-1])", "np.cumsum((current[1:] + current[:-1])"),
    m("measure-charge-sign", M, "swapped argument order",
      "return np.interp(high, t, cumulative) - np.interp(low, t, cumulative)",
      "return np.interp(low, t, cumulative) - np.interp(high, t, cumulative)"),
    m("measure-correction-up-down", M, "swapped argument order",
      "current = np.where(error > 0, pump_up_a, pump_down_a)",
      "current = np.where(error > 0, pump_down_a, pump_up_a)"),
    m("measure-correction-bound", M, "swapped bound",
      "(ratio < (1 - slack) / factor)", "(ratio < (1 - slack) * factor)"),
    m("measure-correction-floor", M, "flipped comparison",
      "judged = np.abs(error) > error_floor_s", "judged = np.abs(error) < error_floor_s"),
    m("measure-correction-offset-sign", M, "flipped sign",
      "error = phase - lock_offset_s", "error = phase + lock_offset_s"),
    m("measure-overlap-order", M, "swapped order",
      "key=lambda b: centre[b], reverse=True)", "key=lambda b: centre[b], reverse=False)"),
    m("measure-overlap-sign", M, "flipped sign",
      "(f_high[lower] - f_low[upper]) / step", "(f_low[upper] - f_high[lower]) / step"),
    m("measure-wrdata-columns", M, "swapped edge",
      "values = data[:, 1::2]", "values = data[:, 0::2]"),
]


# ------------------------------------------------------------------------------
# Copy, mutate, test
# ------------------------------------------------------------------------------

def copy_tree(target, commit=None):
    if commit:
        archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit],
                                 check=True, capture_output=True).stdout
        with tarfile.open(fileobj=BytesIO(archive)) as tar:
            tar.extractall(target)
        return
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z", "--cached", "--others",
                             "--exclude-standard"], check=True, capture_output=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            destination = Path(target) / name
            destination.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, destination)


def first_failure(output):
    for line in output.splitlines():
        if line.startswith("FAILED ") or line.startswith("ERROR "):
            return line.split()[1].split(" - ")[0]
    return "pytest failed"


def run_row(tree, mutation):
    path = Path(tree) / mutation.path
    text = path.read_text()
    found = text.count(mutation.old)
    if found != 1:
        return "n/a", f"text found {found} times"
    try:
        path.write_text(text.replace(mutation.old, mutation.new))
        env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
        tests = [t for t in FILES[mutation.path] if (Path(tree) / t).is_file()]
        done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-rfE",
                               "-p", "no:cacheprovider", *tests],
                              cwd=tree, env=env, capture_output=True, text=True)
    finally:
        path.write_text(text)
    if done.returncode == 0:
        return "survived", ""
    if done.returncode != 1:
        return "caught", f"pytest exit {done.returncode}"
    return "caught", first_failure(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--commit", help="run on the tree of this commit")
    parser.add_argument("--only", nargs="*", help="names of the rows to run")
    arguments = parser.parse_args()
    rows = [row for row in TABLE if not arguments.only or row.name in arguments.only]
    unknown = set(arguments.only or ()) - {row.name for row in TABLE}
    if unknown:
        raise SystemExit(f"mutations.py: no row named {', '.join(sorted(unknown))}")

    with tempfile.TemporaryDirectory(prefix="olovar-mutations-") as tree:
        copy_tree(tree, arguments.commit)
        clean = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                                *sorted({t for r in rows for t in FILES[r.path]
                                         if (Path(tree) / t).is_file()})],
                               cwd=tree, capture_output=True, text=True,
                               env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
        if clean.returncode != 0:
            print(clean.stdout[-3000:])
            raise SystemExit("mutations.py: the unmutated copy fails its tests")
        counts = {"caught": 0, "survived": 0, "n/a": 0}
        for row in rows:
            result, detail = run_row(tree, row)
            counts[result] += 1
            print(f"{result:9s} {row.name:32s} {row.kind:24s} {detail}", flush=True)
    applied = counts["caught"] + counts["survived"]
    print(f"rows {len(rows)}, applied {applied}, caught {counts['caught']}, "
          f"survived {counts['survived']}, not applicable {counts['n/a']}")
    # an older commit may lack some texts, the working tree must hold every one
    if counts["n/a"] and not arguments.commit:
        print("mutations.py: the table names texts that the tree no longer holds",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
