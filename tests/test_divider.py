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
# Bench figures
# ------------------------------------------------------------------------------

def fake(kind, asked, errors=0, frequency=3.2e9, cells=(0, 0, 0, 0, 0)):
    return {"name": kind, "kind": kind, "frequency": frequency, "asked": np.array(asked),
            "lengths": np.array(asked), "errors": errors, "register_errors": 0,
            "cells": list(cells), "divider_w": 1e-3, "buffer_w": 3e-3}


def sweep_records():
    up = list(range(16, 64))
    down = list(range(63, 15, -1))
    return [fake("fixed", up), fake("fixed", down), fake("fixed", [16, 63, 16])]


def modulator_records(errors=0):
    return [fake("n306", [31, 29, 32, 30, 31], errors), fake("n305", [30, 31, 32, 31, 30])]


def test_summary_of_a_clean_bench():
    speed = [fake("speed", [31, 32], 0, 3.8e9), fake("speed", [31, 32], 1, 4.0e9,
                                                     (0, 1, 0, 0, 0))]
    figures = post.summary(sweep_records() + modulator_records() + speed, 3.2e9, 3.2e9)
    assert figures["count_errors"] == 0
    assert figures["crossings_up_n306"] == 1 and figures["crossings_down_n306"] == 1
    assert figures["fmax_ghz"] == pytest.approx(3.8, rel=1e-6, abs=0)
    assert figures["margin_pct"] == pytest.approx(18.75, rel=1e-6, abs=0)
    assert figures["cell1_fmax_ghz"] == pytest.approx(4.0, rel=1e-6, abs=0)
    assert figures["cell2_fmax_ghz"] == pytest.approx(3.8, rel=1e-6, abs=0)
    assert figures["divider_mw"] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_summary_adds_errors_of_every_judged_run():
    figures = post.summary(sweep_records() + modulator_records(errors=2), 3.2e9, 3.2e9)
    assert figures["count_errors"] == 2
    assert figures["errors_n306"] == 2
    assert figures["fmax_ghz"] == 0.0


def test_summary_fails_without_a_crossing():
    records = sweep_records() + [fake("n306", [31, 30, 31, 29, 30]),
                                 fake("n305", [30, 31, 32, 31, 30])]
    with pytest.raises(ValueError, match="n306: 0 crossings"):
        post.summary(records, 3.2e9, 3.2e9)


def test_summary_fails_with_one_direction_only():
    records = sweep_records() + [fake("n306", [31, 30, 32, 32]),
                                 fake("n305", [30, 31, 32, 31, 30])]
    with pytest.raises(ValueError, match="n306: 1 crossings from 31 to 32 and 0 back"):
        post.summary(records, 3.2e9, 3.2e9)


def test_summary_needs_two_predecessors():
    records = [fake("fixed", list(range(16, 64))), fake("fixed", [20, 21])]
    with pytest.raises(ValueError, match="fewer than two different moduli"):
        post.summary(records + modulator_records(), 3.2e9, 3.2e9)


def test_highest_frequency_stops_at_the_first_failure():
    assert post.highest([3.2, 3.6, 4.0, 4.4], [True, True, False, True]) == 3.6
    assert post.highest([3.2, 3.6], [False, True]) == 0.0


# ------------------------------------------------------------------------------
# The bench's plan
# ------------------------------------------------------------------------------

def test_sweep_plan_asks_every_modulus_after_two_others():
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import divider_bench as bench

    records = []
    for job in bench.plan():
        kind, _, _, words, first, count = job
        if kind == "fixed":
            asked = post.schedule_asked(words, first + count)[first - 1:]
            records.append(fake("fixed", asked))
    seen = post.predecessors(records)
    assert all(len(seen[m]) >= 2 for m in range(16, 64))
    modulator = [job for job in bench.plan() if job[0] in bench.RATIOS]
    for kind, _, _, ratio, first, count in modulator:
        n_int, frac = mash.fraction_word(ratio)
        asked = post.modulator_asked(n_int, frac, first + count)[first - 1:]
        up, down = post.crossings_3132(asked)
        assert up >= 1 and down >= 1, kind
