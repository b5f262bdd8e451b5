# ==============================================================================
# test_bench_posts.py            known-answer tests of the bench post scripts
# ==============================================================================

import math

import numpy as np
import pytest

from measure import vco_post


def write_pairs(path, t, *columns):
    np.savetxt(path, np.column_stack([c for column in columns for c in (t, column)]),
               fmt="%.12e")


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# ------------------------------------------------------------------------------
# Oscillator: one transient point
# ------------------------------------------------------------------------------

def oscillator(frequency, amplitude=0.3, vcm=0.95, idd=6.2e-3, chirp=0.0,
               cycles=40, steps=20):
    """Differential sine whose frequency moves by chirp over the window."""
    t = np.arange(cycles * steps + 1) / (frequency * steps)
    window = t[-1]
    centre = 0.5 * window
    phase = 2 * np.pi * frequency * (t + chirp * (t - centre) ** 2 / (2 * window))
    outp = vcm + amplitude * np.sin(phase + 0.4)
    outn = vcm - amplitude * np.sin(phase + 0.4)
    current = idd + 1e-4 * np.sin(2 * phase)
    return t, outp, outn, current


def write_point(folder, band, group, vctrl, **shape):
    write_pairs(folder / f"pt_b{band}_g{group}_v{vctrl}.txt", *oscillator(**shape))


def test_point_known_values(tmp_path):
    write_point(tmp_path, 5, 2, 0.9, frequency=3.05e9)
    result = vco_post.point(tmp_path, 5, 2, 0.9)
    assert result["f"] == pytest.approx(3.05e9, rel=1e-5, abs=0)
    assert result["swing"] == pytest.approx(0.6, rel=0.02, abs=0)
    assert result["vcm"] == pytest.approx(0.95, abs=1e-3)
    assert result["idd"] == pytest.approx(6.2e-3, rel=1e-3, abs=0)


# The halves of the window may differ by 0.2 %; the chirp moves them by chirp / 2.
@pytest.mark.parametrize("chirp, settled", [(0.0028, True), (-0.0028, True),
                                            (0.006, False), (-0.006, False)])
def test_point_settling_limit(tmp_path, chirp, settled):
    write_point(tmp_path, 0, 0, 0.4, frequency=3.05e9, chirp=chirp)
    if settled:
        assert vco_post.point(tmp_path, 0, 0, 0.4)["f"] == pytest.approx(3.05e9, rel=1e-3, abs=0)
    else:
        with pytest.raises(ValueError, match="inside the window"):
            vco_post.point(tmp_path, 0, 0, 0.4)


def test_point_rejects_a_dead_oscillator(tmp_path):
    write_point(tmp_path, 0, 0, 0.4, frequency=3.05e9, amplitude=0.08)
    with pytest.raises(ValueError, match="not oscillating"):
        vco_post.point(tmp_path, 0, 0, 0.4)
    write_point(tmp_path, 0, 0, 1.3, frequency=3.05e9, amplitude=0.12)
    assert vco_post.point(tmp_path, 0, 0, 1.3)["swing"] == pytest.approx(0.24, rel=0.02, abs=0)


def test_point_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        vco_post.point(tmp_path, 3, 1, 0.5)
    path = tmp_path / "pt_b3_g1_v0.5.txt"
    path.write_text(" 0.0 0.9 0.0 0.9\n 1.0 0.9 1.0 0.9\n")
    with pytest.raises(ValueError, match="columns do not fit"):
        vco_post.point(tmp_path, 3, 1, 0.5)


# ------------------------------------------------------------------------------
# Oscillator: continuous range
# ------------------------------------------------------------------------------

def bands(centres, half_width=27e6):
    centres = np.asarray(centres, dtype=float)
    return centres - half_width, centres + half_width


def test_covered_range_without_gaps():
    f_low, f_high = bands(3.4e9 - 30e6 * np.arange(16))
    bottom, top = vco_post.covered_range(f_low, f_high, 2.99e9)
    assert (bottom, top) == (pytest.approx(2.923e9, rel=1e-6, abs=0), pytest.approx(3.427e9, rel=1e-6, abs=0))
    order = np.random.default_rng(5).permutation(16)
    assert vco_post.covered_range(f_low[order], f_high[order], 2.99e9) == (bottom, top)


# Bands 54 MHz wide, 30 MHz apart, with a 70 MHz step between bands 7 and 8
# that leaves a gap from 3.147 to 3.163 GHz.
GAPPED = np.concatenate([3.4e9 - 30e6 * np.arange(8), 3.12e9 - 30e6 * np.arange(8)])


@pytest.mark.parametrize("target, expected", [
    (3.30e9, (3.163e9, 3.427e9)),
    (3.00e9, (2.883e9, 3.147e9)),
    (3.163e9, (3.163e9, 3.427e9)),
    (3.147e9, (2.883e9, 3.147e9)),
])
def test_covered_range_picks_the_run_holding_target(target, expected):
    f_low, f_high = bands(GAPPED)
    assert vco_post.covered_range(f_low, f_high, target) == pytest.approx(expected, rel=1e-6, abs=0)
    assert vco_post.covered_range(f_low[::-1], f_high[::-1], target) == pytest.approx(expected, rel=1e-6, abs=0)


# The wider run lies above the gap in the first case and below it in the second.
@pytest.mark.parametrize("centres, gap, expected", [
    (np.concatenate([3.4e9 - 30e6 * np.arange(10), 3.06e9 - 30e6 * np.arange(6)]),
     3.095e9, (3.103e9, 3.427e9)),
    (np.concatenate([3.4e9 - 30e6 * np.arange(6), 3.18e9 - 30e6 * np.arange(10)]),
     3.215e9, (2.883e9, 3.207e9)),
])
def test_covered_range_outside_every_run_takes_the_widest(centres, gap, expected):
    f_low, f_high = bands(centres)
    for target in (gap, 2.5e9, 3.6e9):
        assert vco_post.covered_range(f_low, f_high, target) == pytest.approx(expected, rel=1e-6, abs=0)
        assert vco_post.covered_range(f_low[::-1], f_high[::-1], target) == pytest.approx(expected, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Oscillator: start-up gain and load on vctrl
# ------------------------------------------------------------------------------

AC_GRID = np.linspace(2.4e9, 3.6e9, 401)


def write_ac(folder, resonance, grid=AC_GRID, active_grid=None):
    """Tank conductance that rises with frequency and a core that cancels
    more of it higher up, so a wrong row gives another gain."""
    ratio = grid / resonance
    impedance = 300.0 / np.sqrt(1 + 100 * (ratio - 1 / ratio) ** 2)
    g_passive = 8e-3 * (grid / 3e9) ** 2
    write_pairs(folder / "ac_off.txt", grid, impedance, g_passive)
    active_grid = grid if active_grid is None else active_grid
    g_active = -2.4e-2 * (active_grid / 3e9) ** 3
    np.savetxt(folder / "ac_on.txt", np.column_stack([active_grid, g_active]), fmt="%.12e")


@pytest.mark.parametrize("resonance", [2.7e9, 3.3e9])
def test_startup_gain_at_the_tank_peak(tmp_path, resonance):
    write_ac(tmp_path, resonance)
    gain, found = vco_post.startup_gain(tmp_path)
    scale = resonance / 3e9
    expected = (8e-3 * scale ** 2 + 2.4e-2 * scale ** 3) / (8e-3 * scale ** 2)
    assert found == pytest.approx(resonance, rel=1e-6, abs=0)
    assert gain == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("resonance", [2.2e9, 3.9e9])
def test_startup_gain_rejects_a_resonance_off_the_sweep(tmp_path, resonance):
    write_ac(tmp_path, resonance)
    with pytest.raises(ValueError, match="outside the ac sweep"):
        vco_post.startup_gain(tmp_path)


def test_startup_gain_missing_file(tmp_path):
    write_ac(tmp_path, 3e9)
    (tmp_path / "ac_on.txt").unlink()
    with pytest.raises(OSError, match="ac_on.txt"):
        vco_post.startup_gain(tmp_path)


def test_startup_gain_rejects_sweeps_on_different_grids(tmp_path):
    write_ac(tmp_path, 2.7e9, active_grid=np.linspace(2.4e9, 3.6e9, 201))
    with pytest.raises(ValueError, match="frequenc"):
        vco_post.startup_gain(tmp_path)


def write_admittance(path, capacitance, rows=1):
    omega = 2 * math.pi * 1e6
    row = [1e6, 1.0e-3, 1e6, omega * capacitance]
    np.savetxt(path, np.array([row] * rows), fmt="%.12e")


def test_vctrl_load_known_capacitance(tmp_path):
    write_admittance(tmp_path / "vctrl_g0.txt", 2.6e-12)
    assert vco_post.vctrl_load(tmp_path, "vctrl_g0.txt") == pytest.approx(2.6e-12, rel=1e-9, abs=0)


def test_vctrl_load_reads_the_first_of_several_rows(tmp_path):
    write_admittance(tmp_path / "vctrl_g0.txt", 2.6e-12, rows=2)
    load = vco_post.vctrl_load(tmp_path, "vctrl_g0.txt")
    assert np.ndim(load) == 0 and load == pytest.approx(2.6e-12, rel=1e-9, abs=0)


def test_vctrl_load_missing_file(tmp_path):
    with pytest.raises(OSError, match="vctrl_g3.txt"):
        vco_post.vctrl_load(tmp_path, "vctrl_g3.txt")

