#!/usr/bin/env python3
# ==============================================================================
# reset_test.py                  unknown outputs of the logic after reset
# ==============================================================================

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def count_unknown(text):
    """(unknown output names, checks made, outputs declared) from the bench's log."""
    unknown, checks, outputs = set(), 0, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "unknown" and len(words) == 2:
            unknown.add(words[1])
        elif words == ["checked"]:
            checks += 1
        elif words[0] == "outputs" and len(words) == 2 and words[1].isdigit():
            outputs = int(words[1])
    if outputs is None:
        raise ValueError("the reset bench did not finish (no outputs line)")
    if checks == 0:
        raise ValueError("the reset bench made no check")
    if len(unknown) > outputs:
        raise ValueError(f"{len(unknown)} unknown outputs of {outputs}")
    return sorted(unknown), checks, outputs


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("reset_test: SIGNOFF_DIR is not set; run the test through signoff")
    started = time.time()
    work = Path(folder).resolve() / "reset_sim"
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "reset_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "logic" / "reset_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(binary)]
                           + [str(s) for s in sources], capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"reset_test: iverilog failed\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"reset_test: vvp failed\n{run.stderr}")
    try:
        unknown, checks, outputs = count_unknown(run.stdout)
    except ValueError as error:
        sys.exit(f"reset_test: {error}")
    for name in unknown:
        print(f"unknown after reset: {name}")
    print(f"checks = {checks}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"unknown_outputs = {len(unknown)}")
    if unknown:
        sys.exit(1)


if __name__ == "__main__":
    main()
