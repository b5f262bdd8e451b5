# ==============================================================================
# test_logic_plant.py            known answers of the logic bench plant
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import mash
from tb.plant import (T_REF, BandTable, LoopParameters, Plant, dac_voltage, group_of,
                         load_band_tables)

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "logic_group_curves.toml"


@pytest.fixture(scope="module")
def tt():
    return load_band_tables(TABLES)["tt"]


# ------------------------------------------------------------------------------
# DAC and group code
# ------------------------------------------------------------------------------

def test_dac_steps():
    assert dac_voltage(29, 1.8) == pytest.approx(0.841048, abs=1e-6)
    assert dac_voltage(8, 1.8) == pytest.approx(0.510917, abs=1e-6)
    assert dac_voltage(58, 1.8) == pytest.approx(1.296943, abs=1e-6)
    assert dac_voltage(63, 1.71) == pytest.approx(1.71 * 87.5 / 114.5, rel=1e-6, abs=0)
    assert dac_voltage(29, 1.8) - dac_voltage(29, 1.8, half=True) == pytest.approx(1.8 / 229, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        dac_voltage(64, 1.8)


def test_group_thermometer():
    assert [group_of(word) for word in (0b000, 0b001, 0b011, 0b111)] == [0, 1, 2, 3]
    with pytest.raises(ValueError):
        group_of(0b010)


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def test_table_holds_the_bench_figures(tt):
    table, vdd = tt
    assert vdd == 1.8
    # figures of the tt run typed from the table, band 0 and band 6
    assert table.frequency(0, 0, 0.4) == pytest.approx(3.12755e9, rel=1e-6, abs=0)
    assert table.frequency(0, 3, 0.841) == pytest.approx(3.13287e9, rel=1e-6, abs=0)
    assert table.frequency(0, 0, 1.3) == pytest.approx(3.18999e9, rel=1e-6, abs=0)
    # between two points the curve is a straight line, flat past the ends
    middle = 0.5 * (table.frequency(0, 1, 0.7) + table.frequency(0, 1, 0.841))
    assert table.frequency(0, 1, 0.7705) == pytest.approx(middle, rel=1e-9, abs=0)
    assert table.frequency(0, 1, 1.5) == table.frequency(0, 1, 1.3)
    # each group keeps its own frequency at the preset, below the last
    at_preset = [table.frequency(6, g, 0.841) for g in range(4)]
    assert all(high - low > 5e6 for high, low in zip(at_preset, at_preset[1:]))


def test_lock_point_inverts_frequency(tt):
    table, _ = tt
    f = table.frequency(7, 1, 0.77)
    assert table.lock_point(7, 1, f) == pytest.approx(0.77, abs=1e-9)
    assert table.lock_point(7, 1, 3.2e9) is None
    assert table.lock_point(0, 0, 2.92e9) is None


def test_table_rejects_bad_figures(tmp_path):
    with pytest.raises(OSError):
        load_band_tables(tmp_path / "missing.toml")
    text = TABLES.read_text()
    cases = {
        "short": text.replace("vctrl_v = [0.400, ", "vctrl_v = [", 1),
        "garbled": text.replace("3.127550", '"x"', 1),
        "band": text.replace("b15 = [", "b16 = [", 1),
        "falling": text.replace("3.127550, 3.132140", "3.127550, 3.127550", 1),
        "unnamed": text.replace('run     = "signoff sim signoff/olovar.toml vco_groups --corner tt"',
                                'run     = ""', 1),
    }
    for name, changed in cases.items():
        assert changed != text, name
        broken = tmp_path / f"{name}.toml"
        broken.write_text(changed)
        with pytest.raises(ValueError):
            load_band_tables(broken)
    volts = np.linspace(0.5, 1.3, 5)
    with pytest.raises(ValueError):
        BandTable(np.ones((16, 4, 5)) * (1 + volts), volts)
    with pytest.raises(ValueError):
        BandTable(np.ones((16, 4, 3)), np.array([0.4, 0.9, 1.3]))


# ------------------------------------------------------------------------------
# Detector, filter, preset and comparator
# ------------------------------------------------------------------------------

def plant_at(tt, vctrl=0.85, **loop):
    table, vdd = tt
    plant = Plant(table, vdd, LoopParameters(**loop), vctrl=vctrl)
    return plant


def test_detector_sign(tt):
    plant = plant_at(tt)
    plant.set_controls(True, False, 31, False, False, 7, 0, True)
    plant.reference_edge(10e-9)
    plant.divider_edge(11e-9)
    assert plant.net_up == pytest.approx(1e-9, rel=1e-6, abs=0)
    plant.net_up = 0.0
    plant.divider_edge(20e-9)
    plant.reference_edge(22e-9)
    assert plant.net_up == pytest.approx(-2e-9, rel=1e-6, abs=0)


def closed_loop(plant, moduli, cycles):
    """Reference edges every period, divider edges from the oscillator phase."""
    edge_phase, index = 0.0, 0
    t_div = plant.time_to_phase(moduli[0])
    offsets = []
    for k in range(1, cycles):
        t_ref = k * T_REF
        while t_div is not None and t_div <= t_ref:
            plant.advance(t_div)
            plant.divider_edge(t_div)
            offsets.append(t_div - round(t_div / T_REF) * T_REF)
            edge_phase += moduli[index]
            index += 1
            t_div = plant.time_to_phase(edge_phase + moduli[index])
        plant.advance(t_ref)
        plant.update_loop(t_ref)
        plant.reference_edge(t_ref)
        t_div = plant.time_to_phase(edge_phase + moduli[index])
    return np.array(offsets)


@pytest.mark.parametrize("bleed, side", [(0.1, 1), (-0.1, -1)])
def test_loop_locks_on_the_bleed_side(tt, bleed, side):
    table, _ = tt
    plant = plant_at(tt, vctrl=0.80, bleed=bleed)
    plant.set_controls(True, False, 31, False, False, 7, 0, True)
    offsets = closed_loop(plant, [30] * 4000, 3000)
    assert plant.v_c1 == pytest.approx(table.lock_point(7, 0, 3e9), abs=0.002)
    # 10% bleed of the pump current in a 10 ns period: about 1 ns
    assert side * np.mean(offsets[-500:]) == pytest.approx(1e-9, abs=0.2e-9)
    error = np.abs(offsets - np.mean(offsets[-500:]))
    settled = np.nonzero(error > 0.05 * error.max())[0][-1] * T_REF
    assert 1e-6 < settled < 6e-6


def test_loop_follows_the_modulator(tt):
    table, _ = tt
    plant = plant_at(tt, vctrl=0.90)
    plant.set_controls(True, False, 31, False, False, 3, 1, True)
    moduli = mash.moduli(30, 0x99999A, 5000)
    closed_loop(plant, moduli, 3000)
    assert plant.v_c1 == pytest.approx(table.lock_point(3, 1, 30.6e8), abs=0.005)


def test_loop_rails_outside_its_range(tt):
    plant = plant_at(tt, vctrl=0.85)
    plant.set_controls(True, False, 31, False, False, 0, 0, True)
    closed_loop(plant, [29] * 3000, 2000)
    assert plant.v_c1 == pytest.approx(0.4, rel=1e-6, abs=0)


def test_preset_settles_with_slew(tt):
    plant = plant_at(tt, vctrl=0.85)
    plant.set_controls(True, True, 46, True, False, 7, 0, False)
    for k in range(1, 11):
        plant.update_loop(k * T_REF)
    assert plant.v_c1 - 0.85 == pytest.approx(0.6e6 * 100e-9, rel=1e-6, abs=0)
    for k in range(11, 400):
        plant.update_loop(k * T_REF)
    assert plant.v_c1 == pytest.approx(1.8 * 70.5 / 114.5, abs=1e-3)


def test_comparator_and_droop(tt):
    plant = plant_at(tt, vctrl=0.80)
    plant.set_controls(True, False, 26, True, False, 7, 0, False)
    plant.advance(1e-6)
    assert plant.compare() == 1                  # C1 0.80 V above 0.771 V
    plant.set_controls(True, False, 29, True, False, 7, 0, False)
    plant.advance(2e-6)
    assert plant.compare() == 0                  # C1 0.80 V below 0.814 V
    plant.update_loop(1e-3)
    assert plant.v_c1 == pytest.approx(0.80 - 42.0 * 1e-3, abs=1e-6)


# ------------------------------------------------------------------------------
# Table generator
# ------------------------------------------------------------------------------

def figures_file(tmp_path, vdd, temp, drop=None):
    from measure import vco_post
    lines = [f"vdd_v = {vdd}", f"temp_c = {temp}"]
    for band in range(16):
        for group in range(4):
            for v in vco_post.group_points(vdd):
                name = vco_post.group_name(band, group, v)
                if name != drop:
                    lines.append(f"{name} = {3.2 - 0.02 * band - 0.01 * group + 0.07 * v:.6f}")
    path = tmp_path / f"figures_{vdd}_{temp}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_generator_writes_what_the_plant_reads(tmp_path):
    from tb import group_table
    out = tmp_path / "curves.toml"
    group_table.main([str(out), f"tt={figures_file(tmp_path, 1.8, 27)}",
                      f"tt@-40={figures_file(tmp_path, 1.8, -40)}"])
    tables = load_band_tables(out)
    assert sorted(tables) == ["tt", "tt_m40"]
    table, vdd = tables["tt_m40"]
    assert vdd == 1.8
    assert table.frequency(5, 2, 0.55) == pytest.approx((3.2 - 0.1 - 0.02 + 0.07 * 0.55) * 1e9,
                                                        rel=1e-9, abs=0)
    assert 'vco_groups --corner tt --at temp=-40"' in out.read_text()


def test_generator_refuses_a_short_or_wrong_run(tmp_path):
    from tb import group_table
    out = tmp_path / "curves.toml"
    with pytest.raises(ValueError, match="lacks f_b03_g1_m0841_ghz"):
        group_table.main([str(out), f"tt={figures_file(tmp_path, 1.8, 27, 'f_b03_g1_m0841_ghz')}"])
    with pytest.raises(ValueError, match="not -40 C"):
        group_table.main([str(out), f"tt@-40={figures_file(tmp_path, 1.8, 27)}"])
    with pytest.raises(ValueError):
        group_table.main([str(out), "tt"])
