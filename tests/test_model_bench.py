# ==============================================================================
# test_model_bench.py            model bench flow on synthetic block results
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model import loop  # noqa: E402


def synthetic_frequency(band, group, vctrl):
    """Bands 30 MHz apart, gain 70 to 112 MHz/V by group, slightly bent."""
    slope = 70e6 + 14e6 * group
    return 3.25e9 - 30e6 * band + slope * (vctrl - 0.85) - 10e6 * (vctrl - 0.85) ** 2


@pytest.fixture
def bench(monkeypatch, tmp_path):
    def batch(corner, name, points):
        return [synthetic_frequency(b, g, mv / 1000) for b, g, mv in points]

    volts = np.linspace(0.4, 1.3, 10)
    pump = model_bench.PumpCurrents(volts, np.full(10, 100e-6), np.full(10, 98.5e-6),
                                    np.full(10, 10e-6))
    filt = loop.Filter(15.8e3, 120e-12, 1.0e-12, 7.9e3, 2.0e-12, 0.4e-12, ((32e3, 2.3e-12),))
    monkeypatch.setattr(model_bench, "oscillator_batch", batch)
    monkeypatch.setattr(model_bench, "pump_block", lambda corner: (pump, -1e-12, 290e-12))
    monkeypatch.setattr(model_bench, "filter_block", lambda corner, b, g, v: (filt, 0.004))
    monkeypatch.setattr(model_bench.spurs, "fractions", lambda: np.array([0.0425, 0.31]))
    monkeypatch.setattr(model_bench, "SPUR_CYCLES", 1024)
    return SimpleNamespace(folder=tmp_path, vdd=1.8, name="tt")


def test_flow_on_synthetic_blocks(bench):
    figures, notes = {}, []
    state = model_bench.main_figures(bench, figures, notes, sampled=False)
    assert 0.7 < figures["bw_min_mhz"] <= figures["bw_max_mhz"] < 1.4
    assert figures["peaking_db"] < 2.0
    assert figures["icp_ua"] == pytest.approx(99.25)
    assert figures["mismatch_pct"] == pytest.approx(100 * 1.5 / 99.25)
    assert -90 < figures["frac_spur_dbc"] < -20
    model_bench.relock_figures(figures, state)
    assert 0 < figures["relock_us"] < 10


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


def test_noise_figures_on_synthetic_sources(bench, monkeypatch):
    monkeypatch.setitem(sys.modules, "noise_bench", synthetic_noise())
    figures, notes, jobs = {}, [], {}
    pool = model_bench.ThreadPoolExecutor(max_workers=2)
    state = model_bench.main_figures(bench, figures, notes, False, pool, jobs)
    model_bench.noise_figures(bench, figures, notes, state, pool, jobs)
    pool.shutdown()
    shares = [figures[f"jitter_{name}_ps"] for name in model_bench.noise.SOURCES]
    assert figures["jitter_ps"] == pytest.approx(np.sqrt(np.sum(np.square(shares))), rel=1e-9)
    assert -140 < figures["pn_1mhz_dbc"] < -90
    assert any("estimates" in line for line in notes)
    assert (bench.folder / "noise_spectra.txt").is_file()


def test_half_pump_lowers_the_bandwidth(bench, monkeypatch):
    figures = {}
    model_bench.main_figures(bench, figures, [], sampled=False)
    volts = np.linspace(0.4, 1.3, 10)
    half = model_bench.PumpCurrents(volts, np.full(10, 50e-6), np.full(10, 49e-6), np.full(10, 10e-6))
    monkeypatch.setattr(model_bench, "pump_block", lambda corner: (half, -1e-12, 290e-12))
    halved = {}
    model_bench.main_figures(bench, halved, [], sampled=False)
    assert halved["bw_min_mhz"] < 0.7 * figures["bw_min_mhz"]


def test_pump_outside_its_sweep_fails():
    volts = np.linspace(0.4, 1.3, 10)
    pump = model_bench.PumpCurrents(volts, np.ones(10), np.ones(10), np.ones(10))
    with pytest.raises(RuntimeError):
        pump.at(1.4)


def test_printed_value_missing_or_garbled(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text("leak = -1.1e-12\n")
    assert model_bench.read_printed(path, "leak") == pytest.approx(-1.1e-12)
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
