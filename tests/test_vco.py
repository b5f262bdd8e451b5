# ==============================================================================
# test_vco.py                    known-answer tests of the oscillator figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco_bench  # noqa: E402
from measure import vco_post  # noqa: E402


def write_pairs(path, t, *columns):
    np.savetxt(path, np.column_stack([c for column in columns for c in (t, column)]),
               fmt="%.12e")


# ------------------------------------------------------------------------------
# Synthetic points
# ------------------------------------------------------------------------------

def sine_point(folder, name, frequency, amplitude=0.5, vcm=0.5, idd=5e-3):
    t = np.arange(40 * 20 + 1) / (frequency * 20)
    phase = 2 * np.pi * frequency * t + 0.4
    outp = vcm + amplitude * np.sin(phase)
    outn = vcm - amplitude * np.sin(phase)
    write_pairs(folder / f"pt_{name}.txt", t, outp, outn, idd + 0 * t)


def tail_file(folder, name, vdd, ptail_peak, vdsat, points=200):
    t = np.linspace(0, 3e-9, points)
    ptail = ptail_peak - 0.1 + 0.1 * np.cos(2 * np.pi * 6e9 * t)
    write_pairs(folder / f"tl_{name}.txt", t, vdd + 0 * t, ptail, vdsat + 0 * t)


# ------------------------------------------------------------------------------
# Tail margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdsat", [0.2, -0.2])
def test_tail_margin_at_the_highest_tail_node(tmp_path, vdsat):
    tail_file(tmp_path, "b15_g0_v0.4", 1.8, 1.3, vdsat)
    assert vco_post.tail_margin(tmp_path, 15, 0, 0.4) == pytest.approx(0.3, abs=1e-9)


def test_tail_margin_of_a_supply_point(tmp_path):
    tail_file(tmp_path, "b8_g0_v0.85_s1.71", 1.71, 1.2, 0.25)
    assert vco_post.tail_margin(tmp_path, 8, 0, 0.85, 1.71) == pytest.approx(0.26, abs=1e-9)


def test_tail_margin_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        vco_post.tail_margin(tmp_path, 3, 1, 0.7)
    (tmp_path / "tl_b3_g1_v0.7.txt").write_text("0 1.8 0 1.2 0 0.2\n1e-12 1.8 1e-12 x 1e-12 0.2\n")
    with pytest.raises(ValueError, match="garbled"):
        vco_post.tail_margin(tmp_path, 3, 1, 0.7)


# ------------------------------------------------------------------------------
# Bands that reach the lock range
# ------------------------------------------------------------------------------

def test_lock_bands_known_answer():
    f_low = np.array([3.10, 3.05, 3.00, 2.95, 2.90, 2.85]) * 1e9
    f_high = f_low + 0.06e9
    # band 0 starts above 3.06 GHz, band 5 ends below 2.92 GHz (at 2.91)
    assert vco_post.lock_bands(f_low, f_high) == [1, 2, 3, 4]
    assert vco_post.lock_bands(f_low[::-1], f_high[::-1]) == [1, 2, 3, 4]


def test_lock_bands_touching_ends_count():
    assert vco_post.lock_bands([3.06e9, 2.86e9], [3.12e9, 2.92e9]) == [0, 1]
    assert vco_post.lock_bands([3.0601e9, 2.86e9], [3.12e9, 2.9199e9]) == []


def test_lock_bands_rejects_garbled_input():
    with pytest.raises(ValueError):
        vco_post.lock_bands([3.0e9, np.nan], [3.1e9, 3.0e9])
    with pytest.raises(ValueError):
        vco_post.lock_bands([3.0e9], [3.1e9, 3.0e9])


# ------------------------------------------------------------------------------
# Zero-swing margins and pushing
# ------------------------------------------------------------------------------

def test_zero_swing_margins_from_the_log():
    text = "Doing analysis\nzs_b8 = 3.000000e-01\n  zs_b15 = 1.200000e-01\nother = 4\n"
    assert vco_post.zero_swing_margins(text) == {8: 0.3, 15: 0.12}


@pytest.mark.parametrize("text", ["nothing here\n", "zs_b15 = nan\n", "zs_b15 = 0.1x\n"])
def test_zero_swing_margins_missing_or_garbled(text):
    with pytest.raises(ValueError):
        vco_post.zero_swing_margins(text)


def test_pushing_known_answer_and_sign():
    assert vco_post.pushing_mhz_per_v(3.00e9, 2.97e9, 1.71, 1.89) == pytest.approx(-166.667, rel=1e-5)
    assert vco_post.pushing_mhz_per_v(2.97e9, 3.00e9, 1.71, 1.89) == pytest.approx(166.667, rel=1e-5)
    with pytest.raises(ValueError):
        vco_post.pushing_mhz_per_v(3.00e9, 2.97e9, 1.89, 1.71)


# ------------------------------------------------------------------------------
# Control steps of the bench
# ------------------------------------------------------------------------------

def test_codes_band_bits_and_group_thermometer():
    steps = vco_bench.codes(13, 2, 0.7)
    values = dict(line.replace("alterparam ", "").split(" = ") for line in steps)
    assert values == {"b0": "1", "b1": "0", "b2": "1", "b3": "1",
                      "g0": "1", "g1": "1", "g2": "0", "vc": "0.7"}


def test_supply_point_restores_the_supply():
    steps = vco_bench.transient(8, 0, 0.85, 1.71, 1.8)
    assert steps.index("alterparam vsup = 1.71") < steps.index("reset")
    assert steps[-1] == "alterparam vsup = 1.8"
    assert "wrdata pt_b8_g0_v0.85_s1.71.txt v(outp) v(outn) i(vcore)" in steps


# ------------------------------------------------------------------------------
# Whole figure set
# ------------------------------------------------------------------------------

SLOPES = (60e6, 80e6, 100e6, 120e6)
CENTRES = np.concatenate([3.4e9 - 30e6 * np.arange(10), 3.09e9 - 30e6 * np.arange(6)])
VDD = 1.8
PUSH = -200e6


def synthetic_frequency(band, group, vctrl):
    return CENTRES[band] + SLOPES[group] * (vctrl - 0.85)


def write_ac(folder, prefix, gain):
    grid = np.linspace(2.2e9, 3.8e9, 401)
    ratio = grid / 3.0e9
    impedance = 300.0 / np.sqrt(1 + 100 * (ratio - 1 / ratio) ** 2)
    g_passive = 8e-3 + 0 * grid
    write_pairs(folder / f"{prefix}_off.txt", grid, impedance, g_passive)
    np.savetxt(folder / f"{prefix}_on.txt", np.column_stack([grid, (1 - gain) * g_passive]), fmt="%.12e")


def write_admittance(path, capacitance):
    omega = 2 * np.pi * 1e6
    np.savetxt(path, np.array([[1e6, 1e-3, 1e6, omega * capacitance]]), fmt="%.12e")


def write_bench(folder, low_margin_at):
    wanted = {(b, 0, v) for b in vco_post.RANGE_BANDS for v in vco_post.CURVE_POINTS}
    wanted |= {(b, g, v) for b in vco_post.GAIN_BANDS for g in vco_post.GROUPS for v in vco_post.GAIN_POINTS}
    wanted |= {(b, g, v) for b in (11, 12, 13, 14, 15) for g in vco_post.GROUPS for v in vco_post.LOCK_POINTS}
    for band, group, vctrl in wanted:
        name = vco_post.point_name(band, group, vctrl)
        sine_point(folder, name, synthetic_frequency(band, group, vctrl),
                   amplitude=0.5 + 0.01 * group, vcm=0.5 + 0.01 * group, idd=5e-3 + 1e-4 * group)
        peak = 1.5 if (band, group, vctrl) == low_margin_at else 1.2
        tail_file(folder, name, VDD, peak, 0.2)
    for sign in (-1, 1):
        supply = round(VDD * (1 + sign * vco_post.PUSH_STEP), 4)
        name = vco_post.point_name(8, 0, 0.85, supply)
        sine_point(folder, name, CENTRES[8] + PUSH * (supply - VDD))
        tail_file(folder, name, supply, 1.2 * supply / VDD, 0.2)
    write_ac(folder, "ac", 4.0)
    write_ac(folder, "ac15", 3.2)
    write_admittance(folder / "vctrl_g0.txt", 2.6e-12)
    write_admittance(folder / "vctrl_g3.txt", 3.1e-12)


# The lowest margin sits at a range point in one case and at a lock point in
# the other, so the worst is found wherever it lies.
@pytest.mark.parametrize("low_margin_at", [(15, 0, 0.4), (12, 3, 1.1)])
def test_figures_known_answers(tmp_path, low_margin_at):
    write_bench(tmp_path, low_margin_at)
    result = vco_post.figures(tmp_path, VDD, {8: 0.35, 15: 0.15})

    assert result["f_low_ghz"] == pytest.approx(2.913, abs=1e-4)
    assert result["f_high_ghz"] == pytest.approx(3.427, abs=1e-4)
    assert result["overlap_min_pct"] == pytest.approx(35.0, abs=0.1)
    assert result["f_b00_v04_ghz"] == pytest.approx(3.373, abs=1e-4)
    assert result["f_b15_v13_ghz"] == pytest.approx(2.967, abs=1e-4)
    assert result["f_b07_v070_ghz"] == pytest.approx(3.19 - 0.009, abs=1e-4)
    assert result["f_b07_v110_ghz"] == pytest.approx(3.19 + 0.015, abs=1e-4)
    assert result["lock_bands"] == 5
    for band in (11, 12, 13, 14, 15):
        for group in vco_post.GROUPS:
            assert result[f"kvco_b{band:02d}_g{group}_mhzv"] == pytest.approx(SLOPES[group] / 1e6, rel=1e-4)
    assert "kvco_b10_g0_mhzv" not in result
    for band in vco_post.GAIN_BANDS:
        for group in vco_post.GROUPS:
            assert result[f"kvco_b{band:02d}_g{group}_v0913_mhzv"] == pytest.approx(SLOPES[group] / 1e6, rel=1e-4)
    assert result["pushing_mhzv"] == pytest.approx(PUSH / 1e6, rel=1e-4)
    assert result["tail_margin_swing_v"] == pytest.approx(0.1, abs=1e-9)
    assert result["tail_margin_zero_v"] == pytest.approx(0.15, abs=1e-9)
    assert result["tail_margin_v"] == pytest.approx(0.1, abs=1e-9)
    assert result["startup_gain"] == pytest.approx(4.0, rel=1e-6)
    assert result["startup_gain_b15"] == pytest.approx(3.2, rel=1e-6)
    assert result["swing_min_v"] == pytest.approx(1.0, rel=0.02)
    assert result["swing_max_v"] == pytest.approx(1.06, rel=0.02)
    assert result["core_max_ma"] == pytest.approx(5.3, abs=1e-6)
    assert result["vctrl_load_g3_pf"] == pytest.approx(3.1, rel=1e-6)


@pytest.mark.parametrize("zero_swing, worst", [({8: 0.05, 15: 0.3}, 0.05), ({8: 0.3, 15: 0.05}, 0.05)])
def test_figures_zero_swing_worst_in_both_orders(tmp_path, zero_swing, worst):
    write_bench(tmp_path, (15, 0, 0.4))
    result = vco_post.figures(tmp_path, VDD, zero_swing)
    assert result["tail_margin_zero_v"] == pytest.approx(worst)
    assert result["tail_margin_v"] == pytest.approx(worst)


def test_figures_stop_on_a_missing_lock_point(tmp_path):
    write_bench(tmp_path, (15, 0, 0.4))
    (tmp_path / "pt_b13_g2_v1.1.txt").unlink()
    with pytest.raises(ValueError, match="pt_b13_g2_v1.1.txt not found"):
        vco_post.figures(tmp_path, VDD, {8: 0.3})
