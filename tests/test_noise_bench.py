# ==============================================================================
# test_noise_bench.py            known-answer tests of the noise measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import noise_bench  # noqa: E402

F0 = 3.0e9
PERIOD = 1 / F0
AMPLITUDE = 1.2
THETA = 0.7                     # sensitivity peaks this far after the rising crossing
SETTLE = 0.6 * PERIOD           # AM-to-PM tail of each kick


# ------------------------------------------------------------------------------
# Synthetic kicked oscillator
# ------------------------------------------------------------------------------

def sensitivity(x):
    return 1.3 * np.cos(x - THETA) + 0.1


def kicked_pair(charges_scale=1.0, tail=0.8, nonlinear=0.0):
    """Reference and kicked sines, the kicks' centres and charges, and the
    shifts that the kicks leave: each kick's phase steps by its final shift
    plus a tail that dies away geometrically."""
    centres, charges = noise_bench.kick_schedule(4 * PERIOD, PERIOD)
    charges = charges * charges_scale
    phases = 2 * np.pi * np.mod((centres - 0.0) / PERIOD, 1.0)
    q_max = 3e-12
    shifts = sensitivity(phases) * charges / q_max
    shifts = shifts * (1 + nonlinear * (charges > np.min(charges)))
    t = np.arange(0, centres[-1] + noise_bench.KICK_SPACING * PERIOD, PERIOD / 200)
    phase = np.zeros_like(t)
    for centre, shift in zip(centres, shifts):
        after = t >= centre
        phase[after] += shift * (1 + tail * np.exp(-(t[after] - centre) / SETTLE))
    reference = AMPLITUDE * np.sin(2 * np.pi * F0 * t)
    kicked = AMPLITUDE * np.sin(2 * np.pi * F0 * t + phase)
    return t, reference, kicked, centres, charges, phases, shifts


def test_kick_response_recovers_phases_and_shifts():
    t, reference, kicked, centres, _, phases, shifts = kicked_pair()
    found_phases, found_shifts = noise_bench.kick_response(t, reference, kicked, centres, PERIOD)
    assert np.allclose(found_phases, phases, atol=2e-3)
    assert np.allclose(found_shifts, shifts, atol=0.02 * np.max(np.abs(shifts)))


def test_kick_response_sign_follows_the_lead():
    t, reference, kicked, centres, _, _, shifts = kicked_pair()
    _, found = noise_bench.kick_response(t, kicked, reference, centres, PERIOD)
    assert np.allclose(found, -shifts, atol=0.02 * np.max(np.abs(shifts)))


def test_kick_response_rejects_unequal_crossings():
    t, reference, kicked, centres, *_ = kicked_pair()
    with pytest.raises(ValueError, match="equally often"):
        noise_bench.kick_response(t, reference, np.ones_like(kicked), centres, PERIOD)


def test_settled_levels_refuse_slow_settling():
    slow = [np.array([1.0, 0.9, 0.81]) * k for k in (1.0, -2.0, 0.5)]
    with pytest.raises(ValueError, match="settles too slowly"):
        noise_bench.settled_levels(slow)


def test_settled_levels_extrapolate_a_geometric_tail():
    final, ratio = 0.3, 0.5
    cycles = [final + 0.4 * ratio ** np.arange(3), -final - 0.8 * ratio ** np.arange(3)]
    levels, found = noise_bench.settled_levels(cycles)
    assert found == pytest.approx(ratio, rel=1e-6, abs=0)
    assert levels == pytest.approx([final, -final], rel=1e-6, abs=0)


def test_isf_from_run_scales_by_tank_charge():
    t, reference, kicked, centres, charges, phases, shifts = kicked_pair()
    isf = noise_bench.isf_from_run(t, reference, kicked, centres, charges)
    inductance, resistance = noise_bench.coil()
    capacitance = 1 / (inductance * ((2 * np.pi * F0) ** 2 + (resistance / inductance) ** 2))
    assert isf.f0 == pytest.approx(F0, rel=1e-6, abs=0)
    assert isf.amplitude == pytest.approx(AMPLITUDE, rel=1e-3, abs=0)
    assert isf.q_max == pytest.approx(capacitance * AMPLITUDE, rel=1e-3, abs=0)
    single = charges == np.min(charges)
    assert isf.phase.size == np.count_nonzero(single)
    assert np.all(np.diff(isf.phase) > 0)
    expected = sensitivity(isf.phase) * isf.q_max / 3e-12
    assert np.allclose(isf.gamma, expected, atol=0.02 * np.max(np.abs(expected)))
    assert isf.gamma_dc == pytest.approx(0.1 * isf.q_max / 3e-12, abs=0.02)


def test_isf_from_run_fails_on_nonlinear_kicks():
    t, reference, kicked, centres, charges, *_ = kicked_pair(nonlinear=0.25)
    with pytest.raises(RuntimeError, match="not linear"):
        noise_bench.isf_from_run(t, reference, kicked, centres, charges)


def test_kick_schedule_spacing_and_charges():
    centres, charges = noise_bench.kick_schedule(0.0, 1.0)
    assert centres.size == noise_bench.KICKS + len(noise_bench.LINEAR_PHASES)
    assert np.min(np.diff(centres)) >= noise_bench.KICK_SPACING
    fractions = np.mod(centres, 1.0)
    assert np.allclose(np.sort(fractions[: noise_bench.KICKS]),
                       (np.arange(noise_bench.KICKS) + 0.5) / noise_bench.KICKS, atol=0)
    assert np.all(charges[noise_bench.KICKS:] == 2 * charges[0])


def test_kick_pwl_carries_the_charge():
    centres = np.array([1e-9, 2e-9])
    charges = np.array([5e-15, 1e-14])
    text = noise_bench.kick_pwl(centres, charges)
    points = np.array(text.replace("\n+", " ").split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    total = np.trapezoid(points[:, 1], points[:, 0])
    assert total == pytest.approx(charges.sum(), rel=1e-6, abs=0)
    first = points[1:5]
    assert np.mean(first[:, 0]) == pytest.approx(centres[0], abs=1e-15)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

CARRIER = 3.05e9


def test_fit_white_flicker_known_coefficients():
    f = np.logspace(4, 10, 13)
    flicker, white, misfit = noise_bench.fit_white_flicker(f, 3e-15 / f + 2e-22, CARRIER)
    assert flicker == pytest.approx(3e-15, rel=0.02, abs=0)
    assert white == pytest.approx(2e-22, rel=0.02, abs=0)
    assert misfit == pytest.approx(1.0, abs=0.02)


def test_fit_white_flicker_tells_the_terms_apart():
    f = np.logspace(4, 10, 13)
    flicker, white, _ = noise_bench.fit_white_flicker(f, 1e-13 / f + 5e-21, CARRIER)
    assert flicker == pytest.approx(1e-13, rel=0.02, abs=0)
    assert white == pytest.approx(5e-21, rel=0.02, abs=0)
    flicker, white, _ = noise_bench.fit_white_flicker(f, np.full_like(f, 4e-22), CARRIER)
    assert flicker == 0.0
    assert white == pytest.approx(4e-22, rel=1e-6, abs=0)


def test_fit_white_flicker_takes_the_floor_at_the_carrier():
    f = np.logspace(4, 10, 13)
    falling = 1e-21 * np.minimum(1.0, (1e8 / f) ** 0.5) + 4e-22
    _, white, _ = noise_bench.fit_white_flicker(f, falling, CARRIER)
    expected = 1e-21 * (1e8 / CARRIER) ** 0.5 + 4e-22
    assert white == pytest.approx(expected, rel=0.05, abs=0)


def test_fit_white_flicker_needs_the_carrier_inside_the_sweep():
    f = np.logspace(4, 9, 11)
    with pytest.raises(ValueError, match="half a decade under the carrier"):
        noise_bench.fit_white_flicker(f, np.full_like(f, 4e-22), CARRIER)


@pytest.mark.parametrize("density, message", [
    (lambda f: 1e-10 / f ** 2, "no white floor"),
    (lambda f: np.where(f > 1e6, -1e-22, 1e-20), "negative"),
    (lambda f: np.where(f > 1e6, np.nan, 1e-20), "not finite"),
])
def test_fit_white_flicker_rejects_bad_spectra(density, message):
    f = np.logspace(4, 10, 13)
    with pytest.raises(ValueError, match=message):
        noise_bench.fit_white_flicker(f, density(f), CARRIER)


def test_load_spectrum_squares_amplitude_densities():
    f, power = noise_bench.load_spectrum(CASES / "noise_spectrum.txt")
    assert f[0] == pytest.approx(1e4, rel=1e-6, abs=0) and f[-1] == pytest.approx(1e9, rel=1e-6, abs=0)
    assert power[0] == pytest.approx((3e-9) ** 2, rel=1e-6, abs=0)
    assert power[-1] == pytest.approx((2.0346910331e-11) ** 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, message", [
    ("noise_spectrum_garbled.txt", "garbled"),
    ("noise_spectrum_negative.txt", "negative"),
    ("noise_spectrum_nan.txt", "NaN"),
    ("noise_spectrum_absent.txt", "not found"),
])
def test_load_spectrum_fails_on_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        noise_bench.load_spectrum(CASES / name)


# ------------------------------------------------------------------------------
# Phase noise and well shares
# ------------------------------------------------------------------------------

def test_cycle_mean_weighs_uneven_phases():
    phase = np.sort(np.concatenate([np.linspace(0, np.pi, 30, endpoint=False),
                                    np.linspace(np.pi, 2 * np.pi, 8, endpoint=False)]))
    assert noise_bench.cycle_mean(phase, np.cos(phase) ** 2) == pytest.approx(0.5, abs=0.02)
    assert noise_bench.cycle_mean(phase, np.sin(phase)) == pytest.approx(0.0, abs=0.03)
    assert np.mean(np.sin(phase)) > 0.2


def test_phase_noise_known_answer():
    phase = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    isf = noise_bench.Isf(phase=phase, gamma=np.sqrt(2) * np.cos(phase), q_max=3e-12,
                          f0=3e9, amplitude=1.1)
    device = noise_bench.DeviceNoise(phase=phase, white=np.full(40, 4e-22),
                                     flicker=np.full(40, 1e-30))
    expected = 10 * np.log10(4e-22 / (2 * (3e-12) ** 2 * (2 * np.pi * 1e6) ** 2))
    assert noise_bench.phase_noise_dbc(isf, device, 1e6) == pytest.approx(expected, abs=0.01)


def test_phase_noise_counts_flicker_through_the_mean():
    phase = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    isf = noise_bench.Isf(phase=phase, gamma=np.full(40, 0.5), q_max=3e-12, f0=3e9, amplitude=1.1)
    device = noise_bench.DeviceNoise(phase=phase, white=np.full(40, 1e-30),
                                     flicker=np.full(40, 4e-14))
    expected = 10 * np.log10(0.25 * 4e-14 / 1e6 / (2 * (3e-12) ** 2 * (2 * np.pi * 1e6) ** 2))
    assert noise_bench.phase_noise_dbc(isf, device, 1e6) == pytest.approx(expected, abs=0.01)


def test_phase_noise_needs_matching_phases():
    isf = noise_bench.Isf(phase=np.array([0.0, 1.0]), gamma=np.array([1.0, 1.0]),
                          q_max=1e-12, f0=3e9, amplitude=1.0)
    device = noise_bench.DeviceNoise(phase=np.array([0.0, 2.0]), white=np.array([1e-22, 1e-22]),
                                     flicker=np.array([0.0, 0.0]))
    with pytest.raises(ValueError, match="same phases"):
        noise_bench.phase_noise_dbc(isf, device, 1e6)


def wells_wave(core_slope, unit_slope, step_move):
    """Copies whose frequencies follow the given slopes; the vctrl step moves
    every well by step_move while the frequency moves as 20 mV through
    both slopes would."""
    t = np.arange(0, 8e-9, 6.4e-12)
    copies = {"base": 3.0e9, "core": 3.0e9 + core_slope * 0.03,
              "units": 3.0e9 + unit_slope * 0.03, "step": 3.0e9 + (core_slope + unit_slope) * 0.02}
    wave = {"time": t}
    for copy, f in copies.items():
        wave[f"{copy}_p"] = 0.6 + 0.5 * np.sin(2 * np.pi * f * t)
        wave[f"{copy}_n"] = 0.6 - 0.5 * np.sin(2 * np.pi * f * t)
    core, units = noise_bench.tuning_wells(1)
    for copy in copies:
        for node in core + units:
            level = 0.8 + (0.03 if copy == "core" and node in core else 0.0)
            level += 0.03 if copy == "units" and node in units else 0.0
            level += step_move if copy == "step" else 0.0
            wave[f"{copy}:{node}"] = np.full_like(t, level)
    return wave, list(copies), core, units


def test_well_shares_from_slopes():
    wave, copies, core, units = wells_wave(60e6, 20e6, 0.02)
    shares, slopes = noise_bench.shares_from_run(wave, copies, core, units)
    assert slopes["core"] == pytest.approx(60e6, rel=0.02, abs=0)
    assert slopes["units"] == pytest.approx(20e6, rel=0.05, abs=0)
    assert shares["core"] == pytest.approx(0.75, abs=0.01)
    assert shares["units"] == pytest.approx(0.25, abs=0.01)


def test_well_shares_fail_when_the_step_disagrees():
    wave, copies, core, units = wells_wave(60e6, 20e6, 0.03)
    with pytest.raises(RuntimeError, match="predict"):
        noise_bench.shares_from_run(wave, copies, core, units)


# ------------------------------------------------------------------------------
# Deck values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.0n", 1e-9), ("40f", 40e-15), ("1.885", 1.885), ("2meg", 2e6), ("3k", 3e3), ("-40", -40.0),
])
def test_spice_number(text, value):
    assert noise_bench.spice_number(text) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["1.0x", "n", ""])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(ValueError, match="not a SPICE number"):
        noise_bench.spice_number(text)


def test_coil_reads_the_oscillator_wrapper():
    inductance, resistance = noise_bench.coil()
    assert inductance == pytest.approx(1.0e-9, rel=1e-6, abs=0)
    assert 2 * np.pi * 3e9 * inductance / resistance == pytest.approx(10.0, rel=0.01, abs=0)


class HeaderOnly:
    def __init__(self, path):
        self.header = path


def test_temperature_from_the_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n.temp -40\n.param vdd=1.89\n")
    assert noise_bench.temperature(HeaderOnly(path)) == pytest.approx(233.15, rel=1e-6, abs=0)
    path.write_text(".option seed=1\n.param vdd=1.89\n")
    with pytest.raises(ValueError, match="no temperature"):
        noise_bench.temperature(HeaderOnly(path))


def test_bank_nodeset_follows_the_band_code():
    text = noise_bench.bank_nodeset("xosc.", 8, 1.8)
    assert text.startswith(".nodeset ")
    assert "v(xosc.xbank.a3)=0.000" in text and "v(xosc.xbank.b3)=0.000" in text
    assert "v(xosc.xbank.a0)=1.800" in text and "v(xosc.xbank.b2)=1.800" in text
    assert noise_bench.bank_nodeset("", 1, 1.71).count("=0.000") == 2


def test_trial_run_stops_without_signoff_settings():
    import os
    import subprocess
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_bench.py"),
                           "--band", "6", "--group", "0", "--vctrl", "0.85"],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("factor", [3.0, 1 / 3.0])
def test_fit_misfit_counts_both_directions(factor):
    f = np.logspace(4, 10, 13)
    s = 3e-15 / f + 2e-22
    s[2] *= factor
    _, _, misfit = noise_bench.fit_white_flicker(f, s, CARRIER)
    assert misfit > 2.0


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_linearity_judges_the_two_strongest_double_kicks(order):
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.05
    shifts = np.cos(phases)
    double_phases = np.array([0.05, np.pi / 2 + 0.05, np.pi + 0.05])[order]
    factors = np.array([1.0, 5.0, 0.95])[order]
    all_phases = np.concatenate([phases, double_phases])
    all_shifts = np.concatenate([shifts, 2 * np.cos(double_phases) * factors])
    charges = np.concatenate([np.ones(20), 2 * np.ones(3)])
    ratios = noise_bench.linearity(all_phases, all_shifts, charges)
    assert sorted(np.round(ratios, 2)) == [0.95, 1.0]
