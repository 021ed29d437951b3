#!/usr/bin/env python3
# ============================================================================
# reset_test.py   unknown outputs of the phase logic, three delay corners
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase_sim  # noqa: E402

BENCH = Path("benches/tb_reset.sv")


def main():
    folder = phase_sim.work_folder("build/reset")
    netlist, verilog, delays = phase_sim.prepare(folder)
    binary = phase_sim.compile_bench("tb_reset", [BENCH, netlist, *verilog], folder)

    unknown = 0
    for corner, sdf in delays.items():
        text = phase_sim.simulate(binary, [f"+sdf={sdf.resolve()}"], f"tb_reset_{corner}.log", folder)
        count = phase_sim.summary(text, "unknown_outputs")
        unknown += count
        print(f"{corner}: {count} unknown outputs")
        for line in text.splitlines():
            if line.startswith("UNKNOWN"):
                print(f"{corner}: {line}")

    print(f"unknown_outputs = {unknown}")
    print(f"reset_test: {phase_sim.cpu_seconds():.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (phase_sim.SimError, OSError) as error:
        sys.exit(f"reset_test: {error}")
