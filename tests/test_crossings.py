# ==============================================================================
# test_crossings.py              tests of the crossings configuration writer
# ==============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CONFIG = ROOT / "signoff" / "olovar.toml"


@pytest.fixture
def written(tmp_path):
    out = tmp_path / "crossings.toml"
    crossings.main(["--config", str(CONFIG), "--out", str(out)])
    with open(out, "rb") as handle:
        return tomllib.load(handle)


def source():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)


# ------------------------------------------------------------------------------
# Written configuration
# ------------------------------------------------------------------------------

def test_keeps_every_bench_and_cell(written):
    original = source()
    assert written["bench"] == original["bench"]
    assert written["cell"] == original["cell"]
    assert written["library"] == original["library"]


def test_holds_no_row_fault_or_include(written):
    for name in ("spec", "fault", "include"):
        assert name not in written
    assert written["kind"] == "models"
    assert written["kit"] == "sky130"
    assert written["models"]["no_liberty"]


def test_four_crossings(written):
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert corners == {
        "ss_cold":    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                       "res": "high", "cap": "high"},
        "ff_hot_low": {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125,
                       "res": "low", "cap": "low"},
        "ss_low_rc":  {"name": "ss_low_rc", "process": "ss", "vdd": 1.8, "temp": 27,
                       "res": "low", "cap": "low"},
        "ff_high_rc": {"name": "ff_high_rc", "process": "ff", "vdd": 1.8, "temp": 27,
                       "res": "high", "cap": "high"},
    }


def test_quoting_survives_a_round_trip():
    entry = {"about": 'a "quoted" word\\ and a\ttab', "at": {"temp": [-40, 125]},
             "flag": True, "ratio": 0.25}
    assert tomllib.loads(crossings.table("[x]", entry))["x"] == entry


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_config_fails(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        crossings.main(["--config", str(tmp_path / "none.toml"),
                        "--out", str(tmp_path / "out.toml")])


def test_garbled_config_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(CONFIG.read_text()[:400] + '\n[[bench]\nname = "cut')
    with pytest.raises(SystemExit, match="not valid TOML"):
        crossings.main(["--config", str(garbled), "--out", str(tmp_path / "out.toml")])
    assert not (tmp_path / "out.toml").exists()


def test_config_without_benches_fails(tmp_path):
    bare = tmp_path / "bare.toml"
    bare.write_text('[library]\ncells = ["bias"]\n\n[[cell]]\nname = "bias"\n')
    with pytest.raises(SystemExit, match=r"no \[bench\]"):
        crossings.main(["--config", str(bare), "--out", str(tmp_path / "out.toml")])
