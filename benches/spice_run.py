# ==============================================================================
# spice_run.py                   corner settings and ngspice runs for benches
# ==============================================================================

import os
import resource
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Corner and simulation plumbing
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                  "SIGNOFF_CORNER", "SIGNOFF_VDD")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SystemExit("spice_run.py: not run by signoff, missing " + ", ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"spice_run.py: {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.kit = kit_cells(self)


def render(template, fields):
    text = (ROOT / "benches" / template).read_text()
    wanted = set(re.findall(r"@([A-Z0-9_]+)@", text))
    unknown = wanted - set(fields)
    if unknown:
        raise SystemExit(f"spice_run.py: {template} needs {', '.join(sorted(unknown))}")
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def write_deck(corner, name, template, fields):
    """The rendered deck in its own folder, which is returned."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    base = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT,
            "KITCELLS": corner.kit}
    (folder / "deck.sp").write_text(render(template, {**base, **fields}))
    return folder


def simulate(corner, name, template, fields):
    """Run one deck in its own folder and return that folder."""
    folder = write_deck(corner, name, template, fields)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        # wait4 rather than wait, for this run's own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_s.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    failed = failure((folder / "run.log").read_text(errors="replace"))
    if process.returncode != 0 or failed:
        reason = failed or f"exit code {process.returncode}"
        raise RuntimeError(f"{name}: ngspice failed ({reason}), see {folder / 'run.log'}")
    return folder


def failure(text):
    """The first line of ngspice output that marks a failed run, or None."""
    found = re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                      text, re.IGNORECASE | re.MULTILINE)
    return found.group(0).strip() if found else None


class Session:
    """One ngspice process in pipe mode that runs control steps as the
    caller decides them, so a sequential search loads the kit once.

    The process starts at the first step. Each step ends with an echoed
    marker, and its output up to the marker is checked as a run's log is.
    """

    def __init__(self, corner, name, template, fields):
        self.corner, self.name = corner, name
        self.template, self.fields = template, fields
        self.folder = None
        self.process = None
        self.log = None
        self.steps = 0

    def start(self):
        self.folder = write_deck(self.corner, self.name, self.template, self.fields)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, lines):
        """Run control lines and return the session's folder."""
        if self.process is None:
            self.start()
        self.steps += 1
        marker = f"end_of_step_{self.steps}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.close(check=False)
            raise RuntimeError(f"{self.name}: ngspice ended during step {self.steps}, "
                               f"see {self.folder / 'run.log'}")
        failed = failure("".join(output))
        if failed:
            self.close(check=False)
            raise RuntimeError(f"{self.name}: ngspice failed at step {self.steps} ({failed}), "
                               f"see {self.folder / 'run.log'}")
        return self.folder

    def close(self, check=True):
        """Quit the process, if it started, and refuse a failed exit."""
        if self.process is None:
            return
        process, self.process = self.process, None
        try:
            rest, _ = process.communicate("quit\n")
        except BrokenPipeError:
            rest = process.stdout.read()
            process.wait()
        self.log.write(rest or "")
        self.log.close()
        if check and process.returncode != 0:
            raise RuntimeError(f"{self.name}: ngspice exit code {process.returncode}, "
                               f"see {self.folder / 'run.log'}")


KIT_CELLS_PATH = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cell_library():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("spice_run.py: PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / KIT_CELLS_PATH


def kit_cells(corner):
    """Kit standard cells used by the top levels and decks but not by a leaf,
    which signoff's netlist therefore lacks, copied into one file."""
    used = set()
    for path in list((ROOT / "cells" / "top").glob("*.spice")) + list((ROOT / "benches").glob("loop_*.sp")):
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", path.read_text()))
    present = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(),
                             re.IGNORECASE | re.MULTILINE))
    wanted = used - present
    library = kit_cell_library()
    if not library.is_file():
        raise SystemExit(f"spice_run.py: kit cell library {library} not found")
    text = library.read_text()
    blocks = []
    for name in sorted(wanted):
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise SystemExit(f"spice_run.py: {name} is not in the kit's cell library")
        blocks.append(found.group(0))
    path = corner.folder / "kit_cells.spice"
    path.write_text("* kit cells of the top levels\n" + "\n\n".join(blocks) + "\n")
    return path


def bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit in {width} bits")
    return ["vdd" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


def run_times(started):
    """Wall and CPU seconds of this bench since started (time.time()),
    its own process and every simulation it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return {"wall_s": time.time() - started, "cpu_s": cpu}
