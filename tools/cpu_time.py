#!/usr/bin/env python3
"""Runs a command and prints the CPU time of every process it waited for, beside the wall time.

    python3 tools/cpu_time.py LABEL COMMAND [ARGUMENT ...]
"""
import resource
import subprocess
import sys
import time


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(label, command):
    start_cpu = children_cpu_seconds()
    start_wall = time.monotonic()
    status = subprocess.call(command)
    cpu = children_cpu_seconds() - start_cpu
    wall = time.monotonic() - start_wall
    print(f"{label} CPU time: {cpu / 60:.1f} CPU-minutes ({cpu:.0f} s), wall time: "
          f"{wall / 60:.1f} minutes ({wall:.0f} s)", flush=True)
    return status


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
