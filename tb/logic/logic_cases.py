# ==============================================================================
# logic_cases.py                 cases of the logic bench
# ==============================================================================

import json
import os
import random
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.simtime import get_sim_time  # noqa: E402

from tb.plant import (F_REF, T_REF, BandTable, LoopParameters, Plant,  # noqa: E402
                         dac_voltage, group_of, load_band_tables)
from tb.logic.engine import (CODES, CTRL, HOP, LOCK, RATIO, STATUS,  # noqa: E402
                             Engine, status_bits)

TABLES = ROOT / "tests" / "cases" / "logic_group_curves.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")

# Cold starts over the whole ratio range
COLD_RATIOS = tuple(round(29.2 + 0.1 * k, 1) for k in range(15))

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

COLD_LIMIT       = 40000     # reference cycles from enable to lock or cal_fail
RELOCK_LIMIT     = 8000
LOST_CYCLES      = 4         # ref_lost after the first missing edge, in lock
LOST_CYCLES_OPEN = 6         # out of lock two quiet divider cycles are needed
SETTLE_CYCLES    = 600
VCTRL_TOLERANCE  = 0.030
RESTORE_ERROR    = 0.015
LOCK_RANGE       = (0.5, 1.3)
PRESET_CODE      = 29
GAIN_CODES       = (20, 46)
GATE_WAIT        = 400
GAIN_TARGET      = 80e6
LONG_CYCLES      = 100000


def ratio_word(ratio):
    n_int = int(ratio)
    frac = int(round((ratio - n_int) * (1 << 24)))
    return (n_int << 24) | frac


def word_ratio(word):
    return (word >> 24) + (word & 0xFFFFFF) / (1 << 24)


# ------------------------------------------------------------------------------
# Case context
# ------------------------------------------------------------------------------

class Case:

    def __init__(self, name, table, vdd, seed, loop=None):
        self.name = name
        self.table = table
        self.vdd = vdd
        self.rng = random.Random(seed)
        self.loop = loop or LoopParameters()
        self.checks = []
        self.misses = []
        self.notes = {}
        self.eng = None

    def check(self, ok, reason):
        self.checks.append((bool(ok), reason))
        return bool(ok)

    def listed(self, ok, reason):
        """A known miss of the design: printed with the case, not counted as a failure."""
        if not ok:
            self.misses.append(reason)
        return bool(ok)

    @property
    def failures(self):
        return [reason for ok, reason in self.checks if not ok]


def make_engine(dut, case):
    plant = Plant(case.table, case.vdd, case.loop)
    plant.phase = case.rng.random() * 30
    start = int(get_sim_time(unit="ps"))
    case.eng = Engine(dut, plant, start, phase=case.rng.uniform(1e-9, 9e-9))
    return case.eng


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------

def target_of(word):
    return word_ratio(word) * F_REF


def reset(case):
    eng = case.eng
    for name in ("rst_n", "stby_req", "psel", "penable", "pwrite", "cmp_q"):
        eng.drive(name, 0)
    yield from eng.wait(3)
    eng.drive("rst_n", 1)
    # random window phase: the windows count from a random reference cycle
    yield from eng.wait(case.rng.randint(4, 260))


def cold_start(case, word, expect_lock=True):
    eng = case.eng
    yield from reset(case)
    yield from eng.apb_write(RATIO, word)
    yield from eng.apb_write(CTRL, 1)
    start = eng.now
    ticks = yield from eng.wait_until(lambda: eng.get("lock") or eng.get("cal_fail"), COLD_LIMIT)
    if expect_lock:
        case.check(ticks is not None and eng.get("lock"),
                   f"no lock within {COLD_LIMIT} cycles (cal_fail {eng.get('cal_fail')})")
    return start, ticks


def band_error(case, band, group, target):
    return case.table.frequency(band, group, dac_voltage(PRESET_CODE, case.vdd)) - target


def judge_lock(case, word, since):
    """Lock point, band choice, gate, record and no false loss after a cold start."""
    eng = case.eng
    target = target_of(word)
    band, group = eng.get("band"), group_of(eng.get("grp"))
    point = case.table.lock_point(band, group, target)
    point_ok = case.check(point is not None and LOCK_RANGE[0] <= point <= LOCK_RANGE[1],
                          f"band {band} group {group}: lock point {point} outside 0.5 to 1.3 V")

    # the kept band is the one nearer the target, within two counts
    count_hz = F_REF * word_ratio(word) / 2048
    errors = {b: abs(band_error(case, b, group, target)) for b in range(16)}
    best = min(errors, key=errors.get)
    band_ok = case.check(errors[band] <= errors[best] + 2 * count_hz,
                         f"kept band {band} is {errors[band] / 1e6:.1f} MHz off, band {best} "
                         f"{errors[best] / 1e6:.1f} MHz")
    case.notes["calibrated"] = point_ok and band_ok

    # group nearest 80 MHz/V as the logic measures it: counts at DAC codes
    # 20 and 46, which are 0.70 and 1.11 V at 1.8 V and taken as that far apart
    low, high = (dac_voltage(code, case.vdd) for code in GAIN_CODES)
    span = dac_voltage(GAIN_CODES[1], 1.8) - dac_voltage(GAIN_CODES[0], 1.8)
    gains = [(case.table.frequency(band, g, high) - case.table.frequency(band, g, low)) / span
             for g in range(4)]
    best_distance = min(abs(k - GAIN_TARGET) for k in gains)
    case.check(abs(gains[group] - GAIN_TARGET) <= best_distance + 5e6,
               f"group {group} gives {gains[group] / 1e6:.1f} MHz/V, best is "
               f"{best_distance / 1e6:.1f} MHz/V from 80")

    # The same choice from counts at exactly 0.7 and 1.1 V. The DAC follows vdd, so away
    # from 1.8 V the logic can pick another group; kept as a listed miss of the design.
    true_gains = [(case.table.frequency(band, g, 1.1) - case.table.frequency(band, g, 0.7)) / 0.4
                  for g in range(4)]
    true_best = min(range(4), key=lambda g: abs(true_gains[g] - GAIN_TARGET))
    case.listed(group == true_best,
                f"group {group} chosen, group {true_best} is nearest 80 MHz/V between 0.7 "
                f"and 1.1 V ({true_gains[group] / 1e6:.1f} against "
                f"{true_gains[true_best] / 1e6:.1f} MHz/V)")
    case.notes["band_group"] = [band, group]
    case.notes["lock_point_v"] = point
    case.notes["gain_at_lock_mhz_per_v"] = (case.table.gain(band, group, point) / 1e6
                                           if point is not None else None)
    case.check(eng.first_change("ref_lost", 1, since) is None, "false ref_lost during calibration")
    return point


def settle_and_record(case, point):
    """Wait for the record and check its rounding and the settled vctrl."""
    eng = case.eng
    ticks = yield from eng.wait_until(lambda: eng.get("dac_half") == 1, 200)
    case.check(ticks is not None, "no vctrl record after lock")
    case.check(eng.get("gate_en") == 1, "gate closed after lock")
    v_start = eng.plant.v_c1
    yield from eng.wait_until(lambda: eng.get("dac_half") == 0, 400)
    v_end = eng.plant.v_c1
    codes = yield from eng.apb_read(CODES)
    record = (codes >> 8) & 0x3F
    lsb = case.vdd / 114.5
    error = abs(dac_voltage(record, case.vdd) - 0.5 * (v_start + v_end))
    case.check(error <= 0.5 * lsb + 0.002 + abs(v_end - v_start),
               f"record {record} is {1e3 * error:.1f} mV from C1, not the nearest code")
    yield from eng.wait(SETTLE_CYCLES)
    if point is not None:
        case.check(abs(eng.plant.v_c1 - point) <= VCTRL_TOLERANCE,
                   f"C1 at {eng.plant.v_c1:.3f} V, lock point {point:.3f} V")
    return record


def locked_session(case, word):
    start, ticks = yield from cold_start(case, word)
    if ticks is None or not case.eng.get("lock"):
        return None
    point = judge_lock(case, word, start)
    yield from settle_and_record(case, point)
    return point


def status(case):
    word = yield from case.eng.apb_read(STATUS)
    return status_bits(word)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def case_cold_start(case, ratio):
    """Cold start that must lock on the band nearest the target with its lock
    point inside 0.5 to 1.3 V; notes["calibrated"] records that outcome."""
    word = ratio_word(ratio)
    case.notes["calibrated"] = False
    point = yield from locked_session(case, word)
    if point is None:
        return
    bits = yield from status(case)
    case.check(bits["codes_valid"] == 1 and bits["cal_fail"] == 0,
               f"status after lock {bits}")


def case_recount_walk(case, ratio, band, group):
    """Cold start whose chosen group moves the target two bands from the
    search's pair, so the recount must walk to it."""
    yield from case_cold_start(case, ratio)
    case.check((case.eng.get("band"), group_of(case.eng.get("grp"))) == (band, group),
               f"band {case.eng.get('band')} group {group_of(case.eng.get('grp'))} kept, "
               f"band {band} group {group} expected")


def case_cal_fail(case, ratio):
    eng = case.eng
    word = ratio_word(ratio)
    start, ticks = yield from cold_start(case, word, expect_lock=False)
    case.check(ticks is not None and eng.get("cal_fail") == 1, "cal_fail not raised")
    case.check(eng.first_change("lock", 1, start) is None, "lock shown")
    yield from eng.wait(300)
    case.check(eng.get("gate_en") == 0, "gate open after cal_fail")
    case.check(eng.get("en_cp") == 0 and eng.get("en_pfd") == 0, "loop closed after cal_fail")
    case.check(eng.first_change("gate_en", 1, start) is None, "gate opened during calibration")
    bits = yield from status(case)
    case.check(bits["codes_valid"] == 0, "codes valid after cal_fail")


def case_steady_error(case, ratio, error):
    eng = case.eng
    word = ratio_word(ratio)
    yield from reset(case)
    yield from eng.apb_write(RATIO, word)
    yield from eng.apb_write(CTRL, 1)
    start = eng.now
    ticks = yield from eng.wait_until(lambda: eng.get("en_pfd") == 1, COLD_LIMIT)
    if not case.check(ticks is not None, "loop never closed"):
        return
    eng.plant.pin_frequency(target_of(word) * (1 + error))
    ticks = yield from eng.wait_until(lambda: eng.get("cal_fail") == 1, 6000)
    case.check(eng.first_change("lock", 1, start) is None,
               f"lock shown with a steady {100 * error:+.2f}% error")
    case.check(ticks is not None, "cal_fail not raised after 16 windows")


def lose_reference(case, level, cycles, locked):
    """Stop the reference at level for cycles; check detection and return times."""
    eng = case.eng
    band, grp = eng.get("band"), eng.get("grp")
    eng.stop_reference(level)
    yield from eng.wait_until(lambda: not eng.reference.running, 3)
    stop = eng.last_edge
    first_missing = stop + T_REF / 2
    yield from eng.wait(cycles)
    lost = eng.first_change("ref_lost", 1, stop)
    limit = LOST_CYCLES if locked else LOST_CYCLES_OPEN
    if lost is not None:
        case.notes["ref_lost_cycles"] = (lost - first_missing) / T_REF
    case.check(lost is not None and lost - first_missing <= limit * T_REF,
               f"ref_lost {'never' if lost is None else f'{(lost - first_missing) / T_REF:.2f} cycles'}"
               f" after the first missing edge, limit {limit}")
    pump_off = eng.first_change("en_cp", 0, stop)
    if locked:
        case.check(pump_off is not None and pump_off - first_missing <= limit * T_REF,
                   "pump not disabled within the limit")
        case.check(eng.get("gate_en") == 1, "gate closed during the loss")
        case.check(eng.dividing and eng.get("en_osc") == 1, "output stopped during the loss")
    case.check(eng.get("band") == band and eng.get("grp") == grp, "codes moved during the loss")
    eng.start_reference()
    return stop


def recovery(case, point, stop):
    eng = case.eng
    ticks = yield from eng.wait_until(lambda: eng.get("lock") == 1 and eng.get("ref_lost") == 0,
                                      RELOCK_LIMIT)
    case.check(ticks is not None, "no relock after the reference came back")
    case.check(eng.first_change("preset", 1, stop) is None, "vctrl restored after a loss in lock")
    case.check(eng.first_change("code", GAIN_CODES[0], stop) is None, "calibration rerun")
    yield from eng.wait(SETTLE_CYCLES)
    case.check(abs(eng.plant.v_c1 - point) <= VCTRL_TOLERANCE,
               f"C1 at {eng.plant.v_c1:.3f} V after recovery, lock point {point:.3f} V")


def case_loss_in_lock(case, ratio, level, cycles):
    point = yield from locked_session(case, ratio_word(ratio))
    if point is None:
        return
    stop = yield from lose_reference(case, level, cycles, locked=True)
    yield from recovery(case, point, stop)


def case_loss_in_calibration(case, ratio, trigger):
    eng = case.eng
    word = ratio_word(ratio)
    yield from reset(case)
    yield from eng.apb_write(RATIO, word)
    yield from eng.apb_write(CTRL, 1)
    ticks = yield from eng.wait_until(trigger, COLD_LIMIT)
    if not case.check(ticks is not None, "calibration never reached the point of loss"):
        return
    yield from eng.wait(case.rng.randint(20, 200))
    stop = yield from lose_reference(case, case.rng.randint(0, 1), 30, locked=False)
    yield from eng.wait(40)
    bits = yield from status(case)
    case.check(bits["calibrating"] == 1 and bits["codes_valid"] == 0,
               f"calibration not restarted: {bits}")
    start = eng.now
    ticks = yield from eng.wait_until(lambda: eng.get("lock") or eng.get("cal_fail"), COLD_LIMIT)
    case.check(ticks is not None and eng.get("lock"), "no lock after the restart")
    if eng.get("lock"):
        case.check(eng.first_change("band", 8, start - 60 * T_REF) is not None
                   or eng.get("band") == 8, "search did not start again from band 8")
        judge_lock(case, word, start)
    del stop


def case_phase_step(case, ratio, step):
    eng = case.eng
    point = yield from locked_session(case, ratio_word(ratio))
    if point is None:
        return
    since = eng.now
    eng.reference.shift(step)
    yield from eng.wait(RELOCK_LIMIT)
    case.check(eng.first_change("ref_lost", 1, since) is None, "false ref_lost on a phase step")
    case.check(eng.get("lock") == 1, "no lock after a phase step")
    case.check(eng.first_change("preset", 1, since) is None, "calibration after a phase step")
    case.check(abs(eng.plant.v_c1 - point) <= VCTRL_TOLERANCE,
               f"C1 at {eng.plant.v_c1:.3f} V after a phase step, lock point {point:.3f} V")
    case.notes["lock_dropped"] = eng.first_change("lock", 0, since) is not None


def case_long_lock(case, ratio, cycles):
    eng = case.eng
    point = yield from locked_session(case, ratio_word(ratio))
    if point is None:
        return
    since = eng.now
    eng.keep_div_edges = True
    yield from eng.wait(1000)
    eng.keep_div_edges = False
    offsets = []
    for t_div in eng.div_edges:
        nearest = min(eng.ref_rises, key=lambda t: abs(t - t_div))
        offsets.append(t_div - nearest)
    mean = sum(offsets) / len(offsets)
    spread = max(offsets) - min(offsets)
    side = 1 if case.loop.bleed > 0 else -1
    case.notes["offset_ns"] = mean * 1e9
    case.notes["excursion_ns"] = spread * 1e9
    case.check(0.3e-9 < side * mean < 2e-9,
               f"lock offset {mean * 1e9:+.2f} ns for a bleed of {case.loop.bleed:+.2f}")
    case.check(spread > 0.2e-9, f"modulator excursion only {spread * 1e12:.0f} ps")
    yield from eng.wait(cycles)
    case.check(eng.first_change("ref_lost", 1, since) is None, "false ref_lost in lock")
    case.check(eng.first_change("lock", 0, since) is None, "lock dropped in a steady run")


def case_standby(case, ratio, hold_cycles):
    eng = case.eng
    point = yield from locked_session(case, ratio_word(ratio))
    if point is None:
        return
    band, grp = eng.get("band"), eng.get("grp")
    request = eng.now
    eng.drive("stby_req", 1)
    ticks = yield from eng.wait_until(lambda: eng.get("en_osc") == 0, 1000)
    if not case.check(ticks is not None, "standby not entered"):
        return
    record_time = eng.first_change("dac_half", 1, request)
    gate_off = eng.first_change("gate_en", 0, request)
    osc_off = eng.first_change("en_osc", 0, request)
    case.check(record_time is not None, "no record at standby entry")
    case.check(gate_off is not None and osc_off is not None and gate_off < osc_off,
               "gate not closed before the oscillator stopped")
    yield from eng.wait(2)
    case.check(eng.get("en_cp") == 0 and eng.get("div_run") == 0 and eng.get("en_cml") == 0,
               "pump, divider or buffer left on in standby")
    codes = yield from eng.apb_read(CODES)
    record = (codes >> 8) & 0x3F
    v_hold = eng.plant.v_c1
    yield from eng.wait(hold_cycles)
    case.check(eng.get("band") == band and eng.get("grp") == grp, "band or group lost in standby")

    exit_time = eng.now
    eng.drive("stby_req", 0)
    ticks = yield from eng.wait_until(lambda: eng.get("div_run") == 1, 2000)
    if not case.check(ticks is not None, "loop not closed after exit"):
        return
    yield from eng.wait(2)
    restore = eng.first_change("preset", 1, exit_time)
    case.check(restore is not None and eng.level_at("code", restore + 1e-12) == record,
               "vctrl not restored from its record")
    case.notes["restore_error_mv"] = 1e3 * (eng.plant.v_c1 - point)
    case.check(abs(eng.plant.v_c1 - point) <= RESTORE_ERROR,
               f"restore {1e3 * (eng.plant.v_c1 - point):+.1f} mV from the lock point "
               f"(held {1e3 * (v_hold - point):+.1f} mV)")
    release = eng.first_change("div_run", 1, exit_time)
    pfd_on = eng.first_change("en_pfd", 1, exit_time)
    case.check(pfd_on is not None and abs(pfd_on - release - T_REF / 2) < 0.1e-9,
               f"detector enabled {None if pfd_on is None else (pfd_on - release) * 1e9} ns "
               f"after the release, not on the next falling edge")
    ticks = yield from eng.wait_until(lambda: eng.get("gate_en") == 1, GATE_WAIT + 50)
    gate_on = eng.first_change("gate_en", 1, exit_time)
    case.check(gate_on is not None and abs((gate_on - release) / T_REF - GATE_WAIT) <= 2,
               "gate not opened after the programmed wait")
    ticks = yield from eng.wait_until(lambda: eng.get("lock") == 1, RELOCK_LIMIT)
    case.check(ticks is not None, "no lock after standby exit")
    case.check(eng.first_change("code", GAIN_CODES[0], exit_time) is None, "calibration rerun")
    case.check(eng.get("band") == band and eng.get("grp") == grp, "codes changed at exit")


def hop(case, word):
    """Write a hop and return (taken, recalibrated) once its outcome is clear."""
    eng = case.eng
    since = eng.now
    yield from eng.apb_write(RATIO, word | HOP)
    yield from eng.wait(20)
    bits = yield from status(case)
    recalibrating = bits["calibrating"] == 1
    return bits["hop_taken"] == 1 and not recalibrating, recalibrating, since


def check_hop_taken(case, word, since):
    eng = case.eng
    case.check(eng.first_change("preset", 1, since) is None, "vctrl preset at a hop")
    case.check(eng.first_change("gate_en", 0, since) is None, "gate closed at a hop")
    case.check(eng.first_change("lock", 0, since) is None, "lock dropped at a hop")
    ticks = yield from eng.wait_until(lambda: eng.dut.divider_ratio.value.to_unsigned() == word, 100)
    case.check(ticks is not None, "new ratio never reached the modulator")
    ticks = yield from eng.wait_until(lambda: eng.first_change("dac_half", 1, since) is not None,
                                      RELOCK_LIMIT)
    case.check(ticks is not None, "no record after the hop relocked")
    yield from eng.wait(SETTLE_CYCLES)
    band, group = eng.get("band"), group_of(eng.get("grp"))
    point = case.table.lock_point(band, group, target_of(word))
    case.check(point is not None and abs(eng.plant.v_c1 - point) <= VCTRL_TOLERANCE,
               f"C1 at {eng.plant.v_c1:.3f} V after the hop, lock point {point}")


def check_recalibration(case, word, since):
    eng = case.eng
    case.check(eng.first_change("gate_en", 0, since) is not None, "gate left open for a new ratio")
    start = eng.now
    ticks = yield from eng.wait_until(lambda: eng.get("lock") or eng.get("cal_fail"), COLD_LIMIT)
    case.check(ticks is not None and eng.get("lock"), "no lock after recalibration")
    if eng.get("lock"):
        point = judge_lock(case, word, start)
        yield from settle_and_record(case, point)
    active = yield from eng.apb_read(RATIO)
    case.check(active == word, f"active ratio {active:#x}, written {word:#x}")


def case_hops(case, start_ratio, steps, start_point=None):
    """Hops from a calibration; steps are (ratio, expected 'hop' or 'recal')."""
    word = ratio_word(start_ratio)
    point = yield from locked_session(case, word)
    if point is None:
        return
    case.notes["first_lock_point_v"] = point
    if start_point is not None:
        case.check(abs(point - start_point) <= 0.02,
                   f"calibration locks at {point:.3f} V, the case needs {start_point:.3f} V")
    for ratio, expected in steps:
        new = ratio_word(ratio)
        taken, recalibrating, since = yield from hop(case, new)
        outcome = "hop" if taken else "recal" if recalibrating else "neither"
        case.notes.setdefault("outcomes", []).append([ratio, outcome])
        case.check(outcome == expected, f"{ratio:.4f}: {outcome}, expected {expected}")
        if outcome == "hop":
            yield from check_hop_taken(case, new, since)
        elif outcome == "recal":
            yield from check_recalibration(case, new, since)
        else:
            return


def case_hop_during_calibration(case, ratio, new_ratio):
    eng = case.eng
    word, new = ratio_word(ratio), ratio_word(new_ratio)
    yield from reset(case)
    yield from eng.apb_write(RATIO, word)
    yield from eng.apb_write(CTRL, 1)
    ticks = yield from eng.wait_until(lambda: eng.get("band") != 8, COLD_LIMIT)
    if not case.check(ticks is not None, "search never moved"):
        return
    yield from eng.wait(case.rng.randint(10, 200))
    since = eng.now
    yield from eng.apb_write(RATIO, new | HOP)
    yield from eng.wait(20)
    bits = yield from status(case)
    case.check(bits["hop_taken"] == 0 and bits["calibrating"] == 1,
               f"hop during calibration: {bits}")
    ticks = yield from eng.wait_until(lambda: eng.get("lock") or eng.get("cal_fail"), COLD_LIMIT)
    case.check(ticks is not None and eng.get("lock"), "no lock after the restart")
    active = yield from eng.apb_read(RATIO)
    case.check(active == new, f"active ratio {active:#x}, written {new:#x}")
    if eng.get("lock"):
        judge_lock(case, new, since)


def case_hop_after_cal_fail(case, ratio, new_ratio):
    eng = case.eng
    word, new = ratio_word(ratio), ratio_word(new_ratio)
    start, ticks = yield from cold_start(case, word, expect_lock=False)
    if not case.check(ticks is not None and eng.get("cal_fail") == 1, "cal_fail not raised"):
        return
    since = eng.now
    yield from eng.apb_write(RATIO, new | HOP)
    yield from eng.wait(20)
    bits = yield from status(case)
    case.check(bits["hop_taken"] == 0 and bits["calibrating"] == 1 and bits["cal_fail"] == 0,
               f"hop after cal_fail not taken as a new ratio: {bits}")
    case.check(eng.first_change("gate_en", 1, since) is None, "gate opened")


def case_fraction_crossing(case, hops):
    eng = case.eng
    low, high = (30 << 24) | 0x7FFFFF, (30 << 24) | 0x800000
    point = yield from locked_session(case, low)
    if point is None:
        return
    seen = []

    def sample(engine):
        seen.append(engine.dut.divider_ratio.value.to_unsigned())

    eng.on_mod0.append(sample)
    since = eng.now
    for index in range(hops):
        yield from eng.wait(case.rng.randint(60, 400))
        yield from eng.apb_write(RATIO, (high if index % 2 == 0 else low) | HOP)
    yield from eng.wait(400)
    eng.on_mod0.remove(sample)
    torn = [value for value in seen if value not in (low, high)]
    changes = sum(1 for a, b in zip(seen, seen[1:]) if a != b)
    case.check(not torn, f"{len(torn)} torn ratio words, first {torn[:1]}")
    case.check(changes == hops, f"{changes} ratio loads for {hops} writes")
    case.check(eng.first_change("lock", 0, since) is None, "lock dropped across the updates")
    case.check(eng.first_change("preset", 1, since) is None, "recalibrated on a fraction update")


def case_range_writes(case, ratio):
    eng = case.eng
    word = ratio_word(ratio)
    point = yield from locked_session(case, word)
    if point is None:
        return
    since = eng.now
    for address, data, what in ((RATIO, ratio_word(29.1), "ratio 29.1"),
                                (RATIO, ratio_word(30.7), "ratio 30.7"),
                                (RATIO, ratio_word(31.2) | HOP, "ratio 31.2 as a hop"),
                                (RATIO, (28 << 24) | 0x800000, "integer 28"),
                                (LOCK, 2, "two lock windows"),
                                (0x3C, 1, "unmapped address")):
        yield from eng.apb_write(STATUS, 1 << 6)
        yield from eng.apb_write(address, data)
        bits = yield from status(case)
        case.check(bits["range_error"] == 1, f"{what}: no range_error")
    yield from eng.apb_write(STATUS, 1 << 6)
    bits = yield from status(case)
    case.check(bits["range_error"] == 0, "range_error not cleared by writing 1")
    active = yield from eng.apb_read(RATIO)
    case.check(active == word, f"active ratio {active:#x} after rejected writes")
    windows = yield from eng.apb_read(LOCK)
    case.check(windows == 8, f"lock windows {windows} after a rejected write")
    yield from eng.wait(2000)
    case.check(eng.first_change("lock", 0, since) is None, "lock lost on a rejected write")
    case.check(eng.first_change("preset", 1, since) is None, "calibration rerun on a rejected write")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def gap_table(table, target, gap=45e6):
    """Copy of table with no band or group within gap / 2 of target between
    0.4 and 1.3 V: the bands above the target at group 0 and the preset are
    moved up and the rest down."""
    preset = dac_voltage(PRESET_CODE, 1.8)
    above = [b for b in range(16) if table.frequency(b, 0, preset) >= target]
    below = [b for b in range(16) if b not in above]
    if not above or not below:
        raise ValueError("the gap's target lies outside the table")
    lowest = min(table.frequency(b, g, 0.4) for b in above for g in range(4))
    highest = max(table.frequency(b, g, 1.3) for b in below for g in range(4))
    up = max(target + gap / 2 - lowest, 0.0)
    down = min(target - gap / 2 - highest, 0.0)
    return table.shifted([up if b in above else down for b in range(16)])


def synthetic_tables(tt_table):
    # no band reaches 2.9875 to 3.0325 GHz, so a ratio of 30.10 cannot lock
    gap = gap_table(tt_table, 30.10 * F_REF)
    # every band 300 MHz fast: the target lies below band 15
    fast = tt_table.shifted([300e6] * 16)
    # 72 MHz/V at group 3, band 8 locking 29.60 at 0.565 V
    preset = dac_voltage(PRESET_CODE, 1.8)
    f8 = 29.60 * F_REF + 72e6 * (preset - 0.565)
    low_gain = BandTable.linear(f_top=f8 + 8 * 44e6, step=44e6, gain0=72e6 / (1 + 3 * 3 / 16),
                                group_step=3 / 16, pivot=preset)
    # group 3 chosen and 36 MHz below group 0 at the preset, 1.44 band steps:
    # 30.10 is kept on band 8 in group 0 and lies on band 6 in group 3
    walk = BandTable.linear(f_top=3.2e9, step=25e6, gain0=80e6 / (1 + 3 * 3 / 16),
                            group_step=3 / 16, pivot=preset, group_offset=12e6)
    return gap, fast, low_gain, walk


def case_list():
    tables = load_band_tables(TABLES)
    tt, vdd_tt = tables["tt"]
    gap, fast, low_gain, walk = synthetic_tables(tt)
    cases = []

    def add(name, table, vdd, builder, loop=None):
        cases.append((name, table, vdd, builder, loop))

    missing = [corner for corner in CORNERS if corner not in tables]
    if missing:
        raise ValueError(f"{TABLES} lacks {', '.join(missing)}")
    for corner in CORNERS:
        table, vdd = tables[corner]
        for ratio in COLD_RATIOS:
            add(f"cold_{corner}_{ratio:.2f}", table, vdd,
                lambda c, r=ratio: case_cold_start(c, r))
    add("recount_walk", walk, 1.8, lambda c: case_recount_walk(c, 30.10, 6, 3))
    add("cal_fail_gap", gap, vdd_tt, lambda c: case_cal_fail(c, 30.10))
    add("cal_fail_range", fast, vdd_tt, lambda c: case_cal_fail(c, 29.60))
    add("steady_error_0.3pct", tt, vdd_tt, lambda c: case_steady_error(c, 29.90, -0.003))
    add("steady_error_0.05pct", tt, vdd_tt, lambda c: case_steady_error(c, 29.90, -0.0005))
    add("loss_in_lock_30.6", tt, vdd_tt, lambda c: case_loss_in_lock(c, 30.60, 0, 30))
    add("reference_stopped_high", tt, vdd_tt, lambda c: case_loss_in_lock(c, 30.05, 1, 200))
    add("reference_stopped_low", tt, vdd_tt, lambda c: case_loss_in_lock(c, 29.35, 0, 200))
    add("reference_phase_step", tt, vdd_tt, lambda c: case_phase_step(c, 29.65, 3e-9))
    add("loss_in_search", tt, vdd_tt,
        lambda c: case_loss_in_calibration(c, 29.75, lambda: c.eng.get("band") != 8))
    add("loss_in_gain", tt, vdd_tt,
        lambda c: case_loss_in_calibration(c, 30.40, lambda: c.eng.get("code") == GAIN_CODES[1]))
    add("long_lock_bleed_up", tt, vdd_tt,
        lambda c: case_long_lock(c, 30.5 + 2 ** -12, LONG_CYCLES), LoopParameters(bleed=0.1))
    add("long_lock_bleed_down", tt, vdd_tt,
        lambda c: case_long_lock(c, 30.5 + 2 ** -12, LONG_CYCLES), LoopParameters(bleed=-0.1))
    add("standby_entry_exit", tt, vdd_tt, lambda c: case_standby(c, 30.5 + 2 ** -12, 2000))
    add("hop_inside", tt, vdd_tt, lambda c: case_hops(c, 29.90, [(29.95, "hop"), (29.85, "hop")]))
    add("hop_outside", tt, vdd_tt,
        lambda c: case_hops(c, 29.90, [(29.98, "recal"), (30.02, "recal")]))
    add("hop_chain", tt, vdd_tt,
        lambda c: case_hops(c, 29.20, [(29.20 + 0.07 * k, "hop" if k % 2 else "recal")
                                       for k in range(1, 7)]))
    add("hop_low_vctrl", low_gain, 1.8,
        lambda c: case_hops(c, 29.60, [(29.67, "hop"), (29.53, "recal")], start_point=0.565))
    add("hop_during_calibration", tt, vdd_tt, lambda c: case_hop_during_calibration(c, 29.90, 29.95))
    add("hop_after_cal_fail", gap, vdd_tt, lambda c: case_hop_after_cal_fail(c, 30.10, 30.13))
    add("fraction_7fffff_800000", tt, vdd_tt, lambda c: case_fraction_crossing(c, 20))
    add("register_range", tt, vdd_tt, lambda c: case_range_writes(c, 30.25))
    return cases


# ------------------------------------------------------------------------------
# cocotb entry
# ------------------------------------------------------------------------------

@cocotb.test()
async def logic_bench(dut):
    results_path = os.environ["LOGIC_RESULTS"]
    selected = os.environ.get("LOGIC_CASES")
    results = []
    for index, (name, table, vdd, builder, loop) in enumerate(case_list()):
        if selected and name not in selected.split(","):
            continue
        case = Case(name, table, vdd, seed=1000 + index, loop=loop)
        engine = make_engine(dut, case)
        await engine.reset()
        try:
            await engine.run(builder(case))
        except Exception as error:  # a case that crashes counts as a failed check
            case.check(False, f"{type(error).__name__}: {error}")
            traceback.print_exc()
        results.append({"name": name, "checks": [[ok, reason] for ok, reason in case.checks],
                        "misses": case.misses, "notes": case.notes})
        if os.environ.get("LOGIC_TRACE"):
            with open(f"{results_path}.{name}.trace", "w") as handle:
                for time, signal, value in engine.changes:
                    handle.write(f"{time * 1e9:12.3f} {signal} {value}\n")
        with open(results_path, "w") as handle:
            json.dump(results, handle, indent=1)
