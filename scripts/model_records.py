#!/usr/bin/env python3
# ============================================================================
# model_records.py   trim spread of the model over drawn mismatch
# ============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = (-20.0, 11.25, 42.5, 73.75, 105.0)

# Parameters that carry the device mismatch of one die. The amplifier
# offsets of the two states are drawn as their mean and half difference.
DRAWN = ("dtm_c00", "dtm_dv", "r2a_r0", "r2b_r0", "r3_r0", "r1_code0", "r1_state2",
         "mir_ratio_a", "mir_ratio_raw", "swa_beta0", "swf_beta0")


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------
def spread(samples):
    """Mean and sigma of each drawn parameter over the sampled fits."""
    if len(samples) < 3:
        raise model_fit.FitError(f"{len(samples)} sampled fits, at least 3 are needed")
    table = {}
    for name in DRAWN:
        values = np.array([sample[name] for sample in samples])
        table[name] = (float(values.mean()), float(values.std(ddof=1)))
    common = np.array([(s["ota_vos1"] + s["ota_vos2"]) / 2 for s in samples])
    half = np.array([(s["ota_vos1"] - s["ota_vos2"]) / 2 for s in samples])
    table["ota_common"] = (float(common.mean()), float(common.std(ddof=1)))
    table["ota_half"] = (float(half.mean()), float(half.std(ddof=1)))
    return table


def draw(nominal, table, generator):
    params = dict(nominal)
    for name in DRAWN:
        mean, sigma = table[name]
        params[name] = nominal[name] + generator.normal(0.0, sigma)
    # R1 steps move with the trim branch resistors, as R1 at code 0 does
    scale = params["r1_code0"] / nominal["r1_code0"]
    for k in range(6):
        params[f"r1_step{k}"] = nominal[f"r1_step{k}"] * scale
    common = (nominal["ota_vos1"] + nominal["ota_vos2"]) / 2 + generator.normal(0.0, table["ota_common"][1])
    half = (nominal["ota_vos1"] - nominal["ota_vos2"]) / 2 + generator.normal(0.0, table["ota_half"][1])
    params["ota_vos1"], params["ota_vos2"] = common + half, common - half
    return params


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def build(folder):
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "tb_cabvor_model",
               "--Mdir", str(folder / "verilator"), *[str(ROOT / name) for name in model_fit.MODEL_SOURCES]]
    with open(folder / "verilator.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise model_fit.FitError(f"Verilator failed, see {folder / 'verilator.log'}")
    return folder / "verilator" / "Vtb_cabvor_model"


def code_curve(binary, params_path, temperature):
    result = subprocess.run([str(binary), f"+model_params={params_path}", f"+model_temp={temperature}", "+sweep"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise model_fit.FitError(f"the model run failed at {temperature} C: {result.stdout[-300:]}")
    levels = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "code_vavg_mv":
            levels[int(fields[1])] = float(fields[2])
    if sorted(levels) != list(range(64)):
        raise model_fit.FitError(f"the model sweep at {temperature} C printed {len(levels)} codes")
    return levels


def trim_die(binary, params_path):
    sweeps = [code_curve(binary, params_path, t) for t in TEMPERATURES]
    curves = {code: (list(TEMPERATURES), [sweep[code] for sweep in sweeps]) for code in range(64)}
    code, tc = measure.best_code(curves)
    return code, tc, float(np.mean(curves[code][1]))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", required=True, help="parameter file of the nominal fit")
    parser.add_argument("--samples", required=True, help="folder holding the sampled fits (*/model.params)")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = model_fit.read_params(args.nominal)
    samples = [model_fit.read_params(path) for path in sorted(Path(args.samples).glob("*_sample_*/model.params"))]
    table = spread(samples)
    binary = build(folder)

    code, tc, level = trim_die(binary, args.nominal)
    print(f"nominal_code = {code}")
    print(f"nominal_tc_ppm = {tc:.2f}")
    print(f"nominal_vref_mv = {level:.3f}")

    generator = np.random.default_rng(args.seed)
    rows = []
    for number in range(args.draws):
        path = folder / "die.params"
        model_fit.write_params(path, draw(nominal, table, generator))
        rows.append(trim_die(binary, path))
    codes, tcs, levels = (np.array(column) for column in zip(*rows))
    with open(folder / "draws.csv", "w") as out:
        out.write("die,code,tc_ppm,vref_mv\n")
        for number, (code, tc, level) in enumerate(rows):
            out.write(f"{number},{code},{tc:.3f},{level:.4f}\n")

    for name, (mean, sigma) in sorted(table.items()):
        print(f"sigma_{name} = {sigma:.6g}")
    print(f"sampled_fits = {len(samples)}")
    print(f"draws = {args.draws}")
    print(f"vref_untrimmed_sigma_mv = {levels.std(ddof=1):.3f}")
    print(f"code_mean = {codes.mean():.2f}")
    print(f"code_sigma = {codes.std(ddof=1):.2f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"codes_at_ends = {int(np.sum((codes == 0) | (codes == 63)))}")
    print(f"tc_median_ppm = {np.median(tcs):.2f}")
    print(f"tc_worst_ppm = {tcs.max():.2f}")
    print(f"tc_over_80 = {int(np.sum(tcs > 80))}")


if __name__ == "__main__":
    try:
        main()
    except model_fit.FitError as error:
        sys.exit(f"model_records: {error}")
