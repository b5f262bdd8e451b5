# ==============================================================================
# report.py                      case lines and totals of the logic bench
# ==============================================================================

import json
import math


def load_results(path):
    """Case results written by the cocotb cases: [{name, checks: [[ok, reason]]}]."""
    with open(path) as handle:
        results = json.load(handle)
    if not isinstance(results, list):
        raise ValueError(f"{path}: a list of cases is expected")
    for entry in results:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ValueError(f"{path}: a case without a name")
        checks = entry.get("checks")
        if not isinstance(checks, list) or any(
                not isinstance(c, list) or len(c) != 2 or not isinstance(c[0], bool)
                or not isinstance(c[1], str) for c in checks):
            raise ValueError(f"{path}: case {entry['name']} has garbled checks")
        misses = entry.get("misses", [])
        if not isinstance(misses, list) or any(not isinstance(m, str) for m in misses):
            raise ValueError(f"{path}: case {entry['name']} has garbled misses")
    return results


def summarise(results, expected):
    """(lines, failures, cases, misses). A case that made no check or never ran fails.
    Listed misses of the design are printed with their case and counted apart."""
    by_name = {entry["name"]: entry for entry in results}
    unknown = set(by_name) - set(expected)
    if unknown:
        raise ValueError(f"results name cases that the bench does not hold: {sorted(unknown)}")
    lines, failures, misses = [], 0, 0
    for name in expected:
        entry = by_name.get(name)
        if entry is None:
            lines.append(f"case {name}: FAIL did not run")
            failures += 1
            continue
        failed = [reason for ok, reason in entry["checks"] if not ok]
        if not entry["checks"]:
            lines.append(f"case {name}: FAIL made no check")
            failures += 1
        elif failed:
            lines.append(f"case {name}: FAIL {'; '.join(failed)}")
            failures += len(failed)
        else:
            lines.append(f"case {name}: pass")
        for reason in entry.get("misses", []):
            lines.append(f"case {name}: listed miss, {reason}")
            misses += 1
    if not math.isfinite(failures):
        raise ValueError("failure count is not finite")
    return lines, failures, len(expected), misses


def uncalibrated(results, names):
    """Cases among names whose notes do not hold calibrated = true: no lock,
    cal_fail, a band off the nearest or a lock point outside its range. A case
    that never ran or wrote no such note counts."""
    by_name = {entry["name"]: entry for entry in results}
    count = 0
    for name in names:
        notes = by_name.get(name, {}).get("notes")
        if not isinstance(notes, dict) or notes.get("calibrated") is not True:
            count += 1
    return count
