# ==============================================================================
# test_mash.py                   MASH 1-1 RTL against the Python reference
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import mash

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

CYCLES = 4096
LONG_CYCLES = 65536

# (n_int, frac): the jitter and lock point, the top of the range, the bottom
# of the range, the smallest fraction, the largest fraction and an integer
CASES = [
    (30, 0x801000),
    (30, 0x99999A),
    (29, 0x333333),
    (29, 0x000001),
    (30, 0xFFFFFF),
    (29, 0x000000),
]


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def compile_bench(rtl_folder, work):
    binary = work / "mash11_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(binary),
         str(rtl_folder / "mash11.sv"), str(ROOT / "tb" / "mash11_tb.sv")],
        check=True, capture_output=True, text=True)
    return binary


def run_bench(binary, n_int, frac, cycles):
    output = binary.parent / f"moduli_{n_int}_{frac:06x}_{cycles}.txt"
    subprocess.run(
        ["vvp", "-n", str(binary), f"+n_int={n_int}", f"+frac={frac}",
         f"+cycles={cycles}", f"+out={output}"],
        check=True, capture_output=True, text=True)
    values = np.array([int(line) for line in output.read_text().split()])
    if values.size != cycles:
        raise AssertionError(f"bench wrote {values.size} moduli, {cycles} asked")
    return values


def mismatches(binary, cycles=CYCLES, long_cycles=LONG_CYCLES):
    failed = []
    for index, (n_int, frac) in enumerate(CASES):
        length = long_cycles if index == 0 else cycles
        rtl = run_bench(binary, n_int, frac, length)
        reference = mash.moduli(n_int, frac, length)
        if not np.array_equal(rtl, reference):
            first = int(np.flatnonzero(rtl != reference)[0])
            failed.append((n_int, frac, first))
    return failed


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(ROOT / "rtl", tmp_path_factory.mktemp("mash11"))


# ------------------------------------------------------------------------------
# RTL against the reference
# ------------------------------------------------------------------------------

def test_rtl_matches_reference(bench):
    assert mismatches(bench) == []


@pytest.mark.parametrize("n_int, frac", CASES)
def test_mean_is_the_fraction(bench, n_int, frac):
    offset = run_bench(bench, n_int, frac, CYCLES) - n_int
    error = abs(offset.mean() - frac / mash.FULL_SCALE)
    assert error <= 2 / CYCLES + 1 / mash.FULL_SCALE


@pytest.mark.parametrize("n_int, frac", CASES)
def test_offset_stays_within_minus_one_to_two(bench, n_int, frac):
    offset = run_bench(bench, n_int, frac, CYCLES) - n_int
    assert offset.min() >= -1 and offset.max() <= 2


@pytest.mark.parametrize("ratio", [30.5 + 2**-12, 30.6])
def test_short_runs_cross_31_32(ratio):
    n_int, frac = mash.fraction_word(ratio)
    first = mash.moduli(n_int, frac, 100)
    assert 32 in first and first.min() >= 29 and first.max() <= 32


def test_fraction_word():
    assert mash.fraction_word(30.5 + 2**-12) == (30, 0x801000)
    assert mash.fraction_word(29.2) == (29, 0x333333)
    assert mash.fraction_word(30 - 2**-26) == (30, 0)


def shaping_slope(offset, segment=4096, top=0.03):
    """Slope of the error's power spectrum against frequency, in decades
    per decade, fitted from 2/segment to top of the clock rate (Welch
    average of Hann-windowed halves)."""
    offset = np.asarray(offset, dtype=float)
    if offset.size < 2 * segment:
        raise ValueError(f"{offset.size} samples, at least {2 * segment} needed")
    window = np.hanning(segment)
    spectra = []
    for start in range(0, offset.size - segment + 1, segment // 2):
        piece = offset[start:start + segment]
        spectra.append(np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2)
    power = np.mean(spectra, axis=0)
    frequency = np.arange(power.size) / segment
    band = (frequency >= 2 / segment) & (frequency <= top)
    return np.polyfit(np.log10(frequency[band]), np.log10(power[band]), 1)[0]


@pytest.mark.parametrize("order, expected", [(0, 0.0), (1, 2.0), (2, 4.0)])
def test_shaping_slope_known_answers(order, expected):
    noise = np.random.default_rng(7).standard_normal(LONG_CYCLES + order)
    shaped = np.diff(noise, n=order) if order else noise[:LONG_CYCLES]
    assert shaping_slope(shaped) == pytest.approx(expected, abs=0.3)


def test_shaping_slope_needs_enough_samples():
    with pytest.raises(ValueError, match="at least"):
        shaping_slope(np.zeros(100))


def test_reference_shapes_at_40_db_per_decade():
    n_int, frac = mash.fraction_word(30.5 + 2**-12)
    offset = mash.offsets(frac, LONG_CYCLES) - frac / mash.FULL_SCALE
    assert shaping_slope(offset) == pytest.approx(4.0, abs=0.4)


def test_rtl_shapes_at_40_db_per_decade(bench):
    n_int, frac = mash.fraction_word(30.5 + 2**-12)
    offset = run_bench(bench, n_int, frac, LONG_CYCLES) - n_int - frac / mash.FULL_SCALE
    assert shaping_slope(offset) == pytest.approx(4.0, abs=0.4)


def test_reference_shapes_its_error():
    n_int, frac = mash.fraction_word(30.5 + 2**-12)
    offset = mash.offsets(frac, LONG_CYCLES) - frac / mash.FULL_SCALE
    spectrum = np.abs(np.fft.rfft(offset * np.hanning(offset.size))) ** 2
    low = spectrum[1:offset.size // 64].mean()
    high = spectrum[offset.size // 4:].mean()
    assert high > 1e3 * low


def test_reference_rejects_bad_words():
    with pytest.raises(ValueError):
        mash.moduli(64, 0, 10)
    with pytest.raises(ValueError):
        mash.offsets(1 << 24, 10)
    with pytest.raises(ValueError):
        mash.offsets(0, 10, seed=0)


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("patch", ["mash_wrong_seed.patch", "mash_swapped_carry.patch"])
def test_planted_fault_fails_the_comparison(tmp_path, patch):
    text = (FAULTS / patch).read_text()
    assert text.startswith("Deliberate test bug")

    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / patch)],
                   check=True, capture_output=True, text=True)
    assert (copy / "rtl" / "mash11.sv").read_text() != (ROOT / "rtl" / "mash11.sv").read_text()

    binary = compile_bench(copy / "rtl", tmp_path)
    assert mismatches(binary) != []


def test_bench_stops_on_a_missing_plusarg(bench):
    result = subprocess.run(["vvp", "-n", str(bench), "+n_int=30", "+frac=0", "+cycles=8"],
                            capture_output=True, text=True)
    assert "plusarg +out missing" in result.stdout + result.stderr
