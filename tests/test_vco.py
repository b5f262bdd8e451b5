# ==============================================================================
# test_vco.py                    known-answer tests of the oscillator figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import draw  # noqa: E402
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
    assert vco_post.pushing_mhz_per_v(3.00e9, 2.97e9, 1.71, 1.89) == pytest.approx(-166.667, rel=1e-5, abs=0)
    assert vco_post.pushing_mhz_per_v(2.97e9, 3.00e9, 1.71, 1.89) == pytest.approx(166.667, rel=1e-5, abs=0)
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
    steps = vco_bench.transient(8, 0, 0.85, 1.8, 1.71)
    assert steps.index("alterparam vsup = 1.71") < steps.index("reset") < steps.index(vco_bench.TRAN)
    assert steps[-2:] == ["alterparam vsup = 1.8", "reset"]
    assert "wrdata pt_b8_g0_v0.85_s1.71.txt v(outp) v(outn) i(vcore)" in steps


def test_point_alters_the_codes_without_a_reset():
    steps = vco_bench.transient(13, 2, 0.7, 1.8)
    assert "reset" not in steps
    altered = dict(line.replace("alter ", "").split(" dc = ") for line in steps
                   if line.startswith("alter "))
    assert {name: float(value) for name, value in altered.items()} == {
        "vb0": 1.8, "vb1": 0.0, "vb2": 1.8, "vb3": 1.8,
        "vg0": 1.8, "vg1": 1.8, "vg2": 0.0, "vctl": 0.7}
    # the parameters follow, for a later reset
    assert vco_bench.codes(13, 2, 0.7) == steps[:8]
    assert steps.index("alter vctl dc = 0.7") < steps.index(vco_bench.TRAN)


def test_every_reset_leaves_the_nominal_circuit():
    # the points after a job alter only their codes, so each job that
    # resets ends at the nominal supply with the small-signal probes as
    # the deck has them
    for job in vco_bench.sweep_jobs(VDD) + vco_bench.range_jobs(VDD):
        if "reset" in job:
            assert job[-1] in ("reset", "destroy all")
            params = [line for line in job if line.startswith("alterparam ")]
            last = {}
            for line in params:
                name, value = line.replace("alterparam ", "").split(" = ")
                last[name] = value
            assert last.get("vsup", str(VDD)) == str(VDD)
            assert last.get("on", "1") == "1"
            assert last.get("acd", "1") == "1" and last.get("acv", "0") == "0"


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
            assert result[f"kvco_b{band:02d}_g{group}_mhzv"] == pytest.approx(SLOPES[group] / 1e6, rel=1e-4, abs=0)
    assert "kvco_b10_g0_mhzv" not in result
    for band in vco_post.GAIN_BANDS:
        for group in vco_post.GROUPS:
            assert result[f"kvco_b{band:02d}_g{group}_v0913_mhzv"] == pytest.approx(SLOPES[group] / 1e6, rel=1e-4, abs=0)
    assert result["pushing_mhzv"] == pytest.approx(PUSH / 1e6, rel=1e-4, abs=0)
    assert result["tail_margin_swing_v"] == pytest.approx(0.1, abs=1e-9)
    assert result["tail_margin_zero_v"] == pytest.approx(0.15, abs=1e-9)
    assert result["tail_margin_v"] == pytest.approx(0.1, abs=1e-9)
    assert result["startup_gain"] == pytest.approx(4.0, rel=1e-6, abs=0)
    assert result["startup_gain_b15"] == pytest.approx(3.2, rel=1e-6, abs=0)
    assert result["swing_min_v"] == pytest.approx(1.0, rel=0.02, abs=0)
    assert result["swing_max_v"] == pytest.approx(1.06, rel=0.02, abs=0)
    assert result["core_max_ma"] == pytest.approx(5.3, abs=1e-6)
    assert result["vctrl_load_g3_pf"] == pytest.approx(3.1, rel=1e-6, abs=0)


@pytest.mark.parametrize("zero_swing, worst", [({8: 0.05, 15: 0.3}, 0.05), ({8: 0.3, 15: 0.05}, 0.05)])
def test_figures_zero_swing_worst_in_both_orders(tmp_path, zero_swing, worst):
    write_bench(tmp_path, (15, 0, 0.4))
    result = vco_post.figures(tmp_path, VDD, zero_swing)
    assert result["tail_margin_zero_v"] == pytest.approx(worst, rel=1e-6, abs=0)
    assert result["tail_margin_v"] == pytest.approx(worst, rel=1e-6, abs=0)


def test_figures_stop_on_a_missing_lock_point(tmp_path):
    write_bench(tmp_path, (15, 0, 0.4))
    (tmp_path / "pt_b13_g2_v1.1.txt").unlink()
    with pytest.raises(ValueError, match="pt_b13_g2_v1.1.txt not found"):
        vco_post.figures(tmp_path, VDD, {8: 0.3})


# ------------------------------------------------------------------------------
# Sign-off bench: both ends of every band
# ------------------------------------------------------------------------------

def written(jobs, prefix):
    """Names of the files that the jobs' wrdata steps write, by prefix."""
    names = [line.split()[1] for job in jobs for line in job if line.startswith("wrdata ")]
    return sorted(name for name in names if name.startswith(prefix))


def test_range_jobs_hold_only_the_band_ends():
    jobs = vco_bench.range_jobs(VDD)
    expected = sorted(f"pt_{vco_post.point_name(b, 0, v)}.txt"
                      for b in range(16) for v in (0.4, 1.3))
    assert written(jobs, "pt_") == expected
    assert len(expected) == 32
    assert written(jobs, "ac") == ["ac15_off.txt", "ac15_on.txt", "ac_off.txt", "ac_on.txt"]
    assert written(jobs, "vctrl_") == []
    steps = [line for job in jobs for line in job]
    assert "print zs_b8" in steps and "print zs_b15" in steps


def test_sweep_jobs_keep_the_full_sweep():
    jobs = vco_bench.sweep_jobs(VDD)
    points = written(jobs, "pt_")
    # 16 bands at five points, bands 3, 6 and 9 at three points in every
    # group less group 0 at 1.3 V, two supply points
    assert len(points) == 80 + 33 + 2
    assert "pt_b8_g0_v0.85_s1.71.txt" in points and "pt_b8_g0_v0.85_s1.89.txt" in points
    assert written(jobs, "vctrl_") == ["vctrl_g0.txt", "vctrl_g3.txt"]


def write_written(folder, jobs):
    """Synthetic files for exactly what the jobs write."""
    for name in written(jobs, "pt_"):
        band, group, vctrl = name[len("pt_b"):-len(".txt")].split("_")[:3]
        band, group, vctrl = int(band), int(group[1:]), float(vctrl[1:])
        sine_point(folder, name[len("pt_"):-len(".txt")], synthetic_frequency(band, group, vctrl))
    write_ac(folder, "ac", 4.0)
    write_ac(folder, "ac15", 3.2)


def test_range_bench_reads_what_its_jobs_write(tmp_path):
    write_written(tmp_path, vco_bench.range_jobs(VDD))
    result = vco_post.range_bench_figures(tmp_path, {8: 0.35, 15: 0.15})
    assert result["f_low_ghz"] == pytest.approx(2.913, abs=1e-4)
    assert result["f_high_ghz"] == pytest.approx(3.427, abs=1e-4)
    assert result["overlap_min_pct"] == pytest.approx(35.0, abs=0.1)
    assert result["f_b15_v04_ghz"] == pytest.approx(2.913, abs=1e-4)
    assert result["startup_gain_b15"] == pytest.approx(3.2, rel=1e-6, abs=0)
    assert result["tail_margin_zero_v"] == pytest.approx(0.15, abs=1e-9)
    assert not [name for name in result if name.startswith("kvco") or "pushing" in name]


def test_range_bench_matches_the_full_sweep_on_the_same_points(tmp_path):
    write_bench(tmp_path, (15, 0, 0.4))
    trimmed = vco_post.range_bench_figures(tmp_path, {8: 0.35, 15: 0.15})
    full = vco_post.figures(tmp_path, VDD, {8: 0.35, 15: 0.15})
    assert set(trimmed) <= set(full)
    for name, value in trimmed.items():
        assert value == full[name], name


@pytest.mark.parametrize("damage", ["missing", "garbled", "unsettled", "dead"])
def test_range_bench_stops_on_a_bad_band_end(tmp_path, damage):
    write_written(tmp_path, vco_bench.range_jobs(VDD))
    path = tmp_path / "pt_b11_g0_v1.3.txt"
    if damage == "missing":
        path.unlink()
        match = "not found"
    elif damage == "garbled":
        text = path.read_text().splitlines()
        text[5] = text[5].replace("e", "x", 1)
        path.write_text("\n".join(text) + "\n")
        match = "garbled"
    elif damage == "unsettled":
        t = np.arange(40 * 20 + 1) / (3.1e9 * 20)
        phase = 2 * np.pi * 3.1e9 * (t + 0.01 * (t - t[-1] / 2) ** 2 / (2 * t[-1]))
        write_pairs(path, t, 0.5 + 0.5 * np.sin(phase), 0.5 - 0.5 * np.sin(phase), 5e-3 + 0 * t)
        match = "inside the window"
    else:
        sine_point(tmp_path, "b11_g0_v1.3", 3.1e9, amplitude=0.05)
        match = "not oscillating"
    with pytest.raises(ValueError, match=match):
        vco_post.range_bench_figures(tmp_path, {8: 0.35, 15: 0.15})


def test_range_bench_stops_on_a_missing_ac_run(tmp_path):
    write_written(tmp_path, vco_bench.range_jobs(VDD))
    (tmp_path / "ac15_on.txt").unlink()
    with pytest.raises(OSError, match="ac15_on.txt"):
        vco_post.range_bench_figures(tmp_path, {8: 0.35, 15: 0.15})


def test_checked_rejects_a_figure_that_is_not_finite():
    with pytest.raises(ValueError, match="cpu_s is not a finite number"):
        vco_post.checked({"f_low_ghz": 2.8, "cpu_s": float("nan")})


# ------------------------------------------------------------------------------
# Table of the full sweep
# ------------------------------------------------------------------------------

def figure_file(path, figures):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return path


def full_figures(scale=1.0):
    """A full sweep's figure set, lock bands 11 to 15 with the synthetic slopes."""
    result = {name: 1.0 for name in vco_post.TABLE_FIGURES}
    result.update(f_low_ghz=2.913, lock_bands=5)
    for band in range(11, 16):
        for group in vco_post.GROUPS:
            result[f"kvco_b{band:02d}_g{group}_mhzv"] = scale * SLOPES[group] / 1e6
    for band in vco_post.RANGE_BANDS:
        for v in vco_post.CURVE_POINTS:
            result[f"f_b{band:02d}_{vco_post.vname(v)}_ghz"] = synthetic_frequency(band, 0, v) / 1e9
    return result


def test_table_known_answers():
    first = full_figures()
    second = full_figures(scale=0.9)
    text = vco_post.table_text([("tt", first), ("ss_hot", second)])
    gains = vco_post.gain_table(first)
    assert sorted(gains) == [11, 12, 13, 14, 15]
    assert gains[12] == pytest.approx([60.0, 80.0, 100.0, 120.0], rel=1e-4, abs=0)
    # group 1 is exactly on target at tt; at 0.9 times the gain group 1 is 72
    # and group 2 is 90 MHz/V, so the nearest is 8 MHz/V or 10% away
    assert vco_post.nearest_error_pct(gains) == pytest.approx(0.0, abs=1e-3)
    assert vco_post.nearest_error_pct(vco_post.gain_table(second)) == pytest.approx(10.0, abs=1e-3)
    lines = text.splitlines()
    row = next(line for line in lines if line.startswith("nearest_gain_err_pct"))
    assert row.split()[1:] == ["0.00", "10.00"]
    row = next(line for line in lines if line.startswith("lock band codes"))
    assert row.split()[3:] == ["11", "to", "15", "11", "to", "15"]
    assert "Group 0 tuning at ss_hot (GHz)" in text


def test_table_command_writes_every_corner(tmp_path, capsys):
    path = figure_file(tmp_path / "figures.txt", full_figures())
    vco_post.main(["table", f"tt={path}", f"ff_cold={path}"])
    out = capsys.readouterr().out
    header = next(line for line in out.splitlines() if line.startswith("figure"))
    assert header.split() == ["figure", "tt", "ff_cold"]


@pytest.mark.parametrize("damage, match", [
    ("missing", "not found"),
    ("garbled", "garbled line"),
    ("word", "is not a number"),
    ("nan", "is not finite"),
    ("twice", "given twice"),
    ("lacking", "lacks pushing_mhzv"),
])
def test_table_rejects_a_bad_figure_file(tmp_path, damage, match):
    figures = full_figures()
    path = figure_file(tmp_path / "figures.txt", figures)
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(text + "vctrl_load_g3_pf 3.1\n")
    elif damage == "word":
        path.write_text(text.replace("f_low_ghz = 2.913", "f_low_ghz = 2.9l3"))
    elif damage == "nan":
        path.write_text(text.replace("f_low_ghz = 2.913", "f_low_ghz = nan"))
    elif damage == "twice":
        path.write_text(text + "f_low_ghz = 2.913\n")
    else:
        path.write_text("".join(line + "\n" for line in text.splitlines()
                                if not line.startswith("pushing_mhzv")))
    with pytest.raises(ValueError, match=match):
        vco_post.main(["table", f"tt={path}"])


def test_table_rejects_a_band_without_every_group(tmp_path):
    figures = full_figures()
    del figures["kvco_b13_g2_mhzv"]
    with pytest.raises(ValueError, match="band 13 lacks"):
        vco_post.gain_table(figures)
    figures = full_figures()
    figures["lock_bands"] = 6
    with pytest.raises(ValueError, match="5 bands with gains, 6 lock bands"):
        vco_post.gain_table(figures)


def test_table_command_usage():
    for argv in ([], ["table"], ["tabel", "tt=x"], ["table", "tt"], ["table", "=x"]):
        with pytest.raises(ValueError):
            vco_post.main(argv)


# ------------------------------------------------------------------------------
# Tuning plot input
# ------------------------------------------------------------------------------

def test_tuning_points_of_the_full_sweep(tmp_path):
    write_bench(tmp_path, (15, 0, 0.4))
    points = draw.tuning_points(tmp_path)
    assert [v for v, _ in points[(7, 0)]] == [0.4, 0.7, 0.85, 1.1, 1.3]
    assert points[(7, 0)][2][1] == pytest.approx(3.19e9, rel=1e-5, abs=0)
    assert (8, 0) in points and len(points[(12, 3)]) == 2


def test_tuning_points_reject_the_sign_off_folder(tmp_path):
    write_written(tmp_path, vco_bench.range_jobs(VDD))
    with pytest.raises(ValueError, match="not the full sweep"):
        draw.tuning_points(tmp_path)
    for path in tmp_path.glob("pt_*"):
        path.unlink()
    with pytest.raises(ValueError, match="no oscillator points"):
        draw.tuning_points(tmp_path)


# ------------------------------------------------------------------------------
# Held codes against temperature
# ------------------------------------------------------------------------------

def held_case(cold_shift, hot_shift):
    """Ratio 30.0 held on band 6 group 1, spanning 2.97 to 3.03 GHz at 27 C,
    the whole span moved by the shifts at -40 and 125 C."""
    from model.calibration import Calibration
    picks = {30.0: Calibration(30.0, 6, 1, {}), 29.5: Calibration(29.5, 9, 0, {})}
    ends = {}
    for temperature, shift in ((-40.0, cold_shift), (27.0, 0.0), (125.0, hot_shift)):
        ends[(temperature, 6, 1)] = (2.97e9 + shift, 3.03e9 + shift)
        ends[(temperature, 9, 0)] = (2.92e9 + shift, 2.98e9 + shift)
        ends[(temperature, "tc")] = 3.0e9 + shift
    return picks, ends


def test_held_codes_margin_and_count():
    picks, ends = held_case(10e6, -25e6)
    figures = vco_post.drift_figures(picks, ends, [-40.0, 27.0, 125.0], 27.0)
    # 30.0 GHz in 2.98 to 3.04 at -40 C: 20 MHz in; 2.945 to 3.005 at 125 C: 5 MHz in
    assert figures["r3000_m40c_margin_mhz"] == pytest.approx(20.0, abs=1e-9)
    assert figures["r3000_125c_margin_mhz"] == pytest.approx(5.0, abs=1e-9)
    # 29.5 at 125 C: 2.895 to 2.955 GHz, 5 MHz in; at 27 C 30 MHz in
    assert figures["r2950_27c_margin_mhz"] == pytest.approx(30.0, abs=1e-9)
    assert figures["held_margin_mhz"] == pytest.approx(5.0, abs=1e-9)
    assert figures["held_unreached"] == 0
    assert figures["tc_ppm_per_c"] == pytest.approx(-35e6 / 165 / 3.0e9 * 1e6, rel=1e-9, abs=0)


@pytest.mark.parametrize("cold, hot, worst", [(40e6, -10e6, -10.0), (-10e6, 40e6, -10.0)])
def test_held_codes_worst_in_both_orders(cold, hot, worst):
    picks, ends = held_case(cold, hot)
    figures = vco_post.drift_figures(picks, ends, [-40.0, 27.0, 125.0], 27.0)
    # 40 MHz up puts 30.0 GHz 10 MHz below the held span, and 29.5 GHz as well
    assert figures["held_margin_mhz"] == pytest.approx(worst, abs=1e-9)
    assert figures["held_unreached"] == 2


def test_held_codes_refuse_a_missing_or_garbled_point():
    picks, ends = held_case(0.0, 0.0)
    del ends[(125.0, 9, 0)]
    with pytest.raises(KeyError):
        vco_post.drift_figures(picks, ends, [-40.0, 27.0, 125.0], 27.0)
    picks, ends = held_case(0.0, 0.0)
    ends[(-40.0, 6, 1)] = (3.03e9, 2.97e9)
    with pytest.raises(ValueError):
        vco_post.drift_figures(picks, ends, [-40.0, 27.0, 125.0], 27.0)
    picks, ends = held_case(0.0, 0.0)
    ends[(125.0, "tc")] = float("nan")
    with pytest.raises(ValueError):
        vco_post.drift_figures(picks, ends, [-40.0, 27.0, 125.0], 27.0)
