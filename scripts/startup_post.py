#!/usr/bin/env python3
# ============================================================================
# startup_post.py   settling of VREF after the supply ramp
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402

RAMP_END = 20e-6
FINAL_SPAN = 5e-6
TOLERANCE = 0.01


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = rawfile.last_plot(folder / "startup.raw")
    time, vref = plot["time"], plot["v(vref)"]
    if time[-1] < RAMP_END + 10 * FINAL_SPAN:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, too short")

    # The final value is one chop period's mean, so the ripple does not set the band.
    final = measure.mean(time, vref, time[-1] - FINAL_SPAN, time[-1])
    print(f"vref_final = {final:.6f}")
    try:
        settle = measure.settling_time(time, vref, final, TOLERANCE, RAMP_END)
    except measure.MeasureError as error:
        print(f"not settled: {error}")
        settle = (time[-1] - RAMP_END)
    print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, rawfile.RawFileError) as error:
        sys.exit(f"startup_post: {error}")
