# ==============================================================================
# test_divider.py                divider bench judge on synthetic records
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import divider_run_post as post
from model import mash

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
SAMPLES = 4
PERIOD = 1 / 3.2e9


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def code(modulus):
    return modulus if modulus >= 32 else modulus - 16


def record(path, asked, counted=None):
    """Cycles 1, 2, ... after the release run counted[k] input periods; the
    register holds asked[k] just before the edge that starts cycle k + 1.
    mod0 rises a quarter period after the clock edge that starts a cycle."""
    counted = list(asked) if counted is None else list(counted)
    lead = 40
    starts = lead + np.concatenate([[0], np.cumsum(counted)])
    total = (int(starts[-1]) + 4) * SAMPLES
    index = np.arange(total)
    wave = {name: np.zeros(total) for name in post.NAMES}
    wave["clk"] = np.where(np.isin(index % SAMPLES, (1, 2)), VDD, 0.0)
    for start in np.concatenate([[lead - 20], starts]):
        first = int(start) * SAMPLES + 2
        wave["mod0"][first:first + 2 * SAMPLES] = VDD
    wave["run"][(lead - 10) * SAMPLES:] = VDD
    words = list(asked)
    edges = np.concatenate([[lead - 20], starts[:-1]])
    for k, start in enumerate(edges):
        first = int(start) * SAMPLES + 3
        for bit, name in zip(range(5, -1, -1), post.WORD):
            wave[name][first:] = VDD * ((code(words[min(k, len(words) - 1)]) >> bit) & 1)
    wave["i_div"][:] = 4e-4
    wave["i_buf"][:] = 1.5e-3
    header = "time " + " ".join(f"v({name})" for name in post.NAMES)
    columns = [index * PERIOD / SAMPLES] + [wave[name] for name in post.NAMES]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header, comments="")
    return path


def judge(path, asked, first=1):
    wave = post.load(path)
    return post.judge("run", "n305", 3.2e9, wave, lambda n: np.resize(asked, n)[:n],
                      first, len(asked) - first + 1, VDD)


# ------------------------------------------------------------------------------
# Words and sequences
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("word, modulus", [
    (0, 16), (1, 17), (15, 31), (16, 16), (31, 31), (32, 32), (33, 33), (48, 48), (63, 63),
])
def test_modulus_of_word(word, modulus):
    assert int(post.modulus_of(word)) == modulus


@pytest.mark.parametrize("modulus, cell, expected", [
    (17, 0, 1), (18, 0, 0), (18, 1, 1), (20, 2, 1), (24, 3, 1), (31, 4, 0),
    (48, 4, 1), (47, 4, 0), (47, 3, 1), (33, 0, 1), (32, 0, 0),
])
def test_swallows_by_cell(modulus, cell, expected):
    assert int(post.swallows(modulus, cell)) == expected


def test_schedule_asked_waits_two_cycles_and_holds_the_last():
    assert list(post.schedule_asked([20, 33, 63], 6)) == [20, 20, 33, 63, 63, 63]


def test_modulator_asked_follows_the_reference():
    n_int, frac = mash.fraction_word(30.6)
    asked = post.modulator_asked(n_int, frac, 14)
    assert list(asked[:2]) == [mash.RESET_MODULUS] * 2
    assert list(asked[2:]) == list(mash.moduli(n_int, frac, 12))


def test_crossings_count_each_direction():
    assert post.crossings_3132([30, 31, 32, 31, 29, 32, 32]) == (2, 1)
    assert post.crossings_3132([32, 31, 30]) == (0, 1)
    assert post.crossings_3132([30, 31, 30]) == (0, 0)


# ------------------------------------------------------------------------------
# Counting a record
# ------------------------------------------------------------------------------

def test_clean_record_counts_no_error(tmp_path):
    asked = [31, 30, 29, 32, 30, 31, 32, 31]
    result = judge(record(tmp_path / "divider.txt", asked), asked)
    assert result["errors"] == 0
    assert result["register_errors"] == 0
    assert list(result["lengths"]) == asked
    assert result["divider_w"] == pytest.approx(4e-4 * VDD, rel=1e-6, abs=0)


@pytest.mark.parametrize("position, length", [(3, 31), (3, 33), (4, 32), (2, 28)])
def test_wrong_cycle_at_a_crossing_is_counted(tmp_path, position, length):
    asked = [31, 30, 29, 32, 30, 31, 32, 31]
    counted = list(asked)
    counted[position] = length
    result = judge(record(tmp_path / "divider.txt", asked, counted), asked)
    assert result["errors"] == 1


def test_register_holding_another_word_is_counted(tmp_path):
    asked = [31, 30, 29, 32, 30, 31, 32, 31]
    wrong = list(asked)
    wrong[5] = 47
    result = judge(record(tmp_path / "divider.txt", wrong, asked), asked)
    assert result["register_errors"] == 1
    assert result["errors"] == 0


def test_extra_mod0_edge_is_counted(tmp_path):
    asked = [31, 30, 29, 32, 30, 31, 32, 31]
    counted = [31, 30, 12, 17, 32, 30, 31, 32]    # cycle 3 split in two by an extra edge
    result = judge(record(tmp_path / "divider.txt", asked, counted), asked)
    assert result["errors"] >= 2


def test_stalled_divider_fails(tmp_path):
    asked = [31, 30, 29, 32, 30, 31, 32, 31]
    path = record(tmp_path / "divider.txt", asked, asked[:3])    # mod0 stops after three cycles
    with pytest.raises(ValueError, match="cycles after the release"):
        judge(path, asked)


def test_record_too_short_fails(tmp_path):
    asked = [31, 30, 29, 32]
    path = record(tmp_path / "divider.txt", asked)
    with pytest.raises(ValueError, match="cycles after the release"):
        judge(path, asked + [30, 31, 30, 31])


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        post.load(tmp_path / "divider.txt")


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="garbled"):
        post.load(CASES / "divider_garbled.txt")


def test_record_without_release_fails(tmp_path):
    asked = [31, 30, 29, 32]
    path = record(tmp_path / "divider.txt", asked)
    wave = post.load(path)
    wave["run"][:] = 0.0
    with pytest.raises(ValueError, match="0 source releases"):
        post.judge("run", "n305", 3.2e9, wave, lambda n: np.resize(asked, n)[:n], 1, 4, VDD)


# ------------------------------------------------------------------------------
# One cell's count
# ------------------------------------------------------------------------------

def test_cell_count_known_answers():
    clock = np.arange(20.0)
    ends = np.array([0.2, 9.8])
    outputs = np.array([0.5, 3.5, 5.5, 7.5, 9.5])          # 3, 2, 2, 2 periods
    assert post.cell_count_errors(clock, outputs, ends, 1) == 0
    assert post.cell_count_errors(clock, outputs, ends, 0) == 1
    assert post.cell_count_errors(clock, outputs, ends, 2) == 1
    slipped = np.array([0.5, 3.5, 7.5, 9.5])               # a period of 4
    assert post.cell_count_errors(clock, slipped, ends, 1) == 1
    swapped = np.array([0.5, 2.5, 5.5, 7.5, 9.5])          # the swallow one period late
    assert post.cell_count_errors(clock, swapped, ends, 1) == 0
    assert post.cell_count_errors(clock, swapped, np.array([0.2, 4.0]), 1) == 1


def test_cell_count_takes_the_period_that_ends_first_in_the_span():
    clock = np.arange(20.0)
    outputs = np.array([0.5, 3.5, 5.5, 7.5])
    assert post.cell_count_errors(clock, outputs, np.array([1.0, 8.0]), 1) == 0
    assert post.cell_count_errors(clock, outputs, np.array([4.0, 8.0]), 0) == 0


def test_cell_count_without_outputs_fails():
    clock = np.arange(10.0)
    assert post.cell_count_errors(clock, np.array([2.5]), np.array([0.2, 9.0]), 0) == 1
    assert post.cell_count_errors(clock, np.array([]), np.array([0.2, 9.0]), 1) == 1


# ------------------------------------------------------------------------------
# Speed plateaus
# ------------------------------------------------------------------------------

def stepped_record(path, plateaus, counted):
    """A record whose input runs at each plateau's frequency in turn and
    whose chain counts counted[k] input periods in cycle k; mod0 rises a
    quarter period after the clock edge that starts a cycle. A cycle of 0
    ends the record's cycles there, as a stalled chain would."""
    edges, t = [], 0.0
    for begin, end, frequency in plateaus:
        period = 1 / frequency
        t = max(t, begin)
        while t < end:
            edges.append(t)
            t += period
    edges = np.array(edges)
    starts, index = [], 4
    for length in counted:
        if length == 0:
            break
        starts.append(index)
        index += length
        if index >= edges.size:
            break
    step = 0.25 * (edges[1] - edges[0])
    time = np.arange(0.0, edges[-1] + 4 * step, step / 4)
    wave = {name: np.zeros(time.size) for name in post.NAMES}
    for edge in edges:
        wave["clk"][(time >= edge) & (time < edge + 2 * step)] = VDD
    for start in starts:
        edge = edges[start] + step
        wave["mod0"][(time >= edge) & (time < edge + 4 * step)] = VDD
    for name in ("fo0", "fo1", "fo2", "fo3"):
        wave[name][:] = 0.0
    header = "time " + " ".join(f"v({name})" for name in post.NAMES)
    columns = [time] + [wave[name] for name in post.NAMES]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header, comments="")
    return path


PLATEAUS = [(0.0, 40e-9, 3.5e9), (40e-9, 60e-9, 3.8e9), (60e-9, 80e-9, 4.2e9)]


def plateau_errors(tmp_path, counted):
    wave = post.load(stepped_record(tmp_path / "divider.txt", PLATEAUS, counted))
    return [point["errors"] for point in post.judge_plateaus(wave, PLATEAUS, 31, 1, VDD)]


def test_plateaus_of_a_clean_chain(tmp_path):
    assert plateau_errors(tmp_path, [31] * 20) == [0, 0, 0]


def test_plateau_with_a_wrong_count_fails(tmp_path):
    counted = [31] * 20
    counted[5] = 33                          # the one whole cycle of the second plateau
    errors = plateau_errors(tmp_path, counted)
    assert errors[1] == 1 and errors[0] == 0


def test_plateau_with_a_stalled_chain_fails(tmp_path):
    counted = [31] * 5 + [0]                 # the chain stops counting on the second plateau
    errors = plateau_errors(tmp_path, counted)
    assert errors[0] == 0
    assert errors[1] >= 1 and errors[2] == 1


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

TANK = {"frequency": 3.2e9, "amplitude": 0.5, "vcm": 0.5}


def fake(kind, asked, errors=0, frequency=3.2e9, cells=(0, 0, 0, 0)):
    return {"name": kind, "kind": kind, "frequency": frequency, "asked": np.array(asked),
            "lengths": np.array(asked), "errors": errors, "register_errors": 0,
            "cells": list(cells), "divider_w": 1e-3, "buffer_w": 3e-3}


def point(frequency, errors=0, cells=(0, 0, 0, 0)):
    return {"frequency": frequency, "errors": errors, "cells": list(cells),
            "lengths": np.array([31])}


def sweep_records():
    up = list(range(16, 64))
    down = list(range(63, 15, -1))
    return [fake("fixed", up), fake("fixed", down), fake("fixed", [16, 63, 16])]


def modulator_records(errors=0):
    return [fake("n306", [31, 29, 32, 30, 31], errors), fake("n305", [30, 31, 30, 31, 30])]


def test_summary_of_a_clean_bench():
    figures = post.summary(sweep_records() + modulator_records(), needed=2)
    assert figures["count_errors"] == 0
    assert figures["crossings_up"] == 1 and figures["crossings_down"] == 1
    assert figures["divider_mw"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert "fmax_ghz" not in figures


def test_summary_adds_errors_of_every_judged_run():
    records = sweep_records() + modulator_records(errors=2)
    figures = post.summary(records, needed=2)
    assert figures["count_errors"] == 2
    assert figures["errors_n306"] == 2


def test_summary_counts_wrong_fixed_cycles():
    records = sweep_records()
    records[0]["errors"] = 1
    figures = post.summary(records + modulator_records(), needed=2)
    assert figures["count_errors"] == 1 and figures["errors_fixed"] == 1


def test_summary_fails_without_a_crossing():
    records = sweep_records() + [fake("n306", [31, 30, 31, 29, 30]),
                                 fake("n305", [30, 31, 30, 31, 30])]
    with pytest.raises(ValueError, match="0 crossings from 31 to 32 and 0 back"):
        post.summary(records, needed=2)


def test_summary_fails_with_one_direction_only():
    records = sweep_records() + [fake("n306", [31, 30, 32, 32]),
                                 fake("n305", [30, 31, 30, 31, 30])]
    with pytest.raises(ValueError, match="1 crossings from 31 to 32 and 0 back"):
        post.summary(records, needed=2)


def test_summary_needs_two_predecessors_in_the_full_sweep():
    records = [fake("fixed", [63] + list(range(16, 64))), fake("fixed", [20, 21])]
    with pytest.raises(ValueError, match="fewer than 2 different moduli"):
        post.summary(records + modulator_records(), needed=2)
    figures = post.summary(records + modulator_records(), needed=1)
    assert figures["count_errors"] == 0


def test_summary_needs_every_modulus():
    records = [fake("fixed", list(range(16, 63)))]
    with pytest.raises(ValueError, match=r"moduli never judged: \[63\]"):
        post.summary(records + modulator_records(), needed=1)


def test_summary_needs_at_least_one_predecessor():
    with pytest.raises(ValueError, match="at least one needed"):
        post.summary(sweep_records() + modulator_records(), needed=0)


def test_summary_needs_modulator_runs():
    with pytest.raises(ValueError, match="both fixed-modulus and modulator runs"):
        post.summary(sweep_records(), needed=1)


# ------------------------------------------------------------------------------
# Speed figures
# ------------------------------------------------------------------------------

def test_speed_of_a_clean_sweep():
    speed = [point(3.8e9), point(4.0e9, 0, (0, 1, 0, 0)), point(4.2e9)]
    figures = post.speed_summary(speed, TANK, 1.2)
    assert figures["fmax_ghz"] == pytest.approx(3.8, rel=1e-6, abs=0)
    assert figures["margin_pct"] == pytest.approx(18.75, rel=1e-6, abs=0)
    assert figures["margin_target_ghz"] == pytest.approx(3.84, rel=1e-6, abs=0)
    assert figures["cell1_fmax_ghz"] == pytest.approx(4.2, rel=1e-6, abs=0)
    assert figures["cell2_fmax_ghz"] == pytest.approx(3.8, rel=1e-6, abs=0)
    assert figures["errors_speed_4000"] == 0


def test_speed_stops_at_a_wrong_chain_count():
    speed = [point(3.8e9), point(4.0e9, 1), point(4.2e9)]
    figures = post.speed_summary(speed, TANK, 1.2)
    assert figures["fmax_ghz"] == pytest.approx(3.8, rel=1e-6, abs=0)
    assert figures["errors_speed_4000"] == 1


def test_speed_with_a_failing_first_plateau_is_zero():
    figures = post.speed_summary([point(3.5e9, 1), point(3.8e9)], TANK, 1.2)
    assert figures["fmax_ghz"] == 0.0
    assert figures["margin_pct"] == pytest.approx(-100, rel=1e-6, abs=0)


def test_speed_of_the_full_sweep_takes_the_count_runs():
    records = sweep_records() + modulator_records(errors=2)
    figures = post.speed_summary([point(3.8e9)], TANK, 1.2, records)
    assert figures["fmax_ghz"] == 0.0
    figures = post.speed_summary([point(3.8e9)], TANK, 1.2, sweep_records())
    assert figures["fmax_ghz"] == pytest.approx(3.8, rel=1e-6, abs=0)


def test_speed_check_at_the_margin_gives_the_margin_exactly():
    top = 3.157e9
    tank = {"frequency": top, "amplitude": 0.5, "vcm": 0.55}
    figures = post.speed_summary([point(1.2 * top)], tank, 1.2)
    assert figures["margin_pct"] >= 20
    assert figures["margin_pct"] == pytest.approx(20, rel=0, abs=1e-6)
    figures = post.speed_summary([point(1.2 * top, 1)], tank, 1.2)
    assert figures["margin_pct"] == -100


def test_speed_needs_a_plateau():
    with pytest.raises(ValueError, match="no speed plateau or check run"):
        post.speed_summary([], TANK, 1.2)


def test_speed_needs_a_tank_frequency():
    with pytest.raises(ValueError, match="band top"):
        post.speed_summary([point(3.8e9)], {"frequency": float("nan"), "amplitude": 0.5,
                                            "vcm": 0.5}, 1.2)


def test_highest_frequency_stops_at_the_first_failure():
    assert post.highest([3.2, 3.6, 4.0, 4.4], [True, True, False, True]) == 3.6
    assert post.highest([3.2, 3.6], [False, True]) == 0.0


# ------------------------------------------------------------------------------
# The bench's plans
# ------------------------------------------------------------------------------

def bench():
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import divider_bench
    return divider_bench


@pytest.mark.parametrize("mode, needed", [("full", 2), ("moduli", 1)])
def test_sweep_plan_asks_every_modulus(mode, needed):
    divider_bench = bench()
    records = []
    modulator = []
    for kind, _, words, first, count in divider_bench.Plan(mode).jobs():
        if kind == "fixed":
            asked = post.schedule_asked(words, first + count)[first - 1:]
            records.append(fake("fixed", asked))
        else:
            n_int, frac = mash.fraction_word(words)
            modulator.append(post.modulator_asked(n_int, frac, first + count)[first - 1:])
    seen = post.predecessors(records)
    assert all(len(seen[m]) >= needed for m in range(16, 64))
    up, down = post.crossings_3132(np.concatenate(modulator))
    assert up >= 1 and down >= 1


def test_moduli_and_speed_plans_are_apart():
    divider_bench = bench()
    assert divider_bench.Plan("moduli").plateaus == ()
    assert divider_bench.Plan("speed").jobs() == []
    check = divider_bench.Plan("speed")
    assert check.plateaus == () and check.check[1:] == list(divider_bench.CHECK_WORDS)
    assert 31 in check.check and 63 in check.check
    assert post.crossings_3132(check.check) == (3, 3)
    job = divider_bench.check_job(check, {"frequency": 3.157e9})
    assert job[5] == pytest.approx(1.2 * 3.157e9, rel=1e-6, abs=0)
    full = divider_bench.Plan("full")
    assert full.jobs() and divider_bench.MARGIN in full.plateaus
    assert not full.quiet and divider_bench.Plan("moduli").quiet


def test_plateaus_follow_one_another():
    divider_bench = bench()
    plateaus = divider_bench.plateau_plan(3.2e9, (1.1, 1.2, 1.3))
    assert plateaus[0][0] == 0.0
    for (_, end, _), (begin, _, _) in zip(plateaus[:-1], plateaus[1:]):
        assert begin == pytest.approx(end, rel=1e-6, abs=0)
    assert [p[2] for p in plateaus] == pytest.approx([3.52e9, 3.84e9, 4.16e9], rel=1e-6, abs=0)
    assert plateaus[1][1] - plateaus[1][0] == pytest.approx(2.5 * 31 / 3.84e9, rel=1e-6, abs=0)


def test_chunks_keep_each_predecessor():
    divider_bench = bench()
    words = divider_bench.turns()
    pieces = divider_bench.chunks(words, 2)
    assert pieces[0][1:] + pieces[1][1:] == words
    assert pieces[1][0] == pieces[0][-1]
    assert sorted(words) == list(range(16, 64))
