#!/usr/bin/env python3
# ============================================================================
# mismatch_split.py   sigma of averaged VREF by contributing block
# ============================================================================
"""Runs the dc bench on the schematic, on fixed-seed samples, with mismatch
left on in one group of devices only. Each group runs in its own copy of the project under
build/split, where every other kit device gets mm_ok=0. On rppd that switch
does not remove the draw but fixes it at +1 sigma for every resistor, which
shifts averaged VREF by a constant and leaves the sigma of the group alone.

usage: mismatch_split.py [--samples N] [--corner tt]
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "split"
DEVICE = re.compile(r"^(X\S+\s.*?\b(sg13_lv_nmos|sg13_lv_pmos|rppd)\b[^$]*?)(\s*\$.*)?$")
SIGMA = re.compile(r"dc \S+ mismatch: vref_avg_mv=[^,(]+(?:\(sigma ([0-9.eE+-]+)\))?")

# group: (cell file, device names or None for every device, device kinds)
GROUPS = {
    "mirror":          [("cabvor_mirror", None, None)],
    "dtmost_pair":     [("cabvor_core", {"XDX", "XDY"}, None)],
    "core_resistors":  [("cabvor_core", None, {"rppd"})],
    "swap_and_trim":   [("cabvor_core", None, {"sg13_lv_nmos"})],
    "ota":             [("cabvor_ota", None, None)],
    "startup_filter":  [("cabvor_startup", None, None), ("cabvor_swapdrv", None, None),
                        ("cabvor_filter", None, None)],
}


def kept(group, cell, name, kind):
    """True when the device keeps its mismatch in this group."""
    for group_cell, names, kinds in GROUPS[group]:
        if group_cell != cell:
            continue
        if names is not None and name not in names:
            continue
        if kinds is not None and kind not in kinds:
            continue
        return True
    return False


def switch_off(text, group, cell):
    """Returns the cell text with mm_ok=0 on every device outside the group."""
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name = line.split()[0]
            kind = match.group(2)
            if not kept(group, cell, name, kind):
                line = match.group(1).rstrip() + " mm_ok=0" + (match.group(3) or "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def copy_project(target):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    if target.exists():
        shutil.rmtree(target)
    for name in files:
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, destination)
    shutil.copytree(ROOT / "build" / "phase", target / "build" / "phase")


def run_group(group, samples, corner):
    target = OUT / group
    copy_project(target)
    for path in (target / "cells").glob("cabvor_*.spice"):
        path.write_text(switch_off(path.read_text(), group, path.stem))
    result = subprocess.run(
        ["signoff", "sim", "signoff/cabvor.toml", "dc", "--corner", corner, "--schematic",
         "--samples", str(samples), "--out", str(target / "runs")],
        cwd=target, capture_output=True, text=True)
    (target / "sim.log").write_text(result.stdout + result.stderr)
    # A group with a tiny sigma trips signoff's unit guess on the vref_sigma
    # row and exits non-zero, so the mismatch line itself is the result. A
    # line with one value and no range means that every sample gave the same.
    match = SIGMA.search(result.stdout)
    if not match:
        raise RuntimeError(f"{group}: no mismatch line in {target / 'sim.log'}")
    return float(match.group(1)) if match.group(1) else 0.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if not (ROOT / "build" / "phase").is_dir():
        print("mismatch_split.py: run make logic first", file=sys.stderr)
        return 1

    print(f"sigma of averaged VREF, {args.samples} samples at {args.corner}, schematic")
    total = 0.0
    for group in GROUPS:
        sigma = run_group(group, args.samples, args.corner)
        total += sigma ** 2
        print(f"{group:16s} {sigma:8.3f} mV")
    print(f"{'root sum square':16s} {total ** 0.5:8.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
