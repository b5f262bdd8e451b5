#!/usr/bin/env python3
# ==============================================================================
# draw.py                        datasheet plots from bench run folders
# ==============================================================================
"""Draw the datasheet's plots from the run folders that signoff leaves.

    python3 doc/plots/draw.py tuning VCO_FULL_RUN_FOLDER OUT.png
    python3 doc/plots/draw.py lock LOOP_RUN_FOLDER OUT.png
    python3 doc/plots/draw.py noise MODEL_RUN_FOLDER OUT.png

Every plot names the run folder that it was drawn from.
"""

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure import crossings, frequency, load_wrdata, vco_post  # noqa: E402


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def tuning_points(folder):
    """{(band, group): [(vctrl, f_hz), ...]} from the vco bench's point files."""
    points = {}
    pattern = re.compile(r"pt_b(\d+)_g(\d+)_v([0-9.]+)\.txt$")
    for path in sorted(glob.glob(os.path.join(folder, "pt_b*_g*_v*.txt"))):
        found = pattern.search(path)
        if not found:
            continue
        band, group, vctrl = int(found.group(1)), int(found.group(2)), float(found.group(3))
        data = load_wrdata(path, ["outp", "outn", "idd"])
        t = data["time"]
        f = frequency(t, data["outp"] - data["outn"], 0.0, start=0.5 * (t[0] + t[-1]))
        points.setdefault((band, group), []).append((vctrl, f))
    if not points:
        raise ValueError(f"no oscillator points in {folder}")

    # the sign-off bench's folder holds only the band ends
    for band in vco_post.RANGE_BANDS:
        volts = sorted(v for v, _ in points.get((band, 0), []))
        if not set(vco_post.CURVE_POINTS) <= set(volts):
            raise ValueError(f"{folder}: band {band} has group 0 points at {volts} V, "
                             f"not the full sweep's {list(vco_post.CURVE_POINTS)}")
    return {key: sorted(value) for key, value in points.items()}


def plot_tuning(folder, output, title):
    plt = _pyplot()
    points = tuning_points(folder)
    figure, axis = plt.subplots(figsize=(7.2, 4.6), dpi=90)
    for (band, group), curve in sorted(points.items()):
        volts, hertz = zip(*curve)
        style = "-" if group == 0 else ":"
        axis.plot(volts, np.array(hertz) / 1e9, style, marker=".", linewidth=1,
                  color=plt.cm.viridis(band / 15), label=f"band {band}" if group == 0 else None)
    axis.axhspan(2.92, 3.06, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def plot_lock(folder, output, title):
    plt = _pyplot()
    wave = load_wrdata(os.path.join(folder, "settle", "settle.txt"),
                       ["ref", "div", "vctrl", "eps", "modulus"])
    level = 0.5 * (wave["ref"].max() + wave["ref"].min())
    ref_edges = crossings(wave["time"], wave["ref"], level, "rise")
    div_edges = crossings(wave["time"], wave["div"], level, "rise")
    phase = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] - edge for edge in ref_edges])
    mean = np.convolve(phase, np.ones(16) / 16, mode="valid")
    centres = ref_edges[8:8 + mean.size]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=90, sharex=True)
    upper.plot(ref_edges * 1e6, phase * 1e9, ".", markersize=1.5, color="0.6", label="each cycle")
    upper.plot(centres * 1e6, mean * 1e9, "-", linewidth=1, color="C0", label="16-cycle mean")
    upper.set_ylabel("divider - reference (ns)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.plot(wave["time"] * 1e6, wave["vctrl"], linewidth=0.6, color="C1")
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


# ------------------------------------------------------------------------------
# Phase noise by source
# ------------------------------------------------------------------------------

NOISE_LABELS = {"osc": "oscillator", "filter": "filter and well resistors", "pump": "pump",
                "reference": "reference, -150 dBc/Hz", "mash": "modulator"}


def noise(folder, output, title):
    """Single-sideband phase noise of each source at the output, from the
    spectra that the model bench writes."""
    plt = _pyplot()
    path = os.path.join(folder, "noise_spectra.txt")
    if not os.path.isfile(path):
        raise ValueError(f"{path} not found")
    with open(path) as handle:
        header = handle.readline().lstrip("#").split()
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(header) or header[0] != "f":
        raise ValueError(f"{path} is garbled")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinite values")
    columns = dict(zip(header, data.T))
    f = columns.pop("f")
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    for name, values in columns.items():
        style = dict(color="black", linewidth=1.6) if name == "total" else dict(linewidth=1)
        label = "total" if name == "total" else NOISE_LABELS.get(name, name)
        axis.semilogx(f, 10 * np.log10(np.maximum(values / 2, 1e-30)), label=label, **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_ylim(-180, -80)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["tuning", "lock", "noise"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--title", default=None)
    arguments = parser.parse_args()
    if not os.path.isdir(arguments.folder):
        raise SystemExit(f"draw.py: {arguments.folder} is not a folder")
    title = arguments.title or arguments.folder
    if arguments.kind == "tuning":
        plot_tuning(arguments.folder, arguments.output, title)
    elif arguments.kind == "noise":
        noise(arguments.folder, arguments.output, title)
    else:
        plot_lock(arguments.folder, arguments.output, title)


if __name__ == "__main__":
    main()
