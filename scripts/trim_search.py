#!/usr/bin/env python3
# ============================================================================
# trim_search.py   64-code trim search by the box method
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import op_check  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = (-20.0, 11.25, 42.5, 73.75, 105.0)
CODES = range(64)

DECK = """cabvor trim search
.include {header}
.include {netlist}
.include {root}/cells/cabvor_analog.spice

.param vdd   = {vdd}
.param state = 1
.param code  = -1
.include {root}/benches/static.spice

* Each state is one nested dc analysis, the codes up and down inside and
* the five temperatures outside, so every point starts from the one before
* and only the first point of a state solves an operating point from the
* hints. The
* state source is altered in place, with no reset, so the circuit is parsed
* once and keeps one mismatch draw.
.control
set num_threads=1
option noinit
foreach s 1 0
  let state = {vdd}*$s
  alter vstate dc = state
  dc vcode 0 {last} 1 temp {tstart} {tstop} {tstep}
  print v(vraw) > sweep_{{$s}}.txt
  destroy all
end
rusage all
.endc
.end
"""


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim_search: {name} is not set; run this bench through signoff")
    return value


def read_sweep(path):
    """Curves of one printed state: code to (temperatures, VRAW on the way up, VRAW on the way down)."""
    if not path.is_file():
        raise measure.MeasureError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and re.fullmatch(r"\d+", fields[0]):
            rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
    span = 2 * len(CODES)
    if len(rows) != span * len(TEMPERATURES):
        raise measure.MeasureError(f"{path.name} holds {len(rows)} points, not {span * len(TEMPERATURES)}")
    curves = {code: ([], [], []) for code in CODES}
    for index, step, value in rows:
        if round(step) != index % span:
            raise measure.MeasureError(f"{path.name} point {index} is at step {step}")
        up = index % span < len(CODES)
        code = index % span if up else span - 1 - index % span
        temperatures, rising, falling = curves[code]
        if up:
            temperatures.append(TEMPERATURES[index // span])
        (rising if up else falling).append(value)
    return curves


def slope(temperatures, values):
    count = len(values)
    mean_t, mean_v = sum(temperatures) / count, sum(values) / count
    num = sum((t - mean_t) * (v - mean_v) for t, v in zip(temperatures, values))
    return num / sum((t - mean_t) ** 2 for t in temperatures)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    step = (TEMPERATURES[-1] - TEMPERATURES[0]) / (len(TEMPERATURES) - 1)
    deck = DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                       root=ROOT, vdd=environment("SIGNOFF_VDD"), last=2 * len(CODES) - 1,
                       tstart=TEMPERATURES[0], tstop=TEMPERATURES[-1] + step / 10, tstep=step)
    (folder / "trim.sp").write_text(deck)
    with open(folder / "trim.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "trim.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^error|simulation\(s\) aborted|timestep too small", text) \
            or op_check.FALLBACK in text:
        sys.exit(f"trim_search: ngspice failed, see {folder / 'trim.log'}")

    first, second = read_sweep(folder / "sweep_1.txt"), read_sweep(folder / "sweep_0.txt")
    curves, slopes, split = {}, [], 0.0
    for code in CODES:
        temperatures = first[code][0]
        states = [[(up + down) / 2 for up, down in zip(*first[code][1:])],
                  [(up + down) / 2 for up, down in zip(*second[code][1:])]]
        for sweep in (first, second):
            split = max([split] + [abs(up - down) for up, down in zip(*sweep[code][1:])])
        average = [(a + b) / 2 for a, b in zip(*states)]
        curves[code] = (temperatures, average)
        slopes.append(slope(temperatures, average))

    code, tc = measure.best_code(curves)
    reversals = sum(1 for a, b, c in zip(slopes, slopes[1:], slopes[2:]) if (b - a) * (c - b) < 0)
    for line in re.findall(r"(?m)^.*(?:CPU|cpu time|Total.*time).*$", text)[:3]:
        print(line.strip())
    print(f"trim_code = {code}")
    print(f"tc_code0_ppm = {measure.box_tc_ppm(*curves[0]):.3f}")
    print(f"tc_code63_ppm = {measure.box_tc_ppm(*curves[63]):.3f}")
    print(f"tc_reversals = {reversals}")
    print(f"sweep_split_uv = {split * 1e6:.3f}")
    print(f"tc_ppm = {tc:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim_search: {error}")
