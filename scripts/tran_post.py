#!/usr/bin/env python3
# ============================================================================
# tran_post.py   figures of the chopped transient run
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import op_check  # noqa: E402
import rawfile  # noqa: E402

SKIP_PERIODS = 12
WINDOW_PERIODS = 4
STATIC_SETTLE = 8e-6
SHRINK = 0.75
TRACK_LEAD = 20e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    op_check.check_log(folder / "run.log")
    plot = rawfile.last_plot(folder / "tran.raw")
    time = plot["time"]
    vref, vraw = plot["v(vref)"], plot["v(xdut.vraw)"]
    ph1, ph2 = plot["v(xdut.ph1)"], plot["v(xdut.ph2)"]
    supply = max(max(ph1), max(ph2))
    level = supply / 2

    # Static state 1 is the reset operating point, static state 2 the end of the
    # run. The window is the last four whole chop periods.
    starts = measure.crossings(time, ph1, level, rising=True)
    first = measure.last_window(starts, WINDOW_PERIODS, SKIP_PERIODS)
    begin, end = starts[first], starts[first + WINDOW_PERIODS]
    last_edge = max(measure.crossings(time, ph2, level, rising=True))
    if not (ph2[-1] > level > ph1[-1]):
        raise measure.MeasureError("the clock did not stop in chop state 2")
    if time[-1] - last_edge < STATIC_SETTLE:
        raise measure.MeasureError("the static state 2 had too little time to settle")
    static1 = vraw[0]
    if not (ph1[0] > level > ph2[0]):
        raise measure.MeasureError("the run did not start in chop state 1")
    static2 = measure.mean(time, vraw, time[-1] - 2e-6, time[-1])
    reference = (static1 + static2) / 2

    vref_mean = measure.mean(time, vref, begin, end)
    ripple = measure.peak_to_peak(time, vref, begin, end)
    current = -measure.mean(time, plot["i(vdd)"], begin, end)
    pin = measure.mean(time, plot["i(vpin)"], begin, end)

    # The window's mean against the periods before it, with the filter's worst shrink
    residue = measure.residue(time, vref, starts, first, WINDOW_PERIODS, SHRINK)

    # VRAW just before each tracking window closes, against its static value. On
    # the edge itself VRAW carries the kick of the sample switch.
    s1, s2 = plot["v(xdut.s1)"], plot["v(xdut.s2)"]
    ends1 = [t for t in measure.crossings(time, s1, level, rising=False) if begin <= t <= end]
    ends2 = [t for t in measure.crossings(time, s2, level, rising=False) if begin <= t <= end]
    if not ends1 or not ends2:
        raise measure.MeasureError("no tracking window closed inside the measuring window")
    track1 = sum(measure.value_at(time, vraw, t - TRACK_LEAD) for t in ends1) / len(ends1)
    track2 = sum(measure.value_at(time, vraw, t - TRACK_LEAD) for t in ends2) / len(ends2)

    gaps = measure.dead_times(time, plot["v(xdut.xanalog.gxa)"], plot["v(xdut.xanalog.gya)"], level)
    gaps = [gap for gap in gaps if abs(gap) < 100e-9]
    if not gaps:
        raise measure.MeasureError("no swap edges were paired at the switch gates")

    print(f"window = {begin * 1e6:.2f} us to {end * 1e6:.2f} us")
    print(f"vraw_static1 = {static1:.6f}")
    print(f"vraw_static2 = {static2:.6f}")
    print(f"vraw_split_mv = {abs(static1 - static2) * 1e3:.4f}")
    print(f"track1_error_mv = {(track1 - static1) * 1e3:.4f}")
    print(f"track2_error_mv = {(track2 - static2) * 1e3:.4f}")
    print(f"dead_min_ns = {min(gaps) * 1e9:.3f}")
    print(f"dead_max_ns = {max(gaps) * 1e9:.3f}")
    print(f"ipin_pa = {pin * 1e12:.3f}")
    print(f"settle_residue_uv = {residue * 1e6:.3f}")
    print(f"vref_mean = {vref_mean:.6f}")
    print(f"mean_offset_mv = {(vref_mean - reference) * 1e3:.4f}")
    print(f"ripple_uv = {ripple * 1e6:.2f}")
    print(f"idd_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, rawfile.RawFileError, ValueError) as error:
        sys.exit(f"tran_post: {error}")
