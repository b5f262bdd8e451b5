# ==============================================================================
# test_model_bench.py            model bench flow on synthetic block results
# ==============================================================================

import sys
from itertools import permutations
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model import loop, mash  # noqa: E402

UP, DOWN, BLEED, OVERLAP = 100e-6, 98.5e-6, 10e-6, 290e-12
FILTER = loop.Filter(15.8e3, 120e-12, 1.0e-12, 7.9e3, 2.0e-12, 0.4e-12, ((32e3, 2.3e-12),))


def synthetic_frequency(band, group, vctrl):
    """Bands 30 MHz apart, gain 70 to 112 MHz/V by group, slightly bent."""
    slope = 70e6 + 14e6 * group
    return 3.25e9 - 30e6 * band + slope * (vctrl - 0.85) - 10e6 * (vctrl - 0.85) ** 2


def flat_pump(up=UP, down=DOWN, bleed=BLEED):
    volts = np.linspace(0.4, 1.3, 10)
    return model_bench.PumpCurrents(volts, np.full(10, up), np.full(10, down), np.full(10, bleed))


def synthetic_noise():
    phase = 2 * np.pi * np.arange(32) / 32
    f = np.logspace(3, 9, 31)
    return SimpleNamespace(
        oscillator_isf=lambda corner, b, g, v: SimpleNamespace(
            phase=phase, gamma=-np.sin(phase) + 0.05, q_max=1.5e-12, f0=3.05e9, amplitude=0.55),
        oscillator_noise=lambda corner, b, g, v, p: SimpleNamespace(
            phase=p, white=np.full(p.size, 4e-23), flicker=np.full(p.size, 4e-18)),
        pump_noise=lambda corner, v: SimpleNamespace(f=f, on=np.full(f.size, 2e-24),
                                                     idle=np.full(f.size, 4e-25)),
        filter_noise=lambda corner, b, g, v: SimpleNamespace(f=f, vctrl=np.full(f.size, 1e-16)))


def patch_blocks(patch, pump):
    def batch(corner, name, points):
        return [synthetic_frequency(b, g, mv / 1000) for b, g, mv in points]

    patch.setattr(model_bench, "oscillator_batch", batch)
    patch.setattr(model_bench, "pump_block", lambda corner: (pump, -1e-12, OVERLAP))
    patch.setattr(model_bench, "filter_block", lambda corner, b, g, v: (FILTER, 0.004))
    patch.setattr(model_bench.spurs, "fractions", lambda: np.array([0.0425, 0.75]))
    patch.setattr(model_bench, "SPUR_CYCLES", 1024)


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    """One run of the flow on synthetic blocks: main figures with the noise
    runs started early, then noise. Relock is stepped in the model's own
    tests and its figures are taken from a stand-in here."""
    corner = SimpleNamespace(folder=tmp_path_factory.mktemp("model"), vdd=1.8, name="tt")
    spur_calls = []
    with pytest.MonkeyPatch.context() as patch:
        patch_blocks(patch, flat_pump())
        patch.setitem(sys.modules, "noise_bench", synthetic_noise())
        worst_spur = model_bench.spurs.worst_spur

        # The fraction reported must follow the index that the search returns,
        # so the last one is handed back whatever its level.
        def recorded(filt, cases, overlap, **options):
            _, _, levels, tones = worst_spur(filt, cases, overlap, **options)
            last = len(cases) - 1
            spur_calls.append((cases, levels))
            return float(levels[last]), last, levels, tones

        patch.setattr(model_bench.spurs, "worst_spur", recorded)
        figures, notes, jobs = {}, [], {}
        pool = model_bench.ThreadPoolExecutor(max_workers=2)
        state = model_bench.main_figures(corner, figures, notes, False, pool, jobs)
        main = dict(figures)
        relock_calls = []

        def relock(*arguments):
            relock_calls.append(arguments)
            return 3e-6, {(15e-3, 0.3e-9, 10e-6): 3e-6, (-15e-3, 0.3e-9, 10e-6): 2e-6}

        patch.setattr(model_bench.relock, "relock", relock)
        model_bench.relock_figures(figures, state)
        model_bench.noise_figures(corner, figures, notes, state, pool, jobs)
        pool.shutdown()
    return SimpleNamespace(corner=corner, main=main, figures=figures, notes=notes,
                           state=state, spur_calls=spur_calls, relock_calls=relock_calls)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def test_flow_on_synthetic_blocks(flow):
    figures = flow.figures
    assert 0.7 < figures["bw_min_mhz"] <= figures["bw_max_mhz"] < 1.4
    assert figures["peaking_db"] < 2.0
    assert figures["icp_ua"] == pytest.approx(99.25, rel=1e-9, abs=0)
    assert figures["mismatch_pct"] == pytest.approx(1.5113, rel=0, abs=1e-4)
    assert -90 < figures["frac_spur_dbc"] < -20


def test_relock_runs_at_the_noise_point(flow):
    (coefficients, vlock, up, down, bleed, overlap, leak, filt, moduli), = flow.relock_calls
    pick = flow.state["pick"]
    assert np.array_equal(coefficients, flow.state["curves"][(pick.band, pick.group)])
    assert vlock == flow.state["vlock"] == flow.figures["vlock_v"]
    assert (up, down, bleed, overlap, leak) == (UP, DOWN, BLEED, OVERLAP, -1e-12)
    assert filt is FILTER
    assert np.array_equal(moduli, mash.moduli(30, (1 << 23) + (1 << 12), 1500))
    assert flow.figures["relock_us"] == pytest.approx(3.0, rel=1e-12, abs=0)


def test_spur_cases_carry_the_pump_at_their_lock_point(flow):
    (cases, _), = flow.spur_calls
    assert len(cases) == 2
    for case in cases:
        assert (case["up"], case["down"], case["bleed"]) == (UP, DOWN, BLEED)


def test_frac_spur_names_the_fraction_picked(flow):
    # 0.75 runs at 29.75, below the other fraction's integer part
    (cases, levels), = flow.spur_calls
    assert [case["n_int"] for case in cases] == [30, 29]
    ratio = cases[1]["n_int"] + cases[1]["frac"] / mash.FULL_SCALE
    assert ratio == pytest.approx(29.75, rel=0, abs=1e-6)
    assert flow.figures["frac_spur_at"] == pytest.approx(29.75, rel=0, abs=1e-6)
    assert flow.figures["frac_spur_dbc"] == levels[1]


def test_noise_figures_on_synthetic_sources(flow):
    figures = flow.figures
    shares = [figures[f"jitter_{name}_ps"] for name in model_bench.noise.SOURCES]
    assert figures["jitter_ps"] == pytest.approx(np.sqrt(np.sum(np.square(shares))), rel=1e-9, abs=0)
    assert any("estimates" in line for line in flow.notes)
    assert (flow.corner.folder / "noise_spectra.txt").is_file()


def test_jitter_from_the_saved_spectra(flow):
    # the total column integrated again here, in ps at 30.5 + 2^-12 times 100 MHz
    saved = np.loadtxt(flow.corner.folder / "noise_spectra.txt")
    f, total = saved[:, 0], saved[:, 1]
    variance = np.sum(0.5 * (total[1:] + total[:-1]) * np.diff(f))
    f_out = (30.5 + 2 ** -12) * 100e6
    assert flow.figures["jitter_ps"] == pytest.approx(np.sqrt(variance) / (2 * np.pi * f_out) * 1e12,
                                                      rel=1e-6, abs=0)


def test_oscillator_phase_noise_at_one_megahertz(flow):
    # (0.5025 x 4e-23 + (0.05 x 2e-9)^2 / 1 MHz) / (2 (1.5 pC)^2 (2 pi 1 MHz)^2), worked by hand
    assert flow.figures["pn_1mhz_dbc"] == pytest.approx(-129.46, rel=0, abs=0.01)


def test_lock_offset_of_the_noise_point(flow):
    # (10 uA x 10 ns - 1.5 uA x 290 ps) / 100 uA
    assert flow.figures["lock_offset_ns"] == pytest.approx(0.99565, rel=0, abs=1e-5)


def test_half_pump_lowers_the_bandwidth(flow, tmp_path):
    corner = SimpleNamespace(folder=tmp_path, vdd=1.8, name="tt")
    halved = {}
    with pytest.MonkeyPatch.context() as patch:
        patch_blocks(patch, flat_pump(50e-6, 49e-6))
        patch.setattr(model_bench.spurs, "worst_spur",
                      lambda filt, cases, overlap, **options: (-60.0, 0, np.full(len(cases), -60.0),
                                                               np.ones(len(cases), dtype=bool)))
        model_bench.main_figures(corner, halved, [], sampled=False)
    assert halved["bw_min_mhz"] < 0.7 * flow.main["bw_min_mhz"]


# ------------------------------------------------------------------------------
# Worst of every ratio
# ------------------------------------------------------------------------------

# three lock points whose gains give three unequal bandwidths and peakings
POINTS = [
    (29.4, SimpleNamespace(band=11, group=0), 0.62, 58e6),
    (30.1, SimpleNamespace(band=8, group=1), 0.85, 80e6),
    (30.6, SimpleNamespace(band=6, group=3), 1.12, 121e6),
]


def spread_pump():
    volts = np.linspace(0.4, 1.3, 10)
    return model_bench.PumpCurrents(volts, 100e-6 + 10e-6 * volts, 98e-6 - 4e-6 * volts,
                                    np.full(10, BLEED))


def by_ratio(pump):
    """Bandwidth and peaking of each point, from its own pump currents."""
    result = {}
    for ratio, _, v, k in POINTS:
        up, down, _ = pump.at(v)
        icp = 0.5 * (up + down)
        result[ratio] = (loop.bandwidth(icp, FILTER, k, ratio), loop.peaking_db(icp, FILTER, k, ratio))
    return result


@pytest.fixture(scope="module")
def expected_spread():
    return by_ratio(spread_pump())


def test_spread_points_differ(expected_spread):
    widths = sorted(w for w, _ in expected_spread.values())
    peaks = sorted(p for _, p in expected_spread.values())
    assert widths[1] > 1.05 * widths[0] and widths[2] > 1.05 * widths[1]
    assert peaks[1] > peaks[0] + 0.05 and peaks[2] > peaks[1] + 0.05


@pytest.mark.parametrize("order", list(permutations(range(3))))
def test_loop_spread_picks_the_worst_in_every_order(order, expected_spread):
    locks = {POINTS[i][0]: POINTS[i][1:] for i in order}
    filters = {(p.band, p.group): FILTER for _, p, _, _ in POINTS}
    figures = {}
    model_bench.loop_spread(figures, locks, spread_pump(), filters)
    widths = [w for w, _ in expected_spread.values()]
    peaks = [p for _, p in expected_spread.values()]
    assert figures["bw_min_mhz"] == pytest.approx(min(widths) / 1e6, rel=1e-9, abs=0)
    assert figures["bw_max_mhz"] == pytest.approx(max(widths) / 1e6, rel=1e-9, abs=0)
    assert figures["peaking_db"] == pytest.approx(max(peaks), rel=1e-9, abs=0)
    assert (figures["kvco_min_mhzv"], figures["kvco_max_mhzv"]) == pytest.approx((58.0, 121.0),
                                                                               rel=1e-12, abs=0)


def test_loop_spread_uses_each_point_own_pump_and_load():
    # half the load's filter in one band moves only that point
    locks = {ratio: rest for ratio, *rest in POINTS}
    soft = loop.Filter(15.8e3, 240e-12, 1.0e-12, 7.9e3, 2.0e-12, 0.4e-12, ((32e3, 2.3e-12),))
    filters = {(p.band, p.group): FILTER for _, p, _, _ in POINTS}
    filters[(6, 3)] = soft
    figures = {}
    model_bench.loop_spread(figures, locks, spread_pump(), filters)
    up, down, _ = spread_pump().at(1.12)
    fastest = loop.bandwidth(0.5 * (up + down), soft, 121e6, 30.6)
    others = by_ratio(spread_pump())
    expected = max(fastest, others[29.4][0], others[30.1][0])
    assert figures["bw_max_mhz"] == pytest.approx(expected / 1e6, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Relock figures
# ------------------------------------------------------------------------------

RELOCK_CASES = [(15e-3, 0.3e-9, 10e-6), (-15e-3, 0.3e-9, 1e-3), (15e-3, -0.3e-9, 100e-3),
                (-15e-3, -0.3e-9, 10e-6)]


@pytest.mark.parametrize("times_us", [(1.0, 2.0, 3.0, 4.0), (4.0, 3.0, 2.0, 1.0),
                                      (2.0, 4.0, 1.0, 3.0), (3.0, 1.0, 4.0, 2.0)])
def test_relock_figures_name_the_slowest_case(monkeypatch, times_us):
    times = {case: t * 1e-6 for case, t in zip(RELOCK_CASES, times_us)}
    seen = {}

    def relock(coefficients, vlock, up, down, bleed, overlap, leak, filt, moduli):
        seen.update(up=up, down=down, bleed=bleed, overlap=overlap, leak=leak, cycles=len(moduli))
        return max(times.values()), times

    monkeypatch.setattr(model_bench.relock, "relock", relock)
    state = dict(curves={(8, 1): [80e6, 3e9]}, pick=SimpleNamespace(band=8, group=1), vlock=0.85,
                 up=UP, down=DOWN, bleed=BLEED, overlap=OVERLAP, leak=-1e-12, filt=FILTER)
    figures = {}
    model_bench.relock_figures(figures, state)
    slowest = RELOCK_CASES[times_us.index(4.0)]
    assert figures["relock_us"] == pytest.approx(4.0, rel=1e-12, abs=0)
    assert figures["relock_restore_mv"] == pytest.approx(slowest[0] * 1e3, rel=1e-12, abs=0)
    assert figures["relock_phase_ns"] == pytest.approx(slowest[1] * 1e9, rel=1e-12, abs=0)
    assert figures["relock_standby_s"] == slowest[2]
    assert seen == dict(up=UP, down=DOWN, bleed=BLEED, overlap=OVERLAP, leak=-1e-12,
                        cycles=model_bench.relock.RELOCK_CYCLES)


# ------------------------------------------------------------------------------
# Pump block
# ------------------------------------------------------------------------------

def pump_files(folder, widths):
    """Static sweep, leakage and a detector run whose down pulses after
    20 ns have the given widths."""
    volts = np.linspace(0.4, 1.3, 10)
    up, down, bleed = 100e-6 + 5e-6 * volts, 97e-6 - 2e-6 * volts, 10e-6 + 1e-6 * volts
    idle = -bleed
    columns = [volts, idle + up, volts, idle, volts, idle - down]
    np.savetxt(folder / "static.txt", np.column_stack(columns), fmt="%.12e")
    (folder / "leak.txt").write_text("leak = -1.1e-12\n")
    t = np.arange(0, 60e-9, 1e-12)
    dn = np.zeros(t.size)
    for start, width in zip((5e-9, 25e-9, 35e-9, 45e-9), (1.5e-9,) + tuple(widths)):
        dn[(t >= start) & (t < start + width)] = 1.8
    np.savetxt(folder / "pfd.txt", np.column_stack([t, np.zeros(t.size), t, dn]), fmt="%.12e")
    return volts, up, down, bleed


def test_pump_block_signs_and_overlap(monkeypatch, tmp_path):
    volts, up, down, bleed = pump_files(tmp_path, (250e-12, 300e-12, 380e-12))
    monkeypatch.setattr(model_bench, "simulate", lambda corner, name, deck, fields: tmp_path)
    pump, leak, overlap = model_bench.pump_block(SimpleNamespace(vdd=1.8))
    assert np.allclose(pump.up_curve * 1e6, up * 1e6, rtol=0, atol=1e-6)
    assert np.allclose(pump.down_curve * 1e6, down * 1e6, rtol=0, atol=1e-6)
    assert np.allclose(pump.bleed_curve * 1e6, bleed * 1e6, rtol=0, atol=1e-6)
    assert leak == pytest.approx(-1.1e-12, rel=1e-9, abs=0)
    # the mean of the three pulses after 20 ns, the first one left out
    assert overlap * 1e12 == pytest.approx(310.0, rel=0, abs=1.5)
    assert [x * 1e6 for x in pump.at(0.85)] == pytest.approx([104.25, 95.3, 10.85], rel=0, abs=1e-6)


def test_pump_block_refuses_a_negative_current(monkeypatch, tmp_path):
    pump_files(tmp_path, (250e-12, 300e-12, 380e-12))
    data = np.loadtxt(tmp_path / "static.txt")
    data[:, 1] = data[:, 3] - 1e-6
    np.savetxt(tmp_path / "static.txt", data, fmt="%.12e")
    monkeypatch.setattr(model_bench, "simulate", lambda corner, name, deck, fields: tmp_path)
    with pytest.raises(RuntimeError, match="not all positive"):
        model_bench.pump_block(SimpleNamespace(vdd=1.8))


# ------------------------------------------------------------------------------
# Small parts
# ------------------------------------------------------------------------------

def test_pump_outside_its_sweep_fails():
    pump = flat_pump()
    assert pump.at(0.4) == pytest.approx([UP, DOWN, BLEED], rel=1e-12, abs=0)
    assert pump.at(1.3) == pytest.approx([UP, DOWN, BLEED], rel=1e-12, abs=0)
    for vctrl in (0.39, 1.31):
        with pytest.raises(RuntimeError):
            pump.at(vctrl)


def test_spur_ratios_stay_inside_the_range():
    for fraction in (0.01, 0.2, 0.6, 0.61, 0.99):
        n_int, word = model_bench.spur_ratio(fraction)
        ratio = n_int + word / mash.FULL_SCALE
        assert 29.2 <= ratio <= 30.6 + 2 ** -24
        assert ratio - np.floor(ratio) == pytest.approx(fraction, rel=0, abs=1e-7)


def test_printed_value_missing_or_garbled(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text("leak = -1.1e-12\n")
    assert model_bench.read_printed(path, "leak") == pytest.approx(-1.1e-12, rel=1e-9, abs=0)
    path.write_text("leak = nan\n")
    with pytest.raises(RuntimeError):
        model_bench.read_printed(path, "leak")
    path.write_text("something else\n")
    with pytest.raises(RuntimeError):
        model_bench.read_printed(path, "leak")


# ------------------------------------------------------------------------------
# Group select and the points a sample measures
# ------------------------------------------------------------------------------

def table(slopes):
    """Every band, group and fit voltage of the synthetic oscillator, with
    the given gain of each group."""
    from model import calibration
    tuning = calibration.Tuning(vdd=1.8)
    volts = model_bench.VCTRL_CURVE + tuning.gain_volts + (tuning.preset,)
    for band in range(16):
        for group, slope in enumerate(slopes):
            for v in volts:
                tuning.add(band, group, v, 3.25e9 - 30e6 * band + slope * (v - 0.85))
    return tuning


@pytest.mark.parametrize("slopes, measured", [
    ((70e6, 84e6, 98e6, 112e6), 2),
    ((60e6, 70e6, 85e6, 99e6), 3),
    ((60e6, 65e6, 70e6, 76e6), 4),
    ((90e6, 84e6, 98e6, 112e6), 4),
])
def test_group_select_picks_as_the_full_search(slopes, measured):
    from model import calibration
    for ratio in (29.4, 30.0, 30.5):
        tuning = table(slopes)
        full = calibration.calibrate(tuning, ratio)
        short = model_bench.calibrate_ratio(tuning, ratio)
        assert (short.band, short.group) == (full.band, full.group)
        assert sorted(short.gains) == list(range(measured))


def test_group_select_asks_only_for_the_groups_it_needs():
    from model import calibration
    full = table((70e6, 84e6, 98e6, 112e6))
    tuning = calibration.Tuning(vdd=1.8)
    for round_number in range(10):
        tuning.missing.clear()
        try:
            model_bench.calibrate_ratio(tuning, 30.0)
            break
        except calibration.MissingPoint:
            for key in tuning.missing:
                tuning.add(key[0], key[1], key[2] / 1000, full.points[key])
    assert {g for _, g, _ in tuning.points} == {0, 1}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """A corner whose blocks are the synthetic ones of the flow fixture."""
    patch_blocks(monkeypatch, flat_pump())
    return SimpleNamespace(folder=tmp_path, vdd=1.8, name="tt")


def test_sample_measures_the_noise_point_filter_alone(bench, monkeypatch):
    asked = []
    filt = loop.Filter(15.8e3, 120e-12, 1.0e-12, 7.9e3, 2.0e-12, 0.4e-12, ((32e3, 2.3e-12),))

    def filter_block(corner, band, group, vctrl):
        asked.append((band, group))
        return filt, 0.004

    monkeypatch.setattr(model_bench, "filter_block", filter_block)
    figures = {}
    model_bench.main_figures(bench, figures, [], sampled=True)
    assert asked == [(figures["band"], figures["group"])]
    assert "bw_min_mhz" not in figures and np.isfinite(figures["frac_spur_dbc"])
    asked.clear()
    model_bench.main_figures(bench, {}, [], sampled=False)
    assert len(asked) > 1
