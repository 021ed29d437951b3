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
.param code  = 0
.include {root}/benches/static.spice

* The code and state sources are altered in place, with no reset, so the
* circuit is parsed once and keeps one mismatch draw. Each sweep's plot is
* destroyed once printed, since the 128 plots of a die held 3.5 GB.
.control
set num_threads=1
option noinit
foreach c {codes}
  let code = $c
  let bits = vector(6)
  let k = 0
  while k < 6
    let bits[k] = floor(code/2^k) - 2*floor(code/2^(k+1))
    let k = k + 1
  end
  let level = {vdd}*bits
  alter vc0 dc = level[0]
  alter vc1 dc = level[1]
  alter vc2 dc = level[2]
  alter vc3 dc = level[3]
  alter vc4 dc = level[4]
  alter vc5 dc = level[5]
  foreach s 1 0
    let state = {vdd}*$s
    alter vstate dc = state
    dc temp {tstart} {tstop} {tstep}
    print v(vraw) > sweep_{{$c}}_{{$s}}.txt
    destroy all
  end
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
    """Temperature and VRAW columns of one printed sweep."""
    if not path.is_file():
        raise measure.MeasureError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and re.fullmatch(r"\d+", fields[0]):
            rows.append((float(fields[1]), float(fields[2])))
    if len(rows) != len(TEMPERATURES):
        raise measure.MeasureError(f"{path.name} holds {len(rows)} points, not {len(TEMPERATURES)}")
    return [row[0] for row in rows], [row[1] for row in rows]


def slope(temperatures, values):
    count = len(values)
    mean_t, mean_v = sum(temperatures) / count, sum(values) / count
    num = sum((t - mean_t) * (v - mean_v) for t, v in zip(temperatures, values))
    return num / sum((t - mean_t) ** 2 for t in temperatures)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    step = (TEMPERATURES[-1] - TEMPERATURES[0]) / (len(TEMPERATURES) - 1)
    deck = DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                       root=ROOT, vdd=environment("SIGNOFF_VDD"), codes=" ".join(map(str, CODES)),
                       tstart=TEMPERATURES[0], tstop=TEMPERATURES[-1] + step / 10, tstep=step)
    (folder / "trim.sp").write_text(deck)
    with open(folder / "trim.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "trim.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^error|simulation\(s\) aborted|timestep too small", text) \
            or op_check.FALLBACK in text:
        sys.exit(f"trim_search: ngspice failed, see {folder / 'trim.log'}")

    curves, slopes = {}, []
    for code in CODES:
        temperatures, first = read_sweep(folder / f"sweep_{code}_1.txt")
        _, second = read_sweep(folder / f"sweep_{code}_0.txt")
        average = [(a + b) / 2 for a, b in zip(first, second)]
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
    print(f"tc_ppm = {tc:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim_search: {error}")
