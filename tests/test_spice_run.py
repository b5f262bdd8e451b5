# ==============================================================================
# test_spice_run.py              tests of the benches' ngspice plumbing
# ==============================================================================

import os
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")


# ------------------------------------------------------------------------------
# Deck fields
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, width, expected", [
    (0, 4, ["0", "0", "0", "0"]),
    (1, 4, ["0", "0", "0", "vdd"]),
    (8, 4, ["vdd", "0", "0", "0"]),
    (10, 4, ["vdd", "0", "vdd", "0"]),
    (15, 4, ["vdd", "vdd", "vdd", "vdd"]),
    (3, 3, ["0", "vdd", "vdd"]),
    (6, 3, ["vdd", "vdd", "0"]),
])
def test_bits_most_significant_first(value, width, expected):
    assert spice_run.bits(value, width) == expected


@pytest.mark.parametrize("value", [16, -1])
def test_bits_rejects_a_value_that_does_not_fit(value):
    with pytest.raises(ValueError, match="fit"):
        spice_run.bits(value, 4)


@pytest.fixture
def templates(tmp_path, monkeypatch):
    (tmp_path / "benches").symlink_to(CASES)
    monkeypatch.setattr(spice_run, "ROOT", tmp_path)
    return tmp_path


def test_render_fills_every_field(templates):
    text = spice_run.render("render_case.sp", {
        "HEADER": Path("corner/header.spice"), "BAND": "vdd 0 0 vdd",
        "GROUP": "0 vdd vdd", "VCTRL": "0.8500", "UNUSED": 1,
    })
    assert "@" not in text
    assert ".include corner/header.spice\n" in text
    assert "xosc vdd 0 vctrl vdd 0 0 vdd 0 vdd vdd outp outn oscillator\n" in text
    assert "vctrl vctrl 0 0.8500\n.ic v(vctrl)=0.8500\n" in text
    assert text.splitlines()[0] == "olovar render test: oscillator point"


def test_render_names_every_missing_field(templates):
    with pytest.raises(SystemExit, match=r"render_case.sp needs BAND, VCTRL$"):
        spice_run.render("render_case.sp", {"HEADER": "h.spice", "GROUP": "0 0 0"})


def test_render_missing_template(templates):
    with pytest.raises(FileNotFoundError, match="absent.sp"):
        spice_run.render("absent.sp", {})


# ------------------------------------------------------------------------------
# Corner settings
# ------------------------------------------------------------------------------

def test_corner_needs_signoff(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not run by signoff, missing " + ", ".join(SIGNOFF)):
        spice_run.Corner()


def test_corner_names_only_the_missing_setting(tmp_path, monkeypatch):
    for name in SIGNOFF:
        monkeypatch.setenv(name, str(tmp_path / "x"))
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(SystemExit, match=r"missing SIGNOFF_VDD$"):
        spice_run.Corner()


def test_corner_needs_the_header_and_netlist(tmp_path, monkeypatch):
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit, match="nokit.spice does not exist"):
        spice_run.Corner()
    assert not (tmp_path / "run").exists()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(ValueError, match="1.8V"):
        spice_run.Corner()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_ngspice(templates, monkeypatch):
    """An ngspice on PATH that spins for a while, then exits with $FAKE_EXIT."""
    tools = templates / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "i=0; while [ $i -lt 200000 ]; do i=$((i + 1)); done\n"
                      "echo done\nexit ${FAKE_EXIT:-0}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    fields = {"HEADER": "h.spice", "NETLIST": "n.spice", "KITCELLS": "k.spice"}
    corner = SimpleNamespace(folder=templates / "run", **{k.lower(): v for k, v in fields.items()},
                             kit=fields["KITCELLS"])
    return corner


def test_simulate_records_the_run_cpu_time(fake_ngspice):
    folder = spice_run.simulate(fake_ngspice, "point", "render_case.sp",
                                {"BAND": "0 0 0 0", "GROUP": "0 0 0", "VCTRL": "0.8500"})
    seconds = float((folder / "cpu_s.txt").read_text())
    assert 0 < seconds < 60
    assert (folder / "run.log").read_text() == "done\n"


def test_simulate_fails_on_the_exit_code(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "3")
    with pytest.raises(RuntimeError, match="exit code 3"):
        spice_run.simulate(fake_ngspice, "point", "render_case.sp",
                           {"BAND": "0 0 0 0", "GROUP": "0 0 0", "VCTRL": "0.8500"})


# ------------------------------------------------------------------------------
# Pipe-mode session
# ------------------------------------------------------------------------------

FAKE_NGSPICE = """#!/bin/sh
# echoes each command, and fails where a command asks it to
while read line; do
  case "$line" in
    quit) exit 0 ;;
    "echo "*) echo "${line#echo }" ;;
    fail*) echo "doAnalyses: timestep too small" ;;
    *) echo "ngspice 1 -> $line" ;;
  esac
done
"""


@pytest.fixture
def session(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE_NGSPICE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    (tmp_path / "benches").symlink_to(CASES)
    monkeypatch.setattr(spice_run, "ROOT", tmp_path)
    corner = SimpleNamespace(folder=tmp_path / "run", header="h.spice", netlist="n.spice",
                             kit="k.spice")
    return spice_run.Session(corner, "points", "render_case.sp", {
        "BAND": "vdd 0 0 vdd", "GROUP": "0 vdd vdd", "VCTRL": "0.8500"})


def test_session_starts_at_its_first_step_and_logs_each(session):
    assert session.folder is None
    folder = session.run(["tran 1p 1n", "wrdata a.txt v(a)"])
    assert folder.name == "points" and (folder / "deck.sp").is_file()
    session.run(["tran 1p 2n"])
    session.close()
    log = (folder / "run.log").read_text()
    assert log.index("tran 1p 1n") < log.index("end_of_step_1") < log.index("tran 1p 2n")
    assert "end_of_step_2" in log


def test_session_refuses_a_failed_step(session):
    session.run(["tran 1p 1n"])
    with pytest.raises(RuntimeError, match=r"failed at step 2 \(timestep too small\)"):
        session.run(["fail here"])
    assert session.process is None
