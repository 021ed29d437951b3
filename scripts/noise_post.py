#!/usr/bin/env python3
# ============================================================================
# noise_post.py   share of each block in the output noise
# ============================================================================
# ngspice writes one vector for each noise generator of each device and one
# for each device's total, whose name the generators' names extend. The
# device totals are summed in power by block and printed as a share of the
# output noise at the first frequency of the run.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op_check  # noqa: E402
import rawfile  # noqa: E402

BLOCKS = ("ota", "core", "mirror", "filter", "start", "swap")
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"


def device_totals(names):
    """Noise vectors of whole devices: no other vector name is their stem."""
    candidates = sorted(name for name in names if name.startswith(PREFIX) and name != TOTAL)
    stems = set(candidates)
    totals = []
    for name in candidates:
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in stems for cut in range(1, len(parts))):
            totals.append(name)
    return totals


def block_of(name):
    path = name[len(PREFIX):].split(".")
    for part in path[1:]:
        for block in BLOCKS:
            if part == "x" + block:
                return block
    return "bench"


def shares(plot):
    """{block: percent of the output noise power} at the first point."""
    total = plot[TOTAL][0] ** 2
    if not total > 0:
        raise ValueError("the output noise is zero")
    power = {}
    for name in device_totals(plot.vectors):
        power[block_of(name)] = power.get(block_of(name), 0.0) + plot[name][0] ** 2
    if not power:
        raise ValueError("no device noise vector")
    found = sum(power.values())
    if abs(found - total) > 0.02 * total:
        raise ValueError(f"the device totals give {100 * found / total:.1f} % of the output noise")
    return {block: 100 * value / total for block, value in power.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        op_check.check_log(folder / "run.log")
        split = shares(rawfile.last_plot(folder / "noise_1hz.raw", kind="noise spectral"))
    except (ValueError, rawfile.RawFileError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for block in BLOCKS + ("bench",):
        print(f"share_{block}_pct = {split.get(block, 0.0):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
