#!/usr/bin/env python3
# ============================================================================
# startup_post.py   settling of VREF after the supply ramp
# ============================================================================
# The final value is the mean of the last chop period, so the ripple does not
# set the band. The filter's error shrinks by at most a ratio of 0.75 each
# period (Architecture, section 7), so whatever error is left at the end of
# the run is at most 0.75 / (1 - 0.75) = 3 times the change between the last
# two period means. A run whose residue could exceed a tenth of the band, or
# that ends outside the band, gives no figure.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402

PERIOD = 5e-6
TOLERANCE = 0.01
SHRINK = 0.75


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = rawfile.last_plot(folder / "startup.raw")
    time, vref, supply = plot["time"], plot["v(vref)"], plot["v(vdd)"]
    ramp_end = next(t for t, v in zip(time, supply) if v >= 0.999 * max(supply))
    if time[-1] < ramp_end + 4 * PERIOD:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, too short")

    final = measure.mean(time, vref, time[-1] - PERIOD, time[-1])
    before = measure.mean(time, vref, time[-1] - 2 * PERIOD, time[-1] - PERIOD)
    residue = abs(final - before) * SHRINK / (1 - SHRINK)
    print(f"vref_final = {final:.6f}")
    print(f"final_residue_mv = {residue * 1e3:.4f}")
    if residue > abs(final) * TOLERANCE / 10:
        raise measure.MeasureError(f"VREF still moves at the end of the run ({residue * 1e3:.3f} mV residue)")
    settle = measure.settling_time(time, vref, final, TOLERANCE, ramp_end)
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"ramp_us = {ramp_end * 1e6:.2f}")
    print(f"run_after_ramp_us = {(time[-1] - ramp_end) * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, rawfile.RawFileError) as error:
        sys.exit(f"startup_post: {error}")
