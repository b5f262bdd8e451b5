# ==============================================================================
# test_model_time.py             known answers of the stepped loop and spurs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, mash, relock, spurs  # noqa: E402

F_REF, N, ICP, KVCO, V0 = 100e6, 30, 100e-6, 80e6, 0.85


def linear_loop(zeta=0.7, fn=0.4e6):
    """R1 and C1 that give zeta and fn with Icp, Kvco and N."""
    wn = 2 * np.pi * fn
    c1 = ICP * KVCO / (N * wn ** 2)
    r1 = 2 * zeta * wn * N / (ICP * KVCO)
    return loop.Filter(r1, c1, c1 * 1e-4, 0.0, 0.0), wn


def phase_step(zeta, wn, t):
    """Error left from a unit phase step: s / (s^2 + 2 z wn s + wn^2)."""
    wd = wn * np.sqrt(1 - zeta ** 2)
    return np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))


# ------------------------------------------------------------------------------
# Settling against the closed form
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [1.0e-9, -1.0e-9])
def test_linear_phase_step(step):
    zeta = 0.7
    filt, wn = linear_loop(zeta)
    coefficients = [KVCO, N * F_REF - KVCO * V0]
    result = relock.settle(coefficients, V0, step, ICP, ICP, 0.0, 0.0, filt, np.full(600, N))
    expected = step * phase_step(zeta, wn, result["time"])
    assert np.max(np.abs(result["phase"] - expected)) < 0.05 * abs(step)
    peak = np.argmin(result["phase"] * np.sign(step))
    assert np.sign(result["phase"][peak]) == -np.sign(step)


def test_settle_frequency_error_is_removed():
    filt, _ = linear_loop()
    coefficients = [KVCO, N * F_REF - KVCO * V0]
    result = relock.settle(coefficients, V0 + 0.02, 0.0, ICP, ICP, 0.0, 0.0, filt, np.full(800, N))
    assert abs(result["vctrl"][-1] - V0) < 1e-3
    assert abs(result["c1"][-1] - V0) < 1e-3
    # the oscillator starts fast, so the divider edge first comes early
    assert result["phase"][5] < 0


@pytest.mark.parametrize("up, down", [(100e-6, 80e-6), (80e-6, 100e-6)])
def test_settle_holds_the_lock_offset_of_unequal_currents(up, down):
    # (bleed T - (up - down) overlap) / up: 0.94 ns and 1.325 ns
    filt, _ = linear_loop()
    coefficients = [KVCO, N * F_REF - KVCO * V0]
    result = relock.settle(coefficients, V0, 1.1e-9, up, down, 10e-6, 300e-12, filt,
                           np.full(450, N))
    expected_ns = (10e-6 * 1e-8 - (up - down) * 300e-12) / up * 1e9
    assert np.mean(result["phase"][-100:]) * 1e9 == pytest.approx(expected_ns, rel=0, abs=3e-3)
    assert expected_ns == pytest.approx(0.94 if up > down else 1.325, rel=0, abs=1e-9)


def test_settle_rejects_bad_input():
    filt, _ = linear_loop()
    with pytest.raises(ValueError):
        relock.settle([KVCO, 3e9], V0, np.nan, ICP, ICP, 0.0, 0.0, filt, np.full(10, N))
    with pytest.raises(ValueError):
        relock.settle([KVCO, 3e9], V0, 0.0, -ICP, ICP, 0.0, 0.0, filt, np.full(10, N))
    with pytest.raises(ValueError):
        relock.settle([KVCO, 3e9], V0, 0.0, ICP, ICP, 0.0, 0.0, filt, [N])


def test_lock_offset_from_bleed():
    pump = relock.stepping.Pump(100e-6, 98e-6, 10e-6, 300e-12)
    # (100 fC - 2 uA x 300 ps) / 100 uA = 0.994 ns
    assert pump.lock_offset(10e-9) * 1e9 == pytest.approx(0.994, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------

def test_relock_time_of_a_decay():
    period, f_out = 10e-9, 3e9
    k = np.arange(2000)
    baseline = np.zeros(k.size)
    theta = 1e-9 * f_out * np.exp(-k / 100.0)
    # phase 1 ns exp(-k/100) is inside 20 ps after k = 100 ln 50 = 391, and
    # the frequency, 3 (1 - exp(-0.01)) / 30 = 995 ppm exp(-k/100), inside
    # 10 ppm after k = 100 ln 99.5 = 460
    time = relock.relock_time(theta, baseline, f_out, period, 30.0)
    assert time == pytest.approx(461 * period, abs=1.5 * period)
    slow = relock.relock_time(theta, baseline, f_out, period, 300.0)
    assert slow == pytest.approx(392 * period, abs=1.5 * period)


def test_relock_time_rejects_unsettled_runs():
    k = np.arange(1000)
    with pytest.raises(ValueError):
        relock.relock_time(1e-3 * k, np.zeros(k.size), 3e9, 10e-9, 30.0)
    with pytest.raises(ValueError):
        relock.relock_time(np.zeros(100), np.zeros(99), 3e9, 10e-9, 30.0)


def test_relock_grows_with_the_restore_error():
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12, 0.3e-12, ((32e3, 2.4e-12),))
    moduli = mash.moduli(30, (1 << 23) + (1 << 12), relock.RELOCK_CYCLES)
    coefficients = [80e6, 30.5 * F_REF - 80e6 * V0]
    worst, times = relock.relock(coefficients, V0, 100e-6, 100e-6, 10e-6, 300e-12, 0.0, filt, moduli)
    assert 0.5e-6 < worst < 15e-6
    assert len(times) == 12
    keep = relock.RESTORE_ERROR
    try:
        relock.RESTORE_ERROR = 2 * keep
        larger, _ = relock.relock(coefficients, V0, 100e-6, 100e-6, 10e-6, 300e-12, 0.0, filt, moduli)
    finally:
        relock.RESTORE_ERROR = keep
    assert larger > worst


RELOCK_FILTER = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12, 0.3e-12, ((32e3, 2.4e-12),))


def stub_relock(monkeypatch, times_us=None):
    """relock with the stepping replaced: each run's theta carries its column
    number, relock_time answers from times_us by column, and the start of
    every run is kept."""
    seen = {"calls": []}

    def run(stepped, q, theta, start, moduli):
        seen["volts"] = q @ stepped.modes.to_nodes.T
        seen["names"] = stepped.modes.names
        f_start = stepped.oscillator.frequency(seen["volts"][:, stepped.modes.out])
        seen["phase"] = start + (moduli[0] - theta) / f_start
        runs = q.shape[0]
        return {"theta": np.repeat(np.arange(runs, dtype=float)[None, :], len(moduli), axis=0)}

    def relock_time(theta, baseline, f_out, period, ratio):
        seen["calls"].append((theta[0], baseline[0], f_out, period, ratio))
        return times_us[int(theta[0]) - 1] * 1e-6

    monkeypatch.setattr(relock.stepping, "run", run)
    monkeypatch.setattr(relock, "relock_time", relock_time)
    return seen


def relock_of(leak=0.0):
    moduli = mash.moduli(30, (1 << 23) + (1 << 12), relock.RELOCK_CYCLES)
    coefficients = [80e6, 30.5 * F_REF - 80e6 * V0]
    return relock.relock(coefficients, V0, 100e-6, 98e-6, 10e-6, 300e-12, leak, RELOCK_FILTER,
                         moduli), moduli


@pytest.mark.parametrize("times_us", [
    tuple(range(1, 13)), tuple(range(12, 0, -1)), (5, 3, 11, 2, 7, 12, 1, 9, 4, 8, 6, 10),
])
def test_relock_takes_the_slowest_case_in_any_order(monkeypatch, times_us):
    seen = stub_relock(monkeypatch, times_us)
    (worst, times), moduli = relock_of()
    assert worst * 1e6 == pytest.approx(12.0, rel=1e-12, abs=0)
    assert [t * 1e6 for t in times.values()] == pytest.approx(list(times_us), rel=1e-12, abs=0)
    ratio = float(np.mean(moduli))
    for column, (run, baseline, f_out, period, asked) in enumerate(seen["calls"], start=1):
        assert (run, baseline) == (column, 0)
        assert asked == pytest.approx(ratio, rel=1e-12, abs=0)
        assert f_out == pytest.approx(ratio * F_REF, rel=1e-12, abs=0)
        assert period == pytest.approx(1 / F_REF, rel=1e-12, abs=0)


def test_relock_cases_start_where_their_names_say(monkeypatch):
    # C1 and the pump output at the record plus the restore error, the rest
    # moved by the leak over the standby, the divider at offset plus restart
    leak = 2e-12
    seen = stub_relock(monkeypatch, tuple(range(1, 13)))
    (_, times), _ = relock_of(leak)
    assert len(times) == 12
    assert {case[0] for case in times} == {15e-3, -15e-3}
    assert {case[1] for case in times} == {0.3e-9, -0.3e-9}
    assert {case[2] for case in times} == {10e-6, 1e-3, 100e-3}
    names = seen["names"]
    offset = (10e-6 * 1e-8 - 2e-6 * 300e-12) / 100e-6
    total = RELOCK_FILTER.capacitance()
    assert np.allclose(seen["volts"][0], V0, rtol=0, atol=1e-9)
    assert seen["phase"][0] * 1e9 == pytest.approx(offset * 1e9, rel=0, abs=1e-6)
    for column, (error, restart, standby) in enumerate(times, start=1):
        for index, name in enumerate(names):
            moved = error if name in ("in", "c1") else leak * standby / total
            assert (seen["volts"][column, index] - V0) * 1e3 == pytest.approx(moved * 1e3, rel=0,
                                                                            abs=1e-6)
        assert seen["phase"][column] * 1e9 == pytest.approx((offset + restart) * 1e9, rel=0,
                                                            abs=1e-6)
    # 2 pA for 100 ms on 126 pF
    assert leak * 100e-3 / total * 1e3 == pytest.approx(1.587, rel=0, abs=0.01)


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

def test_spur_floors_are_each_peaks_own_median():
    # peaks near both ends and below skip keep only the bins that exist
    span = spurs.FLOOR_SPAN
    rng = np.random.default_rng(3)
    power = rng.random(4 * span) ** 3
    skip = 8
    peaks = np.array([skip, skip + 3, 2 * span, power.size - 6, power.size - 5])
    floors = spurs._floors(power, peaks, skip)
    sizes = []
    for k, floor in zip(peaks, floors):
        left = power[max(skip, k - span):max(skip, k - 4)]
        right = power[k + 5:min(power.size, k + span + 1)]
        neighbours = np.concatenate([left, right])
        sizes.append(neighbours.size)
        if neighbours.size >= span:
            assert floor == np.median(neighbours)
        else:
            assert np.isnan(floor)
    # both kinds of peak are in the case
    assert min(sizes) < span <= max(sizes)


@pytest.mark.parametrize("amplitude", [0.02, 0.002])
def test_spur_of_a_known_modulation(amplitude):
    k = np.arange(8192)
    rng = np.random.default_rng(7)
    phase = amplitude * np.sin(2 * np.pi * 0.01237 * k + 0.4) + 1e-5 * rng.standard_normal(k.size)
    level, where = spurs.tone_dbc(phase)
    assert level == pytest.approx(20 * np.log10(amplitude / 2), rel=0, abs=0.3)
    # 0.01237 x 8192 = 101.3 bins: the tone is reported at bin 101
    assert where == pytest.approx(101 * F_REF / 8192, rel=0, abs=1e-6)


@pytest.mark.parametrize("amplitude, expected_dbc", [(0.02, -40.0), (2e-3, -60.0), (2e-4, -80.0)])
def test_spur_of_a_tone_on_its_bin(amplitude, expected_dbc):
    # a tone of peak A rad on bin 300: 20 log10(A / 2) dBc
    k = np.arange(8192)
    rng = np.random.default_rng(11)
    phase = amplitude * np.cos(2 * np.pi * 300 * k / 8192 + 1.1) + 1e-6 * rng.standard_normal(k.size)
    level, where = spurs.tone_dbc(phase)
    assert level == pytest.approx(expected_dbc, rel=0, abs=0.05)
    assert where == pytest.approx(300 * F_REF / 8192, rel=0, abs=1e-6)


@pytest.mark.parametrize("drift", [40.0, -40.0])
@pytest.mark.parametrize("bin_, amplitude, expected_dbc", [(300, 2e-3, -60.0), (20, 2e-4, -80.0)])
def test_spur_of_a_tone_on_a_phase_ramp(drift, bin_, amplitude, expected_dbc):
    # A frequency error ramps the phase by 40 rad over the record. The fitted
    # line comes out before the window, so a tone near the bottom of the
    # spectrum still reads, where an 80 rad ramp left in reads -61.8 dBc.
    k = np.arange(8192)
    phase = drift * k / k.size + amplitude * np.cos(2 * np.pi * bin_ * k / 8192 + 0.3)
    level, where = spurs.tone_dbc(phase)
    assert level == pytest.approx(expected_dbc, rel=0, abs=0.05)
    assert where == pytest.approx(bin_ * F_REF / 8192, rel=0, abs=1e-6)


TONES = [(0.02, 0.011), (0.006, 0.2), (0.002, 0.37)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (2, 0, 1)])
def test_spur_picks_the_largest_of_three_tones(order):
    k = np.arange(8192)
    amplitudes = [TONES[i][0] for i in order]
    frequencies = [TONES[i][1] for i in (0, 1, 2)]
    phase = sum(a * np.sin(2 * np.pi * f * k + i) for i, (a, f) in enumerate(zip(amplitudes, frequencies)))
    level, where = spurs.tone_dbc(phase)
    largest = int(np.argmax(amplitudes))
    assert level == pytest.approx(20 * np.log10(0.01), rel=0, abs=0.3)
    assert where == pytest.approx(frequencies[largest] * F_REF, rel=0, abs=F_REF / 8192)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_picks_the_larger_tone_in_both_orders(first, second):
    k = np.arange(8192)
    phase = first * np.sin(2 * np.pi * 0.011 * k) + second * np.sin(2 * np.pi * 0.2 * k)
    level, where = spurs.tone_dbc(phase)
    assert level == pytest.approx(20 * np.log10(max(first, second) / 2), rel=0, abs=0.3)
    assert where == pytest.approx((0.011 if first > second else 0.2) * F_REF, rel=2e-3, abs=0)


def test_noise_alone_is_no_tone():
    rng = np.random.default_rng(3)
    level, where = spurs.tone_dbc(1e-3 * rng.standard_normal(8192))
    assert where is None
    assert level < 20 * np.log10(1e-3)


def test_spur_rejects_garbled_records():
    with pytest.raises(ValueError):
        spurs.tone_dbc(np.full(8192, np.nan))
    with pytest.raises(ValueError):
        spurs.tone_dbc(np.zeros(16))


def test_noise_alone_bounds_the_tone_by_its_largest_bin():
    rng = np.random.default_rng(3)
    phase = 1e-3 * rng.standard_normal(8192)
    level, where = spurs.tone_dbc(phase)
    power, _ = spurs._spectrum(phase)
    assert where is None
    assert level == pytest.approx(10 * np.log10(power[8:].max() / 4), rel=0, abs=1e-9)
    assert level > 10 * np.log10(np.median(power[8:]) / 4) + 6


@pytest.mark.parametrize("levels", [(-50.0, -40.0, -45.0), (-40.0, -45.0, -50.0),
                                    (-50.0, -45.0, -40.0)])
def test_worst_spur_takes_the_largest_case(monkeypatch, levels):
    answers = iter([(level, 1e6) for level in levels])
    monkeypatch.setattr(spurs, "tone_dbc", lambda phase: next(answers))
    monkeypatch.setattr(spurs.stepping, "run",
                        lambda stepped, q, theta, start, moduli: {"theta": np.zeros(moduli.shape)})
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12)
    cases = [dict(n_int=30, frac=int(f * mash.FULL_SCALE), f0=(30 + f) * F_REF, kvco=80e6, v0=V0,
                  up=100e-6, down=98e-6, bleed=10e-6) for f in (0.1, 0.3, 0.7)]
    worst, index, found, tones = spurs.worst_spur(filt, cases, 300e-12, cycles=384, settle=16)
    assert index == levels.index(-40.0)
    assert worst == -40.0
    assert list(found) == list(levels)
    assert tones.all()


def spur_record(monkeypatch, up, down, settle=0, frac=0.25):
    """The phase record that the spur search sees, and the divider edges."""
    seen = {}
    run = spurs.stepping.run

    def recorded(*arguments):
        seen["result"] = run(*arguments)
        return seen["result"]

    def tone(phase):
        seen["phase"] = phase
        return -100.0, None

    monkeypatch.setattr(spurs.stepping, "run", recorded)
    monkeypatch.setattr(spurs, "tone_dbc", tone)
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12)
    cases = [dict(n_int=30, frac=int(frac * mash.FULL_SCALE) + 1, f0=(30 + frac) * F_REF, kvco=80e6,
                  v0=V0, up=up, down=down, bleed=10e-6)]
    spurs.worst_spur(filt, cases, 300e-12, cycles=400, settle=settle)
    return seen["phase"], seen["result"]["edge"][:, 0]


@pytest.mark.parametrize("up, down", [(100e-6, 50e-6), (50e-6, 100e-6)])
def test_spur_run_starts_in_lock_with_its_own_pump(monkeypatch, up, down):
    # (10 uA x 10 ns - (up - down) 300 ps) / up: 0.85 ns and 2.3 ns
    phase, edges = spur_record(monkeypatch, up, down)
    expected_ns = (1e-13 - (up - down) * 300e-12) / up * 1e9
    assert np.mean(edges) * 1e9 == pytest.approx(expected_ns, rel=0, abs=0.02)
    # Against the ideal N.frac clock the output starts within the 0.43 cycle
    # (2.7 rad) that the modulator's reset residues leave and holds within
    # 0.3 rad once that has settled, while the modulator's own phase spans
    # about a cycle.
    settled = phase[200:]
    index = np.arange(settled.size)
    residue = settled - np.polyval(np.polyfit(index, settled, 1), index)
    assert abs(phase[0] - np.mean(settled)) < 4.0
    assert np.ptp(residue) < 0.3


def test_stepped_loop_passes_a_small_pump_mismatch():
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12, 0.3e-12, ((32e3, 2.4e-12),))
    cases = [dict(n_int=30, frac=int(0.25 * mash.FULL_SCALE) + 1, f0=30.25e8, kvco=80e6, v0=V0,
                  up=100e-6, down=98e-6, bleed=10e-6)]
    worst, index, levels, tones = spurs.worst_spur(filt, cases, 300e-12, cycles=1024, settle=256)
    assert index == 0
    assert -120 < worst < -20


def test_curved_oscillator_phase_at_a_steady_voltage():
    # every node at 1.0 V, no current: theta grows by f(1.0 V) dt exactly,
    # although the curve is linearised about 0.85 V
    from model import stepping
    filt = loop.Filter(15.8e3, 120e-12, 1e-12, 7.9e3, 2e-12)
    coefficients = [-4e7, 1.6e8, 2.9e9]
    oscillator = stepping.Oscillator(coefficients, np.array([0.85]))
    pump = stepping.Pump(100e-6, 100e-6, 0.0, 0.0)
    stepped = stepping.Loop(filt, oscillator, pump, 1e-8, 1)
    q = stepped.modes.modal(np.full((1, len(stepped.modes.names)), 1.0))
    _, theta = stepped._advance(q, np.zeros(1), np.array([7e-9]), np.zeros(1))
    assert theta[0] == pytest.approx(np.polyval(coefficients, 1.0) * 7e-9, rel=1e-12, abs=0)
