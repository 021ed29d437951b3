#!/usr/bin/env python3
# ============================================================================
# bench_times.py   analysis time of each bench run of a sign-off
# ============================================================================
"""Reads the ngspice logs that signoff run leaves under build/signoff/NAME/spec
and prints the analysis time that each run reports through rusage, the
longest run of each bench and the longest of all. ngspice measures that
time on the wall clock, so it is the CPU time only where each run has a
core of its own. A folder with no run log, or a log with no time, is an
error."""

import re
import sys
from pathlib import Path

TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def run_times(folder):
    """Returns {bench: [(seconds, run)]} for every run log under folder/spec."""
    times = {}
    logs = sorted((folder / "spec").glob("*/*/run.log"))
    if not logs:
        raise ValueError(f"{folder}: no run log under spec/")
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        found = TIME.findall(log.read_text(errors="replace"))
        if not found:
            raise ValueError(f"{log}: no analysis time")
        times.setdefault(bench, []).append((sum(float(value) for value in found), run))
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        times = run_times(Path(argv[1]))
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    longest = None
    for bench, runs in sorted(times.items()):
        seconds, run = max(runs)
        print(f"{bench:14s} {len(runs):3d} runs, longest {seconds:8.1f} s of analysis ({run})")
        if longest is None or seconds > longest[0]:
            longest = (seconds, bench, run)
    print(f"longest bench run: {longest[1]} {longest[2]}, {longest[0]:.1f} s of analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
