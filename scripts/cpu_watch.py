#!/usr/bin/env python3
# ============================================================================
# cpu_watch.py   CPU time of every ngspice run during a sign-off
# ============================================================================
"""ngspice reports its analysis time on the wall clock, which under shared
cores is not its CPU time. This script polls /proc for ngspice processes
and keeps the user and system time that each one had used when last seen,
with its working folder and the time it was first seen, in a JSON file. With --report it prints the runs
with the most CPU time. A run that ends between two polls loses at most
one poll interval of its time."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def ngspice_runs():
    runs = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            seconds = (int(fields[11]) + int(fields[12])) / TICKS
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        runs[entry.name] = (seconds, folder)
    return runs


def watch(path, interval):
    seen = {}
    started = time.time()
    while True:
        for pid, (seconds, folder) in ngspice_runs().items():
            key = f"{pid} {folder}"
            first = seen.get(key, [0.0, time.time() - started])[1]
            seen[key] = [max(seconds, seen.get(key, [0.0])[0]), first]
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(seen))
        temporary.replace(path)
        time.sleep(interval)


def report(path, count):
    if not path.is_file():
        print(f"cpu_watch: {path} is missing", file=sys.stderr)
        return 1
    seen = json.loads(path.read_text())
    if not seen:
        print("cpu_watch: no ngspice run was seen", file=sys.stderr)
        return 1
    root = str(Path.cwd()) + "/"
    ranked = sorted(((seconds, first, key.split(" ", 1)[1]) for key, (seconds, first) in seen.items()),
                    reverse=True)
    print(f"{len(seen)} ngspice runs seen")
    for seconds, first, folder in ranked[:count]:
        print(f"{seconds:8.1f} s of CPU, seen from {first:6.0f} s  {folder.replace(root, '')}")
    seconds, first, folder = ranked[0]
    print(f"longest bench run by CPU time: {folder.replace(root, '')}, {seconds:.1f} s")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path", type=Path)
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--interval", type=float, default=5.0)
    parser.add_argument("--count", type=int, default=12)
    args = parser.parse_args()
    if args.report:
        return report(args.path, args.count)
    watch(args.path, args.interval)
    return 0


if __name__ == "__main__":
    sys.exit(main())
