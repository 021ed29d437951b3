#!/usr/bin/env python3
# ============================================================================
# logic_bench.py   phase logic with the model, three delay corners
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase_sim  # noqa: E402

BENCH = Path("benches/tb_logic.sv")
MODEL = Path("model/cabvor_model.sv")
PARAMS = Path("tests/cases/model_params_tt_sample2.txt")


def corner_result(corner, text):
    """Failures and PH1/PH2 gaps of one corner's log."""
    failures = phase_sim.summary(text, "failures")
    gap_min, gap_max = (phase_sim.figures(text, name) for name in ("gap_min_ns", "gap_max_ns"))
    if len(gap_min) != 1 or len(gap_max) != 1:
        raise phase_sim.SimError(f"{corner}: the bench printed no gap figures")
    return {"corner": corner, "failures": failures, "gap_min": gap_min[0], "gap_max": gap_max[0]}


def combine(results):
    """Total failures and the least and largest gap over the corners."""
    if not results:
        raise phase_sim.SimError("no corner was simulated")
    return (sum(result["failures"] for result in results),
            min(result["gap_min"] for result in results),
            max(result["gap_max"] for result in results))


def main():
    parser = argparse.ArgumentParser(description="self-checking phase logic bench around the model")
    parser.add_argument("--model", type=Path, default=MODEL, help="model source (default %(default)s)")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameters (default %(default)s)")
    args = parser.parse_args()

    folder = phase_sim.work_folder("build/logic")
    if not args.params.is_file():
        raise phase_sim.SimError(f"{args.params} not found")
    netlist, verilog, delays = phase_sim.prepare(folder)
    binary = phase_sim.compile_bench("tb_logic", [BENCH, netlist, args.model, *verilog], folder)

    results = []
    for corner, sdf in delays.items():
        text = phase_sim.simulate(binary, [f"+sdf={sdf.resolve()}", f"+model_params={args.params.resolve()}"],
                                  f"tb_logic_{corner}.log", folder)
        result = corner_result(corner, text)
        results.append(result)
        print(f"{corner}: {result['failures']} failures, "
              f"PH1/PH2 gap {result['gap_min']:.3f} ns to {result['gap_max']:.3f} ns")
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{corner}: {line}")
        if corner == "typ":
            for name in ("vref_settled", "vavg", "state_split_mv"):
                values = phase_sim.figures(text, name)
                if len(values) != 1:
                    raise phase_sim.SimError(f"the bench printed no {name}")
                print(f"{name} = {values[0]:.6g}")

    failures, gap_min, gap_max = combine(results)
    print(f"gap_min_ns = {gap_min:.3f}")
    print(f"gap_max_ns = {gap_max:.3f}")
    print(f"failures = {failures}")
    print(f"logic_bench: {phase_sim.cpu_seconds():.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (phase_sim.SimError, OSError) as error:
        sys.exit(f"logic_bench: {error}")
