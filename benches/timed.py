#!/usr/bin/env python3
# ==============================================================================
# timed.py                       a command's wall and CPU time
# ==============================================================================

import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: timed.py LABEL COMMAND [ARGUMENT ...]")
    label, command = sys.argv[1], sys.argv[2:]
    started = time.monotonic()
    status = subprocess.call(command)
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{label}: wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min "
          f"({usage.ru_utime / 60:.1f} user, {usage.ru_stime / 60:.1f} system), exit {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
