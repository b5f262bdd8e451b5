# ==============================================================================
# test_logic_report.py           case totals and the reset test's log
# ==============================================================================

import json

import pytest

from tb.logic.report import load_results, summarise, uncalibrated
from tb.reset_test import count_unknown


# ------------------------------------------------------------------------------
# Case totals
# ------------------------------------------------------------------------------

def write(tmp_path, results):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps(results))
    return path


def test_totals_count_failed_checks(tmp_path):
    results = [
        {"name": "b", "checks": [[True, "x"], [False, "lock shown"], [False, "gate open"]]},
        {"name": "a", "checks": [[True, "x"]]},
    ]
    lines, failures, cases, misses = summarise(load_results(write(tmp_path, results)),
                                               ["a", "b", "c"])
    assert lines == ["case a: pass",
                     "case b: FAIL lock shown; gate open",
                     "case c: FAIL did not run"]
    assert (failures, cases, misses) == (3, 3, 0)


def test_listed_misses_print_but_do_not_fail(tmp_path):
    results = [
        {"name": "a", "checks": [[True, "x"]], "misses": ["group 2 chosen, group 1 is nearest"]},
        {"name": "b", "checks": [[False, "lock shown"]], "misses": ["m1", "m2"]},
    ]
    lines, failures, cases, misses = summarise(load_results(write(tmp_path, results)), ["a", "b"])
    assert lines == ["case a: pass",
                     "case a: listed miss, group 2 chosen, group 1 is nearest",
                     "case b: FAIL lock shown",
                     "case b: listed miss, m1",
                     "case b: listed miss, m2"]
    assert (failures, cases, misses) == (1, 2, 3)
    with pytest.raises(ValueError, match="garbled misses"):
        load_results(write(tmp_path, [{"name": "a", "checks": [[True, "x"]], "misses": [3]}]))


def test_case_without_checks_fails(tmp_path):
    lines, failures, _, _ = summarise(load_results(write(tmp_path, [{"name": "a", "checks": []}])), ["a"])
    assert lines == ["case a: FAIL made no check"] and failures == 1


def test_garbled_results_fail(tmp_path):
    with pytest.raises(ValueError):
        load_results(write(tmp_path, [{"name": "a", "checks": [["yes", "x"]]}]))
    with pytest.raises(ValueError):
        load_results(write(tmp_path, {"name": "a"}))
    with pytest.raises(ValueError):
        summarise([{"name": "z", "checks": []}], ["a"])
    path = tmp_path / "cut.json"
    path.write_text('[{"name": "a", "checks": [[tr')
    with pytest.raises(ValueError):
        load_results(path)
    with pytest.raises(OSError):
        load_results(tmp_path / "missing.json")


def test_uncalibrated_counts_cold_starts_without_the_note(tmp_path):
    results = [
        {"name": "cold_a", "checks": [[True, "x"]], "notes": {"calibrated": True}},
        {"name": "cold_b", "checks": [[False, "cal_fail"]], "notes": {"calibrated": False}},
        {"name": "cold_c", "checks": [[True, "x"]], "notes": {}},
        {"name": "cold_d", "checks": [[True, "x"]], "notes": {"calibrated": 1}},
    ]
    loaded = load_results(write(tmp_path, results))
    assert uncalibrated(loaded, ["cold_a"]) == 0
    assert uncalibrated(loaded, ["cold_b", "cold_a"]) == 1
    # no note, a note that is not true and a case that never ran all count
    assert uncalibrated(loaded, ["cold_a", "cold_b", "cold_c", "cold_d", "cold_e"]) == 4


# ------------------------------------------------------------------------------
# Reset log
# ------------------------------------------------------------------------------

def test_reset_log_counts_each_output_once():
    log = "unknown band\nchecked\nunknown band\nunknown lock\nchecked\noutputs 20\n"
    assert count_unknown(log) == (["band", "lock"], 2, 20)
    assert count_unknown("checked\noutputs 20\n") == ([], 1, 20)


def test_reset_log_must_finish():
    with pytest.raises(ValueError):
        count_unknown("checked\nunknown band\n")
    with pytest.raises(ValueError):
        count_unknown("outputs 20\n")
    with pytest.raises(ValueError):
        count_unknown("checked\noutputs x\n")


# ------------------------------------------------------------------------------
# Bench decoding
# ------------------------------------------------------------------------------

def test_observation_fields():
    from tb.logic.engine import field, status_bits
    word = (1 << 0) | (37 << 14) | (0b011 << 24) | (31 << 27) | (0xDEADBEEF << 33)
    assert field(word, "lock") == 1 and field(word, "ref_lost") == 0
    assert field(word, "code") == 37
    assert field(word, "grp") == 0b011
    assert field(word, "modulus") == 31
    assert field(word, "prdata") == 0xDEADBEEF
    bits = status_bits(0b1000_0101)
    assert (bits["lock"], bits["cal_fail"], bits["hop_taken"], bits["ref_lost"]) == (1, 1, 1, 0)


def test_reference_grid():
    from tb.logic.engine import Reference
    grid = Reference(1234)
    # rising edges on the origin and every 10 ns after it, falling between
    assert grid.next_edge(1233) == (1234, True)
    assert grid.next_edge(1234) == (6234, False)
    assert grid.next_edge(6234) == (11234, True)
    grid.shift(3e-9)
    assert grid.next_edge(6234) == (9234, False)


def test_ratio_words():
    from tb.logic.logic_cases import ratio_word, word_ratio
    assert ratio_word(30.6) == 0x1E99999A
    assert ratio_word(29.2) == 0x1D333333
    assert ratio_word(30.5 + 2 ** -12) == 0x1E801000
    assert word_ratio(0x1E800000) == 30.5
