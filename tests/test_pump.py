# ==============================================================================
# test_pump.py                   known-answer tests of the pump bench figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from measure import pump_post  # noqa: E402
import pump_bench  # noqa: E402

KVCO = 1.05e8



# a supply at which the sequencer's search code sets 0.85 V
SEARCH_AT_085 = SimpleNamespace(vdd=0.85 * 114.5 / 53.5)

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
    assert figures["pfd_reset_ps"] == pytest.approx(289.306, rel=1e-6, abs=0)
    assert figures["lock_offset_ns"] == pytest.approx(1.0598, rel=1e-6, abs=0)
    assert figures["restore_error_0_mv"] == pytest.approx(-4.4258, rel=1e-6, abs=0)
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
    assert pump_post.worst_error([-9.5, 4.0]) == pytest.approx(9.5, rel=1e-6, abs=0)
    assert pump_post.worst_error([4.0, -9.5]) == pytest.approx(9.5, rel=1e-6, abs=0)
    assert pump_post.worst_error([3.0, 7.5, -2.0]) == pytest.approx(7.5, rel=1e-6, abs=0)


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
    assert pump_bench.dac_voltage(0, 1.8) == pytest.approx(1.8 * 24.5 / 114.5, rel=1e-6, abs=0)
    assert pump_bench.dac_voltage(63, 1.8) == pytest.approx(1.8 * 87.5 / 114.5, rel=1e-6, abs=0)
    # 0.4 to 1.3 V over the supply range
    assert pump_bench.dac_voltage(0, 1.89) < 0.41 and pump_bench.dac_voltage(63, 1.71) > 1.3
    assert pump_bench.dac_code(pump_bench.dac_voltage(31, 1.8), 1.8) == 31
    # nearest code, either side of a half step
    step = 1.8 / 114.5
    assert pump_bench.dac_code(pump_bench.dac_voltage(31, 1.8) + 0.4 * step, 1.8) == 31
    assert pump_bench.dac_code(pump_bench.dac_voltage(31, 1.8) + 0.6 * step, 1.8) == 32
    assert pump_bench.dac_code(0.1, 1.8) == 0
    assert pump_bench.dac_code(1.7, 1.8) == 63


def test_held_voltage():
    step = 1.8 / 114.5
    held = pump_bench.held_voltage(1.8, 1.03, 0.35)
    code = pump_bench.dac_code(held, 1.8)
    assert held - pump_bench.dac_voltage(code, 1.8) == pytest.approx(0.35 * step, rel=1e-6, abs=0)
    assert pump_bench.dac_voltage(code, 1.8) <= 1.03 < pump_bench.dac_voltage(code + 1, 1.8)
    assert pump_bench.held_voltage(1.71, 1.29, 0.6) < pump_bench.dac_voltage(63, 1.71)
    with pytest.raises(ValueError, match="outside"):
        pump_bench.held_voltage(1.71, 1.5, 0.5)
    with pytest.raises(ValueError, match="outside"):
        pump_bench.held_voltage(1.89, 0.3, 0.5)


def test_record_times():
    assert pump_bench.record_start(0) == pytest.approx(100e-9, rel=1e-6, abs=0)
    # each record takes 1.5 us of decisions, 0.3 us for the DAC, 2 us of
    # preset and 0.4 us of settling, and the next is held for 4 us
    assert pump_bench.RECORD == pytest.approx(4.2e-6, rel=1e-6, abs=0)
    assert pump_bench.record_start(1) == pytest.approx(8.3e-6, rel=1e-6, abs=0)
    assert pump_bench.read_time(0, 5) == pytest.approx(349.5e-9, rel=1e-6, abs=0)
    assert pump_bench.read_time(1, 0) == pytest.approx(8.3e-6 + 1.25e-6 + 249.5e-9, rel=1e-6, abs=0)


def test_pwl_steps():
    text = pump_bench.pwl([(0.0, 0.0), (1e-6, 1.8), (2e-6, 0.0)])
    values = [float(v) for v in text.split()]
    assert values[0::2] == pytest.approx([0.0, 1e-6, 1.0001e-6, 2e-6, 2.0001e-6], rel=1e-6, abs=0)
    assert values[1::2] == pytest.approx([0.0, 0.0, 1.8, 1.8, 0.0], rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="not after"):
        pump_bench.pwl([(0.0, 0.0), (1e-6, 1.8), (1e-6, 0.0)])


def pwl_points(text):
    values = [float(v) for v in text.split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    times = [t for t, _ in points]
    return float(np.interp(time, times, [v for _, v in points]))


def test_restore_stimulus():
    held = [0.5, 0.77, 1.03]
    fields = pump_bench.restore_stimulus(1.8, held)
    for key, text in fields.items():
        times = [t for t, _ in pwl_points(text)]
        assert all(b > a for a, b in zip(times, times[1:])), key
    hold, hold_on = pwl_points(fields["HOLD"]), pwl_points(fields["HOLD_ON"])
    half, preset = pwl_points(fields["HALF"]), pwl_points(fields["PRESET"])
    clock = pwl_points(fields["CMP"])
    for index, volts in enumerate(held):
        start = pump_bench.record_start(index)
        # C1 held at its voltage through the hold, then free
        if index:
            assert level_at(hold_on, start - 3.99e-6) == pytest.approx(1.8, rel=1e-6, abs=0)
            assert level_at(hold, start - 3.99e-6) == pytest.approx(volts, rel=1e-6, abs=0)
        assert level_at(hold, start - 1e-9) == pytest.approx(volts, rel=1e-6, abs=0)
        assert level_at(hold_on, start - 1e-9) == pytest.approx(1.8, rel=1e-6, abs=0)
        assert level_at(hold_on, start + 1e-9) == pytest.approx(0.0, abs=1e-6)
        assert level_at(hold_on, start + pump_bench.RECORD - 1e-9) == pytest.approx(0.0, abs=1e-6)
        # the DAC enabled as the record starts, as the logic does, and off
        # through the hold before the next
        enable = pwl_points(fields["DEN"])
        assert level_at(enable, start - 1e-9) == pytest.approx(0.0, abs=1e-6)
        assert level_at(enable, start + 1e-9) == pytest.approx(1.8, rel=1e-6, abs=0)
        assert level_at(enable, start + pump_bench.RECORD - 1e-9) == pytest.approx(1.8, rel=1e-6, abs=0)
        if index + 1 < len(held):
            assert level_at(enable, start + pump_bench.RECORD + 1e-9) == pytest.approx(0.0, abs=1e-6)
        # dac_half high through the six decisions, preset closed after the DAC
        assert level_at(half, start - 1e-9) == pytest.approx(0.0, abs=1e-6)
        assert level_at(half, start + 1e-9) == pytest.approx(1.8, rel=1e-6, abs=0)
        assert level_at(half, start + 1.5e-6 + 1e-9) == pytest.approx(0.0, abs=1e-6)
        assert level_at(preset, start + 1.8e-6 - 1e-9) == pytest.approx(0.0, abs=1e-6)
        assert level_at(preset, start + 1.8e-6 + 1e-9) == pytest.approx(1.8, rel=1e-6, abs=0)
        assert level_at(preset, start + 3.8e-6 + 1e-9) == pytest.approx(0.0, abs=1e-6)
        for bit in range(6):
            read = pump_bench.read_time(index, 5 - bit)
            # q is read while the clock is still high, after 9.5 ns of it
            assert level_at(clock, read) == pytest.approx(1.8, rel=1e-6, abs=0)
            assert level_at(clock, read - 9.35e-9) == pytest.approx(1.8, rel=1e-6, abs=0)
            assert level_at(clock, read - 9.6e-9) == pytest.approx(0.0, abs=1e-6)
            assert level_at(clock, read + 0.6e-9) == pytest.approx(0.0, abs=1e-6)
    rises = [t for (t, v), (_, w) in zip(clock, clock[1:]) if v == 0.0 and w > 0.0]
    assert len(rises) == 6 * len(held)


def test_restore_control_tries_each_bit_once():
    held = [0.5, 0.77, 1.03, 1.29]
    lines = pump_bench.restore_control(1.8, held).splitlines()
    # one run, six decisions a record, one more resume to reach each later
    # record and one for each step of the DAC probe
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert lines.count("resume") == 6 * 4 + 3 + 3
    stops = [line for line in lines if line.startswith("stop when time")]
    assert stops[0] == f"stop when time ge {pump_bench.read_time(0, 5):.6e}"
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index(stops[0]) < tran < lines.index("let code3 = 0")
    reads = {f"stop when time ge {pump_bench.read_time(i, b):.6e}" for i in range(4) for b in range(6)}
    starts = {f"stop when time ge {pump_bench.record_start(i):.6e}" for i in range(1, 4)}
    probes = {f"stop when time ge {pump_bench.probe_step(4, k):.6e}" for k in range(3)}
    assert set(stops) == reads | starts | probes
    assert len(stops) == len(reads) + len(starts) + len(probes)
    tran = next(line for line in lines if line.startswith("tran "))
    assert tran == f"tran 1n {pump_bench.run_end(4):.6e} 0 50n"
    for index in range(4):
        for bit in range(6):
            assert lines.count(f"let code{index} = code{index} + keep*{1 << bit}") == 1
    assert 'echo "restore_error_2_mv = $&error2"' in lines
    assert "let held1 = abs(vrec1 - 0.770000) le 5m" in lines
    assert 'echo "restore_held_1 = $&held1"' in lines
    # the next record's first trial code goes in as it starts, once the
    # instant reached is echoed
    start = lines.index(f"stop when time ge {pump_bench.record_start(2):.6e}")
    assert lines[start + 1] == "resume" and lines[start + 2].startswith("delete ")
    assert lines[start + 3:start + 8] == ["let last = length(time) - 1",
                                          "let now = time[last]",
                                          'echo "record_start_2_s = $&now"',
                                          "alter vc5_s dc = 1.8000", "alter vc4_s dc = 0.0000"]
    # every decision echoes the instant that it reads before it reads q
    for index in range(4):
        for bit in range(6):
            echo = lines.index(f'echo "record_read_{index}_{bit}_s = $&now"')
            assert lines[echo - 1] == "let now = time[last]"
            assert lines[echo + 1] == "let q = v(cmp_q)[last]"


def test_probe_steps_after_the_last_restore():
    held = [0.5, 0.77, 1.03, 1.29]
    # the probe starts as the last record's restore ends, one step a microsecond
    assert pump_bench.probe_step(4, 0) == pytest.approx(pump_bench.record_start(3) + 4.2e-6,
                                                        rel=1e-12, abs=0)
    assert pump_bench.run_end(4) - pump_bench.probe_step(4, 0) == pytest.approx(3e-6, rel=1e-9,
                                                                                abs=0)
    lines = pump_bench.restore_control(1.8, held).splitlines()
    start = lines.index(f"stop when time ge {pump_bench.probe_step(4, 1):.6e}")
    # code 32 goes in at the second step
    assert lines[start + 6:start + 12] == ["alter vc5_s dc = 1.8000"] + [
        f"alter vc{b}_s dc = 0.0000" for b in range(4, -1, -1)]
    read = pump_bench.probe_step(4, 2) + pump_bench.T_SET + pump_bench.T_READ
    assert f"meas tran early2 find v(vset) at={read:.6e}" in lines
    assert 'echo "dac_step_48_mv = $&short2"' in lines
    # dac_half stays high through the probe, as in a record
    half = pwl_points(pump_bench.restore_stimulus(1.8, held)["HALF"])
    assert level_at(half, pump_bench.probe_step(4, 0) + 1e-9) == pytest.approx(1.8, rel=1e-6, abs=0)
    assert level_at(half, pump_bench.run_end(4)) == pytest.approx(1.8, rel=1e-6, abs=0)


def test_stops_fire_once_and_are_deleted():
    lines = pump_bench.restore_control(1.8, [0.5, 0.77, 1.03, 1.29]).splitlines()
    assert not [line for line in lines if line.startswith("stop when time = ")]
    # every stop is deleted by its number as the run pauses there, the last
    # resume runs to the end; the three saved vectors come first
    assert lines[1] == "save v(cmp_q) v(vctrl) v(vset)"
    numbers, given = [], 3
    for number, line in enumerate(lines):
        if line.startswith("stop when time ge "):
            given += 1
        if line.startswith("delete "):
            assert lines[number - 1] == "resume" or lines[number - 1].startswith("tran ")
            numbers.append(int(line.split()[1]))
    assert numbers == list(range(4, given + 1)) and given == 3 + 6 * 4 + 3 + 3
    last = max(i for i, line in enumerate(lines) if line == "resume")
    assert not lines[last + 1].startswith("delete ")


def test_one_shot_stops_known_answer():
    lines = ["stop when time = 1e-6", "tran 1n 3e-6", "let a = 1", "stop when time = 2e-6",
             "resume", "resume"]
    assert pump_bench.one_shot_stops(lines) == [
        "stop when time ge 1e-6", "tran 1n 3e-6", "delete 1", "let a = 1",
        "stop when time ge 2e-6", "resume", "delete 2", "resume"]
    # each saved vector takes a number of its own
    assert pump_bench.one_shot_stops(["save v(a) v(b)"] + lines)[1:] == [
        "stop when time ge 1e-6", "tran 1n 3e-6", "delete 3", "let a = 1",
        "stop when time ge 2e-6", "resume", "delete 4", "resume"]


def planned_printed(count):
    return {name: planned for name, planned in pump_bench.planned_reads(count).items()}


def test_planned_reads_cover_every_stop():
    plan = pump_bench.planned_reads(4)
    assert len(plan) == 6 * 4 + 3 + 3
    assert plan["probe_step_2_s"] == pump_bench.probe_step(4, 2)
    assert plan["record_read_0_5_s"] == pump_bench.read_time(0, 5)
    assert plan["record_start_3_s"] == pump_bench.record_start(3)
    assert "record_start_0_s" not in plan


def test_check_reads_accepts_the_plan():
    pump_bench.check_reads(planned_printed(4), 4, "Note: Simulation executed from .control section\n")


@pytest.mark.parametrize("name", ["record_read_1_4_s", "record_start_2_s", "record_read_3_0_s"])
def test_check_reads_refuses_a_read_off_its_plan(name):
    # a stop set after the run had passed it: the run went on to its end,
    # and every later read saw its last point
    printed = planned_printed(4)
    printed[name] = pump_bench.record_start(3) + pump_bench.RECORD
    with pytest.raises(RuntimeError, match=f"{name} read at .* planned at"):
        pump_bench.check_reads(printed, 4)


def test_check_reads_refuses_a_read_one_step_late():
    printed = planned_printed(4)
    printed["record_read_0_2_s"] += 1e-9
    with pytest.raises(RuntimeError, match="record_read_0_2_s"):
        pump_bench.check_reads(printed, 4)
    # a pause one 10 ps step after a source's corner is the planned instant
    printed = planned_printed(4)
    printed["record_start_1_s"] += 10e-12
    pump_bench.check_reads(printed, 4)
    printed["record_start_1_s"] += 100e-12
    with pytest.raises(RuntimeError, match="record_start_1_s"):
        pump_bench.check_reads(printed, 4)


def test_check_reads_refuses_the_past_stop_warning_and_missing_reads():
    log = ("Warning: command 'stop' would set breakpoint in the past, ignored!\n"
           "    time: 1.0e-05, bkpt: 1.071950e-05\n")
    with pytest.raises(RuntimeError, match="ignored a stop"):
        pump_bench.check_reads(planned_printed(4), 4, log)
    printed = planned_printed(4)
    del printed["record_read_2_3_s"]
    with pytest.raises(RuntimeError, match="no read time for record_read_2_3_s"):
        pump_bench.check_reads(printed, 4)
    printed = planned_printed(4)
    printed["record_read_2_3_s"] = float("nan")
    with pytest.raises(RuntimeError, match="record_read_2_3_s"):
        pump_bench.check_reads(printed, 4)


def test_offset_stimulus():
    fields = pump_bench.offset_fields(1.8)
    for key in ("INN_PWL", "RAMP_PWL"):
        values = [float(v) for v in fields[key].split()]
        times = values[0::2]
        assert all(b > a for a, b in zip(times, times[1:])), key
        assert times[-1] == pytest.approx(float(fields["STOP"]), rel=1e-6, abs=0)
    ramp = [float(v) for v in fields["RAMP_PWL"].split()][1::2]
    assert min(ramp) == pytest.approx(-15e-3, rel=1e-6, abs=0) and max(ramp) == pytest.approx(15e-3, rel=1e-6, abs=0)
    # one decision every 20 ns moves the input by 0.25 mV
    assert 2 * pump_bench.OFFSET_SPAN / (pump_bench.T_RAMP / 20e-9) == pytest.approx(0.25e-3, rel=1e-6, abs=0)
    assert float(fields["CLK_HIGH"]) + 100e-12 == pytest.approx(pump_bench.T_HIGH, rel=1e-6, abs=0)
    lines = fields["MEASURES"].splitlines()
    for segment in range(len(pump_bench.OFFSET_LEVELS)):
        assert f'echo "offset_rise_{segment}_s = $&rise{segment}"' in lines


def test_ramp_decision_known_answer():
    args = (100e-9, 2.4e-6, 15e-3, 5e-9, 20e-9, 10e-9)
    # q rises 0.6 ns after the edge at 1305 ns, so the threshold lies at 1295 ns
    offset, delay = pump_post.ramp_decision(1305.6e-9, *args)
    assert delay == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert offset == pytest.approx(15e-3 * (2 * 1195 / 2400 - 1), rel=1e-6, abs=0)
    # one period later is 0.25 mV more
    later, _ = pump_post.ramp_decision(1325.6e-9, *args)
    assert later - offset == pytest.approx(0.25e-3, rel=1e-6, abs=0)
    # a rise late in the clock's high time is still that edge's decision
    assert pump_post.ramp_decision(1314.0e-9, *args)[0] == pytest.approx(offset, rel=1e-6, abs=0)


def test_ramp_decision_bad_input():
    args = (100e-9, 2.4e-6, 15e-3, 5e-9, 20e-9, 10e-9)
    with pytest.raises(ValueError, match="not while the clock was high"):
        pump_post.ramp_decision(1317.0e-9, *args)
    with pytest.raises(ValueError, match="outside the ramp"):
        pump_post.ramp_decision(50e-9, *args)
    with pytest.raises(ValueError, match="outside the ramp"):
        pump_post.ramp_decision(2.6e-6, *args)
    with pytest.raises(ValueError, match="not finite"):
        pump_post.ramp_decision(float("nan"), *args)


def test_offset_figures_from_rises():
    printed = {f"offset_rise_{i}_s": i * pump_bench.T_SEGMENT + pump_bench.T_SETTLE + 1205.5e-9
               for i in range(3)}
    figures = pump_bench.offset_figures(printed)
    # the ramp's middle lies 1200 ns in; the edge before 1205.5 ns of it is at 1205 ns in
    # segment 0 (edges at 5 + 20k ns), so the threshold sits at 1195 ns, 0.0625 mV low
    assert figures["comparator_offset_0_mv"] == pytest.approx(-0.0625, rel=1e-6, abs=0)
    assert figures["comparator_delay_0_ns"] == pytest.approx(0.5, rel=1e-6, abs=0)
    assert set(figures) == {f"comparator_{kind}_{i}_{unit}" for i in range(3)
                            for kind, unit in (("offset", "mv"), ("delay", "ns"))}


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def table(band, group, vctrl):
    """Synthetic oscillator: one 30 MHz step a band, gain 40 MHz/V a group."""
    return 3.30e9 - 30e6 * band + 40e6 * group * (vctrl - 0.85), 120.0 - 10 * group


def test_calibrate_known_answer(monkeypatch):
    measured = []

    def point(corner, band, group, vctrl, *window):
        measured.append((band, group, vctrl))
        # 42 MHz/V a group puts the target between groups 1 and 2
        return table(band, 0, vctrl)[0] + 42e6 * group * (vctrl - 0.85), 120.0 - 10 * group

    monkeypatch.setattr(pump_bench, "oscillator_point", point)
    band, group, vlock, gain, halves = pump_bench.calibrate(SEARCH_AT_085)
    # the end bands predict bands 7 (3.09) and 8 (3.06), both above 3.0500 GHz,
    # so the pair moves to 8 and 9 (3.03), and band 8 lies nearer
    assert band == 8
    assert group == 2
    # band 8, group 2 runs at 3.06 GHz + 84 MHz/V (vctrl - 0.85)
    assert gain == pytest.approx(84e6, rel=1e-6, abs=0)
    assert vlock == pytest.approx(0.85 + (pump_bench.loop_bench.F_TARGET - 3.06e9) / 84e6, rel=1e-6, abs=0)
    assert halves == pytest.approx(100.0, rel=1e-6, abs=0)
    # ends, bracket and its move, the middle groups' gain points and one pair
    # at the lock; the recount in group 2 reuses the search points
    assert len(measured) == 2 + 2 + 1 + 4 + 2
    assert (8, 2, 0.681) in measured and (8, 2, 0.781) in measured


def test_calibrate_nearer_band_either_side(monkeypatch):
    # band 9 now runs 1.6 MHz above the target and band 10 28.4 MHz below it
    shifted = lambda band, group, vctrl: (table(band, group, vctrl)[0] + 22e6, 50.0)
    monkeypatch.setattr(pump_bench, "oscillator_point", lambda corner, *p: shifted(*p[:3]))
    assert pump_bench.calibrate(SEARCH_AT_085)[0] == 9


def test_nearest_group_measures_from_the_middle():
    for slopes, chosen, measured in (
            ({0: 20e6, 1: 45e6, 2: 70e6, 3: 95e6}, 2, {1, 2, 3}),
            ({0: 30e6, 1: 60e6, 2: 90e6, 3: 120e6}, 2, {1, 2}),
            ({0: 60e6, 1: 85e6, 2: 110e6, 3: 135e6}, 1, {0, 1}),
            ({0: 30e6, 1: 35e6, 2: 40e6, 3: 78e6}, 3, {1, 2, 3}),
            ({0: 85e6, 1: 90e6, 2: 95e6, 3: 99e6}, 0, {0, 1})):
        asked = set()

        def slope_of(group, slopes=slopes, asked=asked):
            asked.add(group)
            return slopes[group]

        assert pump_bench.nearest_group(slope_of, 80e6) == chosen
        assert asked == measured
        # the same group as a search over all four
        assert chosen == min(slopes, key=lambda g: abs(slopes[g] - 80e6))


def test_lock_estimate():
    target = pump_bench.loop_bench.F_TARGET
    vlock, gain = pump_bench.lock_estimate((0.7, 0.8), (target - 4e6, target + 6e6))
    assert gain == pytest.approx(100e6, rel=1e-6, abs=0)
    assert vlock == pytest.approx(0.74, rel=1e-6, abs=0)
    # beyond the two points the line is extended
    assert pump_bench.lock_estimate((0.7, 0.8), (target + 1e6, target + 9e6))[0] \
        == pytest.approx(0.6875, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="not positive"):
        pump_bench.lock_estimate((0.7, 0.8), (target + 1e6, target - 1e6))
    with pytest.raises(ValueError, match="not in order"):
        pump_bench.lock_estimate((0.8, 0.7), (target, target + 1e6))


def test_lock_pair():
    assert pump_bench.lock_pair(0.74) == pytest.approx((0.69, 0.79), rel=1e-6, abs=0)
    # kept inside 0.4 to 1.3 V
    assert pump_bench.lock_pair(0.41) == pytest.approx((0.4, 0.5), rel=1e-6, abs=0)
    assert pump_bench.lock_pair(1.5) == pytest.approx((1.2, 1.3), rel=1e-6, abs=0)


def test_calibrate_recounts_bands_in_the_chosen_group(monkeypatch):
    measured = []

    def point(corner, band, group, vctrl, *window):
        measured.append((band, group, vctrl))
        # 30 MHz/V a group puts group 3 nearest the target, and each group
        # above 2 lowers the curve by 30 MHz, so band 7 lands nearer in it
        hertz = 3.30e9 - 30e6 * band + 30e6 * (2 - group) + 30e6 * group * (vctrl - 0.85)
        return hertz, 100.0

    monkeypatch.setattr(pump_bench, "oscillator_point", point)
    band, group, vlock, gain, halves = pump_bench.calibrate(SEARCH_AT_085)
    # the search at group 2 moves the pair from 7 and 8 to 8 and 9 and picks
    # band 8; band 8 runs slow in group 3, so the recount compares 7 and 8 there
    # and picks band 7
    assert group == 3
    assert band == 7
    assert (7, 3, 0.85) in measured and (8, 3, 0.85) in measured
    assert gain == pytest.approx(90e6, rel=1e-6, abs=0)
    assert vlock == pytest.approx(0.85 + (pump_bench.loop_bench.F_TARGET - 3.06e9) / 90e6, rel=1e-6, abs=0)
    # the lock pair lies in band 7, around the lock that its recount predicts
    assert (7, 3, 0.689) in measured and (7, 3, 0.789) in measured
    assert len(measured) == 2 + 2 + 1 + 6 + 2 + 2


def test_run_fields_fill_the_deck():
    import spice_run
    base = {"HEADER": "h", "NETLIST": "n", "ROOT": "r", "KITCELLS": "k"}
    held = [0.5, 0.77, 1.03, 1.29]
    decks = {run: spice_run.render("pump.sp", {**base, **pump_bench.run_fields(
        run, 1.8, 0.73, 4, 0, held=held, tdiv=1.05e-9, icp=98e-6)})
        for run in pump_bench.RUNS}
    for run, text in decks.items():
        assert "@" not in text, run
    # each run places its own parts and its own control branch runs
    assert "\nxcopy " in decks["static"] and "\nxloop " not in decks["static"]
    assert "\nxdet " in decks["lock"] and "\nxrec " not in decks["lock"]
    assert "\nxrec " in decks["record"] and "\nxdet " not in decks["record"]
    assert "let run = 1" in decks["lock"]
    assert ".param tdiv  = 1.05000e-09" in decks["lock"]
    assert "-slope*124p*10n/9.80000e-05*1e12" in decks["lock"]
    assert "vdiv_s  div_s   0 pulse(0 1.8000 {tdiv}" in decks["lock"]
    # the lock run starts C1 at the tap nearest vlock
    tap = pump_bench.dac_voltage(pump_bench.dac_code(0.73, 1.8), 1.8)
    assert f".param vhold = {tap:.5f}" in decks["lock"]
    # code 32 at the start of the three later records, and codes 32 and 48 of
    # the DAC probe
    assert decks["record"].count("alter vc5_s dc = 1.8000") == 3 + 2
    text = spice_run.render("pump_offset.sp", {**base, **pump_bench.offset_fields(1.8)})
    assert "@" not in text
