# ============================================================================
# test_model_fit.py   block fits and loop solution of the model bench
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_fit

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Synthetic parameter sets
# ----------------------------------------------------------------------------
def ideal_params():
    """A core with exponential DTMOSTs, ideal switches, mirror and amplifier."""
    params = {"corner_temp": 27.0, "corner_vdd": 1.2, "dtm_lmin": -5.0, "dtm_lmax": 5.0, "dtm_dv": 0.0}
    for j in range(6):
        for k in range(4):
            params[f"dtm_c{j}{k}"] = 0.0
    params["dtm_c00"], params["dtm_c10"] = 0.30, 0.03
    for name in ("swa", "swf"):
        params.update({f"{name}_beta0": 1e6, f"{name}_beta1": 0.0, f"{name}_body": 0.0, f"{name}_vt0": 0.0,
                       f"{name}_vt1": 0.0, f"{name}_power0": 1.0, f"{name}_power1": 0.0})
    for name, value in (("r2a", 60e3), ("r2b", 480e3), ("r3", 520e3)):
        params.update({f"{name}_r0": value, f"{name}_tc1": 0.0, f"{name}_tc2": 0.0,
                       f"{name}_leak0": 0.0, f"{name}_leak1": 0.0, f"{name}_leak2": 0.0})
    params.update({"r1_code0": 180e3, "r1_tc1": 0.0, "r1_tc2": 0.0, "r1_supply": 0.0, "r1_state2": 0.0})
    params.update({f"r1_step{k}": 500.0 * 2 ** k for k in range(6)})
    params.update({"mir_ratio_a": 8.0, "mir_ratio_raw": 1.0, "mir_ratio_bias": 1.0, "mir_drain_ref": 0.4,
                   "mir_d1": 0.0, "mir_d2": 0.0, "mir_d3": 0.0, "mir_d4": 0.0,
                   "mir_h0": 0.6, "mir_h1": 0.1, "mir_h2": 0.0, "mir_h3": 0.0})
    params.update({"ota_vos1": 0.0, "ota_vos2": 0.0, "ota_gain": 1e12, "ota_cm": 0.0,
                   "ota_vg_ref": 0.6, "ota_vb_ref": 0.3, "ota_ia1": 0.0, "ota_ia2": 0.0,
                   "ota_ib1": 0.0, "ota_ib2": 0.0, "start_ib": 0.0})
    params.update({"flt_k": 0.8, "flt_alpha": 0.5, "flt_track_ns": 1242.0})
    return params


def banba(params, offset=0.0, code=0):
    """Independent solution of the ideal loop with node A at node B less offset."""
    r1 = params["r1_code0"] - sum(params[f"r1_step{k}"] for k in range(6) if (code >> k) & 1)
    r2a, r2b, r3 = params["r2a_r0"], params["r2b_r0"], params["r3_r0"]

    def vd(current):
        return params["dtm_c00"] + params["dtm_c10"] * math.log(current / 1e-6)

    def gap(foot):
        node_b = vd(foot) + r1 * foot
        current_x = 8 * (node_b / r2b + foot) - (node_b - offset) / r2a
        return vd(current_x) - (node_b - offset)

    low, high = 0.05e-6, 1.5e-6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gap(middle) > 0 else (low, middle)
    foot = math.sqrt(low * high)
    node_b = vd(foot) + r1 * foot
    return r3 * (node_b / r2b + foot)


# ----------------------------------------------------------------------------
# Loop solution
# ----------------------------------------------------------------------------
def test_ideal_loop_is_the_banba_sum():
    params = ideal_params()
    level = model_fit.solve_state(params, 1, 0)["vraw"]
    # VRAW = (R3/R2B) V_D1 + (R3/R1) dV_D with dV_D = n kT/q ln 8
    delta = params["dtm_c10"] * math.log(8)
    foot = delta / params["r1_code0"]
    expected = (params["r3_r0"] / params["r2b_r0"]) * (params["dtm_c00"] + params["dtm_c10"] * math.log(8 * foot / 1e-6)) \
        + (params["r3_r0"] / params["r1_code0"]) * delta
    assert level == pytest.approx(expected, abs=1e-6)


def test_amplifier_offset_sign():
    params = ideal_params()
    params["ota_vos1"] = 1e-3
    level = model_fit.solve_state(params, 1, 0)["vraw"]
    assert level == pytest.approx(banba(params, offset=1e-3), abs=2e-6)
    assert abs(level - banba(params, offset=-1e-3)) > 1e-3


def test_code_lowers_r1_and_raises_vraw():
    params = ideal_params()
    low = model_fit.solve_state(params, 1, 0)["vraw"]
    high = model_fit.solve_state(params, 1, 63)["vraw"]
    assert high == pytest.approx(banba(params, code=63), abs=2e-6)
    assert high > low


def test_dtmost_difference_splits_the_states():
    params = ideal_params()
    nominal = model_fit.solve_state(params, 1, 0)["vraw"]
    params["dtm_dv"] = 2e-3
    first = model_fit.solve_state(params, 1, 0)["vraw"]
    second = model_fit.solve_state(params, 2, 0)["vraw"]
    # Y higher: it takes from dV_D in state 1 and adds to it in state 2, and
    # only the mean of the pair, through R3/R2B, stays in the average.
    assert second - first > 4e-3
    mean_shift = params["r3_r0"] / params["r2b_r0"] * params["dtm_dv"] / 2
    assert 0.5 * (first + second) - nominal == pytest.approx(mean_shift, rel=0.1)


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------
def test_dtmost_fit_recovers_coefficients():
    current = np.tile(np.logspace(-7.3, -5.0, 60), 5)
    temp = np.repeat([-20.0, 11.25, 42.5, 73.75, 105.0], 60)
    ell, t = np.log(current / 1e-6), (temp - 27) / 100
    voltage = 0.30 - 0.15 * t + (0.026 + 0.0087 * t) * ell + 0.002 * ell ** 2
    params, worst = model_fit.fit_dtmost(current, temp, voltage)
    assert worst < 1e-9
    assert params["dtm_c10"] == pytest.approx(0.026, rel=1e-6)
    assert params["dtm_c01"] == pytest.approx(-0.15, rel=1e-6)
    assert model_fit.dtmost_voltage(params, 2e-6, 105.0) == pytest.approx(
        0.30 - 0.15 * 0.78 + (0.026 + 0.0087 * 0.78) * math.log(2) + 0.002 * math.log(2) ** 2, abs=1e-9)


def test_dtmost_fit_needs_temperatures():
    current = np.logspace(-7, -5, 60)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_dtmost(current, np.full(60, 27.0), 0.3 + 0.026 * np.log(current / 1e-6))


def test_resistor_fit():
    temp = np.repeat([27.0, -20.0, 42.5, 105.0], 11)
    voltage = np.tile(np.linspace(0.15, 0.65, 11), 4)
    t = (temp - 27) / 100
    value = 480e3 * (1 + 0.0155 * t + 0.004 * t * t)
    current = voltage / value - (1e-10 + 6e-11 * t)
    params = model_fit.fit_resistor("r2b", voltage, current, temp)
    assert params["r2b_r0"] == pytest.approx(480e3, rel=1e-9)
    assert params["r2b_tc1"] == pytest.approx(0.0155, rel=1e-6)
    assert params["r2b_leak0"] == pytest.approx(1e-10, rel=1e-6)
    assert params["r2b_leak1"] == pytest.approx(6e-11, rel=1e-6)


def test_resistor_fit_rejects_falling_current():
    voltage = np.linspace(0.15, 0.65, 11)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_resistor("r3", voltage, -voltage / 5e5, np.full(11, 27.0))


def test_switch_fit_recovers_resistance():
    truth = [0.037, -0.0099, 0.138, 0.456, -0.021, 1.13, -0.17]
    vdd, source, temp = (a.ravel() for a in np.meshgrid([1.08, 1.2, 1.32], np.linspace(0.15, 0.45, 7),
                                                         [27.0, -20.0, 42.5, 105.0], indexing="ij"))
    resistance = 1 / model_fit.switch_conductance(truth, vdd, source, temp)
    params, worst = model_fit.fit_switch("swa", vdd, source, temp, resistance)
    assert worst < 1e-4
    fitted = model_fit.switch_resistance(params, "swa", 1.08, 0.45, -20.0)
    assert fitted == pytest.approx(1 / model_fit.switch_conductance(truth, 1.08, 0.45, -20.0), rel=1e-4)


def test_switch_fit_rejects_negative_resistance():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_switch("swa", [1.2] * 12, [0.3] * 12, [27.0] * 12, [-100.0] * 12)


def test_mirror_fit():
    drops = np.round(np.arange(0.45, 0.905, 0.005), 6)
    drains = np.round(np.arange(0.20, 0.651, 0.05), 6)
    drop, drain = (a.ravel() for a in np.meshgrid(drops, drains))
    unit = 0.5e-6 * np.exp((drop - 0.63) / 0.05) * np.exp(0.004 * (drain - 0.4))
    params = model_fit.fit_mirror(drop, drain, 16 * unit, 2 * unit, 2.02 * unit, 2 * unit)
    assert params["mir_ratio_a"] == pytest.approx(8.0, rel=1e-9)
    assert params["mir_ratio_raw"] == pytest.approx(1.01, rel=1e-9)
    assert params["mir_d1"] == pytest.approx(0.004, rel=1e-6)
    assert params["mir_h0"] == pytest.approx(0.63, abs=1e-6)
    assert params["mir_h1"] == pytest.approx(0.05, rel=1e-5)


def test_amplifier_crossing_both_signs():
    x = np.linspace(-5e-3, 5e-3, 501)
    for gain in (7000.0, -7000.0):
        out = np.clip(0.575 + gain * (x - 0.165e-3), 0.0, 1.2)
        offset, slope = model_fit.ota_crossing(x, out, 0.575)
        assert offset == pytest.approx(0.165e-3, abs=1e-9)
        assert slope == pytest.approx(gain, rel=1e-6)


def test_amplifier_without_crossing_fails():
    x = np.linspace(-5e-3, 5e-3, 501)
    with pytest.raises(model_fit.FitError):
        model_fit.ota_crossing(x, np.full(501, 1.2), 0.575)


def test_filter_fit_recovers_k_and_alpha():
    level, k, alpha = 0.5, 0.78, 0.5
    shared, track1, track2, hold = [], [], [], 0.0
    for _ in range(8):
        shared.append(hold)
        track1.append(hold + k * (level - hold))
        track2.append(hold + k * (level - hold))
        hold = alpha * hold + (1 - alpha) * (track1[-1] + track2[-1]) / 2
    fitted_k, fitted_alpha = model_fit.fit_filter(level, shared, track1, track2)
    assert fitted_k == pytest.approx(k, rel=1e-9)
    assert fitted_alpha == pytest.approx(alpha, rel=1e-9)


def test_filter_fit_rejects_short_input():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_filter(0.5, [0.0, 0.1], [0.2, 0.3], [0.2])


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="not written"):
        model_fit.read_columns(tmp_path / "absent.txt", 2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0e-01  2.0e-09\n 1.04e-01  nonsense\n")
    with pytest.raises(model_fit.FitError, match="unreadable"):
        model_fit.read_columns(path, 2)
    path.write_text(" 1.0e-01  2.0e-09\n 1.04e-01\n")
    with pytest.raises(model_fit.FitError, match="columns"):
        model_fit.read_columns(path, 2)
    path.write_text(" 1.0e-01  2.0e-09\n")
    with pytest.raises(model_fit.FitError, match="rows"):
        model_fit.read_columns(path, 2, rows=2)


def test_printed_values(tmp_path):
    path = tmp_path / "reference_1.txt"
    path.write_text("v(vraw) = 5.0490871542e-01\nv(xdut.va) = 2.9397407077e-01\n")
    assert model_fit.read_printed(path, ["v(vraw)"]) == [pytest.approx(0.50490871542)]
    with pytest.raises(model_fit.FitError, match="no value"):
        model_fit.read_printed(path, ["v(vraw)", "v(xdut.vb)"])


def test_params_round_trip_and_garbled(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_params(path, {"flt_k": 0.78, "r3_r0": 524665.3})
    assert model_fit.read_params(path) == {"flt_k": pytest.approx(0.78), "r3_r0": pytest.approx(524665.3)}
    path.write_text("flt_k 0.78\nr3_r0 five\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_params(path)


# ----------------------------------------------------------------------------
# SystemVerilog model in Icarus
# ----------------------------------------------------------------------------
def icarus_model(tmp_path, params):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    model_fit.write_params(tmp_path / "model.params", params)
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / name) for name in model_fit.MODEL_SOURCES]],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+model_params={tmp_path / 'model.params'}", "+trim=0",
                           "+periods=30"], capture_output=True, text=True)


def test_icarus_model_matches_python(tmp_path):
    params = ideal_params()
    params["ota_vos1"], params["ota_vos2"] = 1e-3, -1e-3
    result = icarus_model(tmp_path, params)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(zip(model_fit.MODEL_FIGURES, model_fit.read_printed(_write(tmp_path, result.stdout),
                                                                       model_fit.MODEL_FIGURES)))
    first = model_fit.solve_state(params, 1, 0)["vraw"]
    second = model_fit.solve_state(params, 2, 0)["vraw"]
    assert values["model_vraw1_mv"] == pytest.approx(1000 * first, abs=1e-4)
    assert values["model_vraw2_mv"] == pytest.approx(1000 * second, abs=1e-4)
    assert values["model_vavg_mv"] == pytest.approx(500 * (first + second), abs=1e-4)
    # the chopped output settles on the average, not on one state
    assert values["model_vref_mv"] == pytest.approx(values["model_vavg_mv"], abs=0.01)
    assert abs(values["model_vraw1_mv"] - values["model_vraw2_mv"]) > 1.0


def test_icarus_model_missing_parameter_is_fatal(tmp_path):
    params = ideal_params()
    del params["flt_alpha"]
    result = icarus_model(tmp_path, params)
    assert "no parameter 'flt_alpha'" in result.stdout + result.stderr
    assert "model_vavg_mv" not in result.stdout


def _write(folder, text):
    path = folder / "model.log"
    path.write_text(text)
    return path
