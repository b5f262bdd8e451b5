# ==============================================================================
# test_model_loop.py             known answers of the loop and calibration
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import calibration, loop  # noqa: E402

ICP, KVCO, N = 100e-6, 80e6, 30.0


def second_order(r1, c1):
    """Filter of R1 and C1 alone: C2 a millionth of C1, no R3."""
    return loop.Filter(r1, c1, c1 * 1e-6, 0.0, 0.0)


def closed_form(r1, c1):
    """-3 dB frequency of (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)."""
    wn = np.sqrt(ICP * KVCO / (N * c1))
    zeta = ICP * KVCO * r1 / N / (2 * wn)
    a = 1 + 2 * zeta ** 2
    return wn * np.sqrt(a + np.sqrt(a * a + 1)) / (2 * np.pi), zeta


# ------------------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r1, c1", [(15e3, 120e-12), (5e3, 400e-12), (30e3, 60e-12)])
def test_second_order_bandwidth(r1, c1):
    expected, _ = closed_form(r1, c1)
    assert loop.bandwidth(ICP, second_order(r1, c1), KVCO, N) == pytest.approx(expected, rel=2e-3, abs=0)


def test_bandwidth_follows_pump_current():
    filt = second_order(15e3, 120e-12)
    full = loop.bandwidth(ICP, filt, KVCO, N)
    half = loop.bandwidth(ICP / 2, filt, KVCO, N)
    assert half < 0.75 * full


def test_second_order_peaking():
    # zeta = 0.5: peak of |H| at w^2 = wn^2 (sqrt(1 + 8 z^2) - 1) / (4 z^2)
    c1 = 100e-12
    wn = np.sqrt(ICP * KVCO / (N * c1))
    r1 = 2 * 0.5 * wn * N / (ICP * KVCO)
    x = (np.sqrt(1 + 8 * 0.25) - 1) / (4 * 0.25)
    w = wn * np.sqrt(x)
    s = 1j * w
    h = (2 * 0.5 * wn * s + wn ** 2) / (s * s + 2 * 0.5 * wn * s + wn ** 2)
    assert loop.peaking_db(ICP, second_order(r1, c1), KVCO, N) == pytest.approx(
        20 * np.log10(abs(h)), abs=0.01)


def test_impedance_of_the_full_filter():
    filt = loop.Filter(15e3, 120e-12, 1e-12, 8e3, 2e-12, 0.5e-12, ((30e3, 2e-12),))
    s = 2j * np.pi * np.array([1e5, 1e6, 1e7])
    well = 30e3 + 1 / (s * 2e-12)
    out = 1 / (s * 2.5e-12 + 1 / well)
    right = 8e3 + out
    shunt = 1 / (1 / (15e3 + 1 / (s * 120e-12)) + s * 1e-12 + 1 / right)
    expected = shunt * out / right
    assert np.allclose(filt.impedance(s), expected, rtol=1e-9, atol=0)


def test_filter_rejects_bad_values():
    with pytest.raises(ValueError):
        loop.Filter(15e3, float("nan"), 1e-12, 8e3, 2e-12)
    with pytest.raises(ValueError):
        loop.Filter(-1.0, 120e-12, 1e-12, 8e3, 2e-12)
    with pytest.raises(ValueError):
        loop.Filter(15e3, 120e-12, 1e-12, 8e3, 2e-12, 0.0, ((0.0, 1e-12),))


# ------------------------------------------------------------------------------
# Varactor load fit
# ------------------------------------------------------------------------------

def test_load_fit_recovers_two_branches():
    f = np.logspace(4, np.log10(3e8), 28)
    s = 2j * np.pi * f
    y = s * 0.4e-12 + s * 1.5e-12 / (1 + s * 32e3 * 1.5e-12) + s * 1.0e-12 / (1 + s * 4e3 * 1.0e-12)
    c_direct, branches, misfit = loop.fit_load(f, y, 2)
    assert misfit < 0.01
    total = c_direct + sum(c for _, c in branches)
    assert total * 1e12 == pytest.approx(2.9, rel=0.02, abs=0)
    slow = max(branches, key=lambda b: b[0] * b[1])
    assert slow[0] * slow[1] * 1e9 == pytest.approx(48.0, rel=0.1, abs=0)


def test_load_fit_rejects_garbage():
    f = np.logspace(4, 8, 20)
    with pytest.raises(ValueError):
        loop.fit_load(f, np.full(20, np.nan + 0j), 2)
    with pytest.raises(ValueError):
        loop.fit_load(f[:4], np.ones(4, dtype=complex), 2)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def band_table(shift=0.0, slopes=(60e6, 80e6, 100e6, 120e6)):
    """Bands 25 MHz apart from 3.25 GHz down, linear in vctrl."""
    tuning = calibration.Tuning()
    for band in range(16):
        for group, slope in enumerate(slopes):
            for v in (0.5, 0.7, 0.85, 0.9, 1.1, 1.3):
                tuning.add(band, group, v, 3.25e9 - 25e6 * band + shift + slope * (v - 0.85))
    return tuning


@pytest.mark.parametrize("ratio, band", [(30.5, 8), (30.47, 8), (30.36, 9), (29.2, 13), (32.4, 0)])
def test_band_search_and_bracket(ratio, band):
    pick = calibration.calibrate(band_table(), ratio)
    assert pick.band == band
    assert pick.group == 1


def test_bracket_keeps_the_smaller_error_in_both_orders():
    tuning = calibration.Tuning()
    tuning.add(4, 0, 0.85, 3.062e9)
    tuning.add(5, 0, 0.85, 3.046e9)
    assert calibration.bracketing(tuning, 4, 0, 30.5) == 5
    tuning = calibration.Tuning()
    tuning.add(4, 0, 0.85, 3.053e9)
    tuning.add(5, 0, 0.85, 3.020e9)
    assert calibration.bracketing(tuning, 4, 0, 30.5) == 4


def shifted_groups(shift):
    """Bands 25 MHz apart at the preset, each group shift hertz from the last."""
    tuning = calibration.Tuning()
    for band in range(16):
        for group in range(4):
            tuning.add(band, group, 0.85, 3.25e9 - 25e6 * band + shift * group)
    return tuning


@pytest.mark.parametrize("shift, band", [(-22e6, 3), (22e6, 9)])
def test_recount_walks_to_the_target_in_the_chosen_group(shift, band):
    # target 3.1 GHz lies on band 6 in group 0; group 3 moves it by 66 MHz,
    # over two and a half steps, so the pair counted after the search never
    # straddles it there
    tuning = shifted_groups(shift)
    assert calibration.recount(tuning, 6, 0, 31.0) == 6
    assert calibration.recount(tuning, 6, 3, 31.0) == band


def test_recount_stops_at_the_last_band():
    tuning = shifted_groups(0.0)
    assert calibration.recount(tuning, 14, 0, 20.0) == 15
    assert calibration.recount(tuning, 1, 0, 40.0) == 0


@pytest.mark.parametrize("gains, group", [({0: 70e6, 1: 84e6, 2: 98e6, 3: 112e6}, 1),
                                          ({0: 112e6, 1: 98e6, 2: 84e6, 3: 70e6}, 2),
                                          ({0: 60e6, 1: 78e6, 2: 81e6, 3: 99e6}, 2)])
def test_group_nearest_target_in_both_orders(gains, group):
    assert calibration.pick_group(gains) == group


def test_gain_from_counts():
    tuning = band_table()
    # 4096-cycle counts quantise the gain to about 18.6 MHz/V at 30.5
    assert calibration.gain(tuning, 8, 2, 30.5) == pytest.approx(100e6, abs=19e6)


def test_lock_vctrl():
    coefficients = np.polyfit([0.5, 0.9, 1.3], [3.0e9, 3.032e9, 3.064e9], 2)
    assert calibration.lock_vctrl(coefficients, 30.5) == pytest.approx(1.125, abs=1e-6)
    assert calibration.lock_vctrl(coefficients, 31.5) is None


def test_missing_point_is_reported():
    tuning = calibration.Tuning()
    with pytest.raises(calibration.MissingPoint):
        calibration.calibrate(tuning, 30.5)
    assert (8, calibration.SEARCH_GROUP, 850) in tuning.missing


def test_bad_frequency_rejected():
    with pytest.raises(ValueError):
        calibration.Tuning().add(3, 0, 0.85, float("nan"))
    with pytest.raises(ValueError):
        calibration.Tuning().add(3, 0, 0.85, -1.0)


def test_presets_follow_the_supply_at_the_sequencers_codes():
    import re
    from pathlib import Path

    text = (Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv").read_text()
    code = lambda name: int(re.search(rf"{name}\s*=\s*6'd(\d+);", text).group(1))  # noqa: E731
    assert calibration.CODE_PRESET == code("CODE_START")
    assert calibration.CODE_GAIN == (code("CODE_GAIN_LOW"), code("CODE_GAIN_HIGH"))
    tuning = calibration.Tuning(vdd=1.8)
    assert tuning.preset == pytest.approx(0.841, rel=0, abs=5e-4)
    assert tuning.gain_volts == pytest.approx((0.700, 1.108), rel=0, abs=5e-4)
    assert calibration.Tuning(vdd=1.71).preset < tuning.preset < calibration.Tuning(vdd=1.89).preset
    assert calibration.Tuning().preset == calibration.VCTRL_PRESET
