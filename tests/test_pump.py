# ==============================================================================
# test_pump.py                   known-answer tests of the pump bench figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from model import pump_post  # noqa: E402
import pump_bench  # noqa: E402

KVCO = 1.05e8


def lock_wave(amplitude, start=pump_post.RIPPLE_START):
    t = np.linspace(0, 185e-9, 7401)
    # large ripple before the start, so a spur taken from time zero shows up
    early = np.where(t < start, 5e-3 * np.sin(2 * np.pi * 1e8 * t), 0.0)
    vctrl = 0.85 + 1e3 * t + amplitude * np.sin(2 * np.pi * 1e8 * t + 0.3) + early
    return {"time": t, "vctrl": vctrl}


# ------------------------------------------------------------------------------
# Deck log
# ------------------------------------------------------------------------------

def test_read_figures_known_answer():
    figures = pump_post.read_figures(CASES / "pump_log_case.txt")
    assert figures["pfd_reset_ps"] == pytest.approx(289.306)
    assert figures["lock_offset_ns"] == pytest.approx(1.0598)
    assert figures["restore_error_0_mv"] == pytest.approx(-4.4258)
    # meas lines and simulator messages are not figures
    assert "va" not in figures and "wdn" not in figures


def test_read_figures_missing_file_and_figure(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        pump_post.read_figures(tmp_path / "run.log")
    text = (CASES / "pump_log_case.txt").read_text().replace("pfd_reset_ps = 289.306\n", "")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError, match="pfd_reset_ps"):
        pump_post.read_figures(tmp_path / "run.log")


@pytest.mark.parametrize("value", ["", "1.06x", "nan", "inf"])
def test_read_figures_garbled_value(tmp_path, value):
    text = (CASES / "pump_log_case.txt").read_text()
    text = text.replace("lock_offset_ns = 1.0598", f"lock_offset_ns = {value}")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError, match="lock_offset_ns"):
        pump_post.read_figures(tmp_path / "run.log")


def test_read_figures_twice_printed(tmp_path):
    text = (CASES / "pump_log_case.txt").read_text() + "icp_ua = 50\n"
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError, match="twice"):
        pump_post.read_figures(tmp_path / "run.log")


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def test_spur_known_answer():
    spur = pump_post.spur_figure(lock_wave(1e-4), KVCO, pump_post.RIPPLE_START)
    assert spur == pytest.approx(20 * np.log10(KVCO * 1e-4 / 2e8), abs=0.02)
    # twice the ripple is 6 dB more
    louder = pump_post.spur_figure(lock_wave(2e-4), KVCO, pump_post.RIPPLE_START)
    assert louder - spur == pytest.approx(6.02, abs=0.05)


def test_spur_flat_ripple_fails():
    with pytest.raises(ValueError, match="no energy"):
        pump_post.spur_figure(lock_wave(0.0), KVCO, pump_post.RIPPLE_START)


def test_spur_not_finite_fails():
    wave = lock_wave(1e-4)
    wave["vctrl"][4000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump_post.spur_figure(wave, KVCO, pump_post.RIPPLE_START)


def test_spur_negative_gain_fails():
    with pytest.raises(ValueError, match="not positive"):
        pump_post.spur_figure(lock_wave(1e-4), -KVCO, pump_post.RIPPLE_START)


def test_lock_wave_file(tmp_path):
    wave = pump_post.load_lock(CASES / "pump_lock_case.txt")
    assert set(wave) == {"time", "vctrl"}
    assert wave["vctrl"][5] == pytest.approx(0.85 + 1e-3, abs=1e-9)
    text = (CASES / "pump_lock_case.txt").read_text().replace("2.500000e-09", "2.5e-09s")
    (tmp_path / "pump_lock.txt").write_text(text)
    with pytest.raises(ValueError, match="garbled"):
        pump_post.load_lock(tmp_path / "pump_lock.txt")
    with pytest.raises(ValueError, match="not found"):
        pump_post.load_lock(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Restore error
# ------------------------------------------------------------------------------

def test_worst_error_both_orders():
    assert pump_post.worst_error([-9.5, 4.0]) == pytest.approx(9.5)
    assert pump_post.worst_error([4.0, -9.5]) == pytest.approx(9.5)
    assert pump_post.worst_error([3.0, 7.5, -2.0]) == pytest.approx(7.5)


def test_worst_error_bad_input():
    with pytest.raises(ValueError, match="no restore"):
        pump_post.worst_error([])
    with pytest.raises(ValueError, match="not finite"):
        pump_post.worst_error([1.0, float("nan")])
    with pytest.raises(ValueError):
        pump_post.worst_error(["garbled"])


def test_figure_line():
    assert pump_post.figure_line("restore_error_mv", 8.715) == "restore_error_mv = 8.715"
    with pytest.raises(ValueError, match="not finite"):
        pump_post.figure_line("ref_spur_dbc", float("-inf"))


# ------------------------------------------------------------------------------
# DAC codes and record control
# ------------------------------------------------------------------------------

def test_dac_levels():
    assert pump_bench.dac_voltage(1.8, 0) == pytest.approx(1.8 * 24.5 / 114.5)
    assert pump_bench.dac_voltage(1.8, 63) == pytest.approx(1.8 * 87.5 / 114.5)
    # 0.4 to 1.3 V over the supply range
    assert pump_bench.dac_voltage(1.89, 0) < 0.41 and pump_bench.dac_voltage(1.71, 63) > 1.3
    assert pump_bench.dac_code(1.8, pump_bench.dac_voltage(1.8, 31)) == 31
    # nearest code, either side of a half step
    step = 1.8 / 114.5
    assert pump_bench.dac_code(1.8, pump_bench.dac_voltage(1.8, 31) + 0.4 * step) == 31
    assert pump_bench.dac_code(1.8, pump_bench.dac_voltage(1.8, 31) + 0.6 * step) == 32
    assert pump_bench.dac_code(1.8, 0.1) == 0
    assert pump_bench.dac_code(1.8, 1.7) == 63


def test_held_voltage():
    step = 1.8 / 114.5
    held = pump_bench.held_voltage(1.8, 1.03, 0.35)
    code = pump_bench.dac_code(1.8, held)
    assert held - pump_bench.dac_voltage(1.8, code) == pytest.approx(0.35 * step)
    assert pump_bench.dac_voltage(1.8, code) <= 1.03 < pump_bench.dac_voltage(1.8, code + 1)
    assert pump_bench.held_voltage(1.71, 1.29, 0.6) < pump_bench.dac_voltage(1.71, 63)
    with pytest.raises(ValueError, match="outside"):
        pump_bench.held_voltage(1.71, 1.5, 0.5)
    with pytest.raises(ValueError, match="outside"):
        pump_bench.held_voltage(1.89, 0.3, 0.5)


def test_restore_block_tries_each_bit_once():
    text = pump_bench.restore_block(2, 0.9, 1.8)
    lines = text.splitlines()
    assert lines.count("resume") == pump_bench.BITS
    stops = [line for line in lines if line.startswith("stop when time")]
    assert len(stops) == pump_bench.BITS
    # MSB first at the first stop, then one stop per bit period
    assert lines.index("alter vc5_s dc = 1.8000") < lines.index(stops[0])
    assert stops[-1] == f"stop when time = {pump_bench.BITS * pump_bench.T_BIT:.6e}"
    assert "let code = code + keep*32" in lines and "let code = code + keep*1" in lines
    assert 'echo "restore_error_2_mv = $&error_mv"' in lines
    assert "let held = abs(vrec - 0.900000) le 5m" in lines
    assert 'echo "restore_held_2 = $&held"' in lines


def test_offset_stimulus():
    fields = pump_bench.offset_fields(1.8)
    for key in ("INN_PWL", "RAMP_PWL"):
        values = [float(v) for v in fields[key].split()]
        times = values[0::2]
        assert all(b > a for a, b in zip(times, times[1:])), key
        assert times[-1] == pytest.approx(float(fields["STOP"]))
    ramp = [float(v) for v in fields["RAMP_PWL"].split()][1::2]
    assert min(ramp) == pytest.approx(-15e-3) and max(ramp) == pytest.approx(15e-3)
    # one decision every 20 ns moves the input by 0.5 mV
    assert 2 * pump_bench.OFFSET_SPAN / (pump_bench.T_RAMP / 20e-9) == pytest.approx(0.5e-3)
    lines = fields["MEASURES"].splitlines()
    for segment in range(len(pump_bench.OFFSET_LEVELS)):
        assert f'echo "comparator_offset_{segment}_mv = $&offset"' in lines
    # the rise at mid-ramp reads as zero offset, at the ramp's end as the span
    first = next(line for line in lines if line.startswith("let offset"))
    rise0 = pump_bench.T_SETTLE + pump_bench.T_RAMP / 2
    expression = first.split("=", 1)[1].replace("rise0", repr(rise0))
    assert eval(expression) == pytest.approx(0.0, abs=1e-9)
    expression = first.split("=", 1)[1].replace("rise0", repr(pump_bench.T_SETTLE + pump_bench.T_RAMP))
    assert eval(expression) == pytest.approx(15.0)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def table(band, group, vctrl):
    """Synthetic oscillator: one 30 MHz step a band, gain 40 MHz/V a group."""
    return 3.30e9 - 30e6 * band + 40e6 * group * (vctrl - 0.85), 120.0 - 10 * group


def test_calibrate_known_answer(monkeypatch):
    monkeypatch.setattr(pump_bench, "oscillator_point", lambda corner, *p: table(*p))
    band, group, volts, hertz, halves = pump_bench.calibrate(None)
    # 3.0504 GHz lies between bands 8 (3.06) and 9 (3.03), nearer band 8
    assert band == 8
    assert group == 2
    assert list(volts) == [0.5, 0.7, 0.9, 1.1, 1.3]
    assert hertz[2] == pytest.approx(3.06e9 + 80e6 * 0.05)
    assert halves == pytest.approx(100.0)


def test_calibrate_nearer_band_either_side(monkeypatch):
    # band 9 now runs 1.6 MHz above the target and band 10 28.4 MHz below it
    shifted = lambda band, group, vctrl: (table(band, group, vctrl)[0] + 22e6, 50.0)
    monkeypatch.setattr(pump_bench, "oscillator_point", lambda corner, *p: shifted(*p))
    assert pump_bench.calibrate(None)[0] == 9
