#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py                 self-checking logic bench around the plant
# ==============================================================================

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.logic.report import load_results, summarise, uncalibrated  # noqa: E402


def cpu_seconds():
    """CPU time of this bench and of the simulations it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", help="comma-separated case names; every case by default")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic_bench: SIGNOFF_DIR is not set; run the bench through signoff")
    work = Path(folder).resolve() / "logic_sim"
    work.mkdir(parents=True, exist_ok=True)
    results_path = work / "cases.json"
    if results_path.exists():
        results_path.unlink()

    from cocotb_tools.runner import get_runner
    from tb.logic.logic_cases import case_list

    expected = [entry[0] for entry in case_list()]
    if arguments.cases:
        selected = arguments.cases.split(",")
        unknown = sorted(set(selected) - set(expected))
        if unknown:
            sys.exit(f"logic_bench: no such case: {', '.join(unknown)}")
        expected = selected
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "logic" / "logic_harness.sv"]
    started = time.time()
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="logic_harness", build_dir=work / "build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=work / "build.log")
    env = {"LOGIC_RESULTS": str(results_path), "LOGIC_CASES": ",".join(expected),
           "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module="tb.logic.logic_cases", hdl_toplevel="logic_harness",
                build_dir=work / "build", test_dir=work, extra_env=env, seed=1,
                log_file=work / "sim.log")

    if not results_path.exists():
        sys.exit(f"logic_bench: the simulation wrote no results, see {work / 'sim.log'}")
    lines, failures, cases, misses = summarise(load_results(results_path), expected)
    for line in lines:
        print(line)
    missing = [line for line in lines if line.endswith("did not run")]
    if missing:
        sys.exit(f"logic_bench: {len(missing)} cases did not run, see {work / 'sim.log'}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"listed_misses = {misses}")
    print(f"failures = {failures}")
    cold = [name for name in expected if name.startswith("cold_")]
    if cold:
        print(f"cold_uncalibrated = {uncalibrated(load_results(results_path), cold)}")
    print(f"cases = {cases}")


if __name__ == "__main__":
    main()
