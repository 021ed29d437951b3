#!/usr/bin/env python3
# ============================================================================
# model_fit.py   block fits and check of the real-number model
# ============================================================================

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op_check  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BOX_TEMPERATURES = (-20.0, 42.5, 105.0)
DTMOST_TEMPERATURES = (-20.0, 11.25, 42.5, 73.75, 105.0)
SUPPLIES = (1.08, 1.20, 1.32)
ANCHOR_CODES = (0, 1, 2, 4, 8, 16, 32, 63)


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
HEAD = """{title}
.include {header}
.include {netlist}
.options reltol=1e-6 method=gear klu
"""

CORE_PINS = "VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0"


def unique_temperatures(corner, others):
    values = [corner] + [t for t in others if abs(t - corner) > 1e-6]
    return values


def dtmost_deck(env):
    # Every pin at the anode level, so no open switch leaks into an anode.
    # At ff, 105 C a switch with its far side at VSS adds about 5 % to the
    # foot current.
    lines = [HEAD.format(title="cabvor model fit: DTMOST pair", **env),
             f"XCORE {CORE_PINS} cabvor_core",
             "VGXA GXA 0 0", "VGXF GXF 0 0", "VGYA GYA 0 0", "VGYF GYF 0 0",
             *[f"VT{k} TRIM{k} 0 0" for k in range(6)],
             "VN  N 0 0.3", "VSX N XP 0", "VSY N YP 0", "VSA N VA 0", "VSB N VB 0", "VSR N VRAW 0",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for index, temp in enumerate(unique_temperatures(env["temp"], DTMOST_TEMPERATURES)):
        lines += [f"option temp={temp}",
                  "dc VN {} {} {}".format(*DTMOST_LEVELS),
                  "let ix = i(vsx)", "let iy = i(vsy)",
                  f"wrdata dtmost_{index}.txt ix iy"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DTMOST_LEVELS = (0.10, 0.60, 0.004)


def _fixture(env, title, code, sources):
    bits = [(code >> k) & 1 for k in range(6)]
    return [HEAD.format(title=title, **env),
            f"XCORE {CORE_PINS} cabvor_core",
            "VGXA GXA 0 0", "VGXF GXF 0 0", "VGYA GYA 0 0", "VGYF GYF 0 0",
            *[f"VT{k} TRIM{k} 0 {bits[k] * env['vdd']}" for k in range(6)],
            *sources,
            ".control", "set num_threads=1", "set wr_singlescale"]


def _gates(gxa=0.0, gxf=0.0, gya=0.0, gyf=0.0):
    return [f"alter VGXA dc = {gxa}", f"alter VGXF dc = {gxf}",
            f"alter VGYA dc = {gya}", f"alter VGYF dc = {gyf}"]


def _trim(code, vdd):
    return [f"alter VT{k} dc = {((code >> k) & 1) * vdd}" for k in range(6)]


RESISTOR_LEVELS = (0.15, 0.65, 0.05)


def resistor_deck(env, code):
    # every pin at one level, so no switch carries current
    lines = _fixture(env, "cabvor model fit: R2A, R2B and R3", code,
                     ["VN  N 0 0.3", "VSA N VA 0", "VSB N VB 0", "VSR N VRAW 0", "VSX N XP 0", "VSY N YP 0"])
    for index, temp in enumerate(unique_temperatures(env["temp"], BOX_TEMPERATURES)):
        lines += [f"option temp={temp}",
                  "dc VN {} {} {}".format(*RESISTOR_LEVELS),
                  "let ia = i(vsa)", "let ib = i(vsb)", "let ir = i(vsr)",
                  f"wrdata resistors_{index}.txt ia ib ir"]
    return "\n".join(lines + ["rusage all", ".endc", ".end"]) + "\n"


SWITCH_ANODE = (0.15, 0.55, 0.05)
SWITCH_STEP = 0.001


def switch_deck(env, code):
    # node A follows the anode through a VCVS, 0 or 1 mV above it, so the
    # anode source carries the switch current on top of a fixed DTMOST current
    lines = _fixture(env, "cabvor model fit: node A swap switch", code,
                     ["VSX XP 0 0.3", "VD ND 0 0", "EA VA 0 XP ND 1", "VSY YP 0 0", "VSB VB 0 0"])
    for index, temp in enumerate(unique_temperatures(env["temp"], BOX_TEMPERATURES)):
        lines.append(f"option temp={temp}")
        for number, gate in enumerate(SUPPLIES):
            lines += [*_gates(gxa=gate),
                      "dc VSX {} {} {} VD 0 {} {}".format(*SWITCH_ANODE, -SWITCH_STEP, -SWITCH_STEP),
                      "let ix = -i(vsx)",
                      f"wrdata switch_{index}_{number}.txt ix"]
    return "\n".join(lines + ["rusage all", ".endc", ".end"]) + "\n"


FOOT_BRANCH = (0.22, 0.46, 0.08)
FOOT_ANODE = (0.14, 0.46, 0.02)


def foot_deck(env, code, mode):
    """R1 and the foot switches with node B and the foot anode held by sources.

    mode Y: the Y foot switch alone, mode X: the X foot switch alone, mode
    pair: both, with both anodes at the foot level."""
    foot, other = ("X", "Y") if mode == "X" else ("Y", "X")
    # The free anode and node A follow node B, as in the loop, so the open
    # switches see their loop bias.
    follow = f"{foot}P" if mode == "pair" else "VB"
    lines = _fixture(env, f"cabvor model fit: R1 through the foot switches ({mode})", code,
                     ["VSB VB 0 0.3", f"VS{foot} {foot}P 0 0.2", f"E{other} {other}P 0 {follow} 0 1",
                      "EA VA 0 VB 0 1"])
    sweep = ["dc VS{} {} {} {} VSB {} {} {}".format(foot, *FOOT_ANODE, *FOOT_BRANCH), "let ib = -i(vsb)"]
    vdd = env["vdd"]

    def on(gate):
        if mode == "pair":
            return _gates(gxf=gate, gyf=gate)
        return _gates(gyf=gate) if mode == "Y" else _gates(gxf=gate)

    if mode == "X":
        lines += [f"option temp={env['temp']}", *on(vdd), *sweep, "wrdata state2.txt ib"]
    else:
        for index, temp in enumerate(unique_temperatures(env["temp"], BOX_TEMPERATURES)):
            lines.append(f"option temp={temp}")
            for number, gate in enumerate(SUPPLIES):
                name = f"foot_{'pair' if mode == 'pair' else 'single'}_{index}_{number}"
                lines += [*_trim(code, gate), *on(gate), *sweep, f"wrdata {name}.txt ib"]
    if mode == "Y":
        lines += [f"option temp={env['temp']}", *on(vdd)]
        for value in sorted(set(ANCHOR_CODES) | {code}):
            lines += [*_trim(value, vdd), *sweep, f"wrdata code_{value}.txt ib"]
    return "\n".join(lines + ["rusage all", ".endc", ".end"]) + "\n"


def mirror_deck(env):
    lines = [HEAD.format(title="cabvor model fit: current mirror", **env),
             "VDD  VDD 0 {vdd}",
             "VG   VG  0 {vdd - 0.6}",
             "XMIR VDD VG IA IB IRAW IBIAS cabvor_mirror",
             "VN   N   0 0.4",
             "VIA  IA    N 0", "VIB  IB    N 0", "VIR  IRAW  N 0", "VIO  IBIAS N 0",
             ".control", "set num_threads=1", "set wr_singlescale",
             "dc VG {} {} {} VN {} {} {}".format(*mirror_gate_sweep(env["vdd"]), *MIRROR_DRAIN),
             "let ia = i(via)", "let ib = i(vib)", "let ir = i(vir)", "let io = i(vio)",
             "wrdata mirror.txt ia ib ir io",
             "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MIRROR_DRAIN = (0.20, 0.65, 0.05)
MIRROR_DROP = (0.45, 0.90, 0.005)


def mirror_gate_sweep(vdd):
    return (round(vdd - MIRROR_DROP[1], 6), round(vdd - MIRROR_DROP[0], 6), MIRROR_DROP[2])


OTA_SPAN = 0.005
OTA_STEP = 20e-6
OTA_COMMON = 0.02


def ota_deck(env, vb, vg, ibias):
    vdd = env["vdd"]
    lines = [HEAD.format(title="cabvor model fit: error amplifier and start-up inputs", **env),
             "VDD  VDD 0 {vdd}",
             f"VPH1 PH1 0 {vdd}", "VPH2 PH2 0 0",
             f"IBI  VDD IBIAS {ibias:.6e}",
             f"VINP INP 0 {vb:.6f}",
             f"VINN INN 0 {vb:.6f}",
             "XOTA VDD 0 INP INN OUT PH1 PH2 IBIAS cabvor_ota",
             "* start-up with the loop's gate and node B",
             f"VSG  SG  0 {vg:.6f}",
             f"VSEN SEN 0 {vb:.6f}",
             "XSTART VDD 0 SG SEN cabvor_startup",
             ".control", "set num_threads=1", "set wr_singlescale",
             "op", "let isense = i(vsen)", "wrdata startup.txt isense"]
    for state, (ph1, ph2) in ((1, (vdd, 0)), (2, (0, vdd))):
        lines += [f"alter VPH1 dc = {ph1}", f"alter VPH2 dc = {ph2}"]
        for number, common in enumerate((vb, vb - OTA_COMMON, vb + OTA_COMMON)):
            lines += [f"alter VINP dc = {common:.6f}",
                      f"dc VINN {common - OTA_SPAN:.6f} {common + OTA_SPAN:.6f} {OTA_STEP}",
                      "let vout = v(out)", "let inp = i(vinp)", "let inn = i(vinn)",
                      f"wrdata ota_{state}_{number}.txt vout inp inn"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Slot timing of the phase logic: chop period 5 us, slot 0 from 1 us
PERIOD = 5e-6
SHARE = (1.625e-6, 0.623e-6)
TRACK1 = (2.252e-6, 1.242e-6)
TRACK2 = (4.750e-6, 1.244e-6)
FILTER_PERIODS = 8


def filter_deck(env, level, resistance):
    lines = [HEAD.format(title="cabvor model fit: ripple filter", **env),
             "VDD  VDD  0 {vdd}", "VDDL VDDL 0 {vdd}", "VSS  VSS  0 0",
             f"VSRC SRC  0 {level:.6f}",
             f"RSRC SRC  IN {resistance:.1f}",
             "VSH  SHIN 0 PULSE(0 {{vdd}} {} 1n 1n {} {})".format(SHARE[0], SHARE[1], PERIOD),
             "VS1  S1IN 0 PULSE(0 {{vdd}} {} 1n 1n {} {})".format(TRACK1[0], TRACK1[1], PERIOD),
             "VS2  S2IN 0 PULSE(0 {{vdd}} {} 1n 1n {} {})".format(TRACK2[0], TRACK2[1], PERIOD),
             "XBSH SH   SHIN VDDL VSS sg13g2_buf_1",
             "XBS1 S1   S1IN VDDL VSS sg13g2_buf_1",
             "XBS2 S2   S2IN VDDL VSS sg13g2_buf_1",
             "XDUT VDD VSS IN OUT S1 S2 SH cabvor_filter",
             "XLOAD OUT VSS cabvor_load",
             f".include {ROOT}/benches/load.spice",
             ".ic v(OUT)=0 v(XDUT.N1)=0 v(XDUT.N2)=0 v(XDUT.HOLD)=0 v(IN)=" + f"{level:.6f}",
             ".control", "set num_threads=1", "set wr_singlescale", "option noinit",
             "save v(xdut.n1) v(xdut.n2) v(xdut.hold)",
             f"tran 5n {1e-6 + FILTER_PERIODS * PERIOD:.3e} uic",
             "wrdata filter.txt v(xdut.n1) v(xdut.n2) v(xdut.hold)",
             "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


REFERENCE = """cabvor model fit: transistor reference, two static chop states
.include {header}
.include {netlist}
.include {root}/cells/cabvor_analog.spice

.param state = 1
.param code  = {code}
.include {root}/benches/static.spice

.control
set num_threads=1
option noinit
op
print v(vraw) v(xdut.va) v(xdut.vb) v(xdut.vg) v(xdut.xp) v(xdut.yp) > reference_1.txt
alterparam state = 0
reset
op
print v(vraw) v(xdut.va) v(xdut.vb) v(xdut.vg) v(xdut.xp) v(xdut.yp) > reference_2.txt
rusage all
.endc
.end
"""


def reference_deck(env, code):
    return REFERENCE.format(code=code, root=ROOT, **env)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_columns(path, columns, rows=None):
    """Numeric table written by wrdata; the count of columns and rows is checked."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    data = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path.name}: unreadable line '{line.strip()}'")
        if len(values) != columns:
            raise FitError(f"{path.name}: {len(values)} columns, expected {columns}")
        data.append(values)
    table = np.array(data, dtype=float).reshape(-1, columns)
    if rows is not None and len(table) != rows:
        raise FitError(f"{path.name}: {len(table)} rows, expected {rows}")
    if len(table) == 0 or not np.all(np.isfinite(table)):
        raise FitError(f"{path.name}: empty or not finite")
    return table


def read_printed(path, names):
    """Values of 'name = value' lines that ngspice print wrote."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path.name}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
DTMOST_ORDER = (5, 3)
DTMOST_WINDOW = (0.06e-6, 12e-6)


def tau(temp):
    return (np.asarray(temp, dtype=float) - 27.0) / 100.0


def fit_dtmost(current, temp, voltage):
    """V_D as a polynomial in ln(I / 1 uA) and (T - 27 C) / 100 K."""
    current, temp, voltage = (np.asarray(a, dtype=float) for a in (current, temp, voltage))
    keep = (current >= DTMOST_WINDOW[0]) & (current <= DTMOST_WINDOW[1])
    if keep.sum() < 40 or len(np.unique(temp[keep])) < DTMOST_ORDER[1] + 1:
        raise FitError("too few DTMOST points in the current window")
    log_current = np.log(current[keep] / 1e-6)
    basis = np.column_stack([log_current ** j * tau(temp[keep]) ** k
                             for j in range(DTMOST_ORDER[0] + 1) for k in range(DTMOST_ORDER[1] + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, voltage[keep], rcond=None)
    params = {f"dtm_c{j}{k}": coefficients[j * (DTMOST_ORDER[1] + 1) + k]
              for j in range(DTMOST_ORDER[0] + 1) for k in range(DTMOST_ORDER[1] + 1)}
    params["dtm_lmin"] = float(log_current.min())
    params["dtm_lmax"] = float(log_current.max())
    residual = basis @ coefficients - voltage[keep]
    return params, float(np.abs(residual).max())


def fit_resistor(name, voltage, current, temp):
    """I = V / R(T) - leak(T), with R and the leak quadratic in temperature."""
    voltage, current, temp = (np.asarray(a, dtype=float) for a in (voltage, current, temp))
    temperatures = np.unique(temp)
    if len(temperatures) < 1:
        raise FitError(f"{name}: no data")
    resistance, leak = [], []
    for value in temperatures:
        pick = temp == value
        if pick.sum() < 3:
            raise FitError(f"{name}: too few levels at {value} C")
        slope, offset = np.polyfit(voltage[pick], current[pick], 1)
        if slope <= 0:
            raise FitError(f"{name}: current does not rise with voltage")
        resistance.append(1.0 / slope)
        leak.append(-offset)
    order = min(2, len(temperatures) - 1)
    x = tau(temperatures)
    scale = np.polyfit(x, resistance, order)[::-1]
    leaks = np.polyfit(x, leak, order)[::-1]
    scale = np.concatenate([scale, np.zeros(3 - len(scale))])
    leaks = np.concatenate([leaks, np.zeros(3 - len(leaks))])
    return {f"{name}_r0": scale[0], f"{name}_tc1": scale[1] / scale[0], f"{name}_tc2": scale[2] / scale[0],
            f"{name}_leak0": leaks[0], f"{name}_leak1": leaks[1], f"{name}_leak2": leaks[2]}


SWITCH_NAMES = ("beta0", "beta1", "body", "vt0", "vt1", "power0", "power1")


def switch_conductance(p, vdd, source, temp):
    """Triode conductance: beta(T) * overdrive ** power(T)."""
    t = tau(temp)
    overdrive = np.asarray(vdd) - (1.0 + p[2]) * np.asarray(source) - p[3] - p[4] * t
    overdrive = np.maximum(overdrive, 1e-3)
    return (p[0] + p[1] * t) * overdrive ** (p[5] + p[6] * t)


def fit_switch(name, vdd, source, temp, resistance, weight=None):
    vdd, source, temp, resistance = (np.asarray(a, dtype=float) for a in (vdd, source, temp, resistance))
    if np.any(resistance <= 0) or len(resistance) < 10:
        raise FitError(f"{name}: switch resistance missing or not positive")
    conductance = 1.0 / resistance
    weight = np.ones_like(conductance) if weight is None else np.asarray(weight, dtype=float)
    p = np.array([1.0 / np.median(resistance) / 0.6, 0.0, 0.1, 0.4, 0.0, 1.0, 0.0])
    for _ in range(200):
        model = switch_conductance(p, vdd, source, temp)
        jacobian = np.empty((len(conductance), len(p)))
        for j in range(len(p)):
            delta = np.zeros(len(p))
            delta[j] = 1e-7 * max(1.0, abs(p[j]))
            jacobian[:, j] = (switch_conductance(p + delta, vdd, source, temp) - model) / delta[j]
        scale = weight / conductance
        step, *_ = np.linalg.lstsq(jacobian * scale[:, None], (conductance - model) * scale, rcond=None)
        p = p + 0.7 * step
        if np.max(np.abs(step) / np.maximum(np.abs(p), 1e-3)) < 1e-9:
            break
    error = switch_conductance(p, vdd, source, temp) / conductance - 1.0
    return {f"{name}_{key}": value for key, value in zip(SWITCH_NAMES, p)}, float(np.abs(error).max())


def fit_mirror(drop, drain, ia, ib, iraw, ibias):
    """Ratios at equal drains, the drain factor and the gate drop of a unit."""
    drop, drain, ia, ib, iraw, ibias = (np.asarray(a, dtype=float) for a in (drop, drain, ia, ib, iraw, ibias))
    if np.any(ib <= 0):
        raise FitError("mirror: branch B current not positive")
    unit = ib / 2.0
    live = unit > 0.1e-6
    params = {"mir_ratio_a": float(np.median(ia[live] / ib[live])),
              "mir_ratio_raw": float(np.median(iraw[live] / ib[live])),
              "mir_ratio_bias": float(np.median(ibias[live] / ib[live]))}
    reference = np.isclose(drain, MIRROR_REFERENCE)
    if not reference.any():
        raise FitError("mirror: no sweep at the reference drain level")
    drops = np.unique(drop)
    base = {d: u for d, u in zip(drop[reference], unit[reference])}
    rows, target = [], []
    for d, vd, u in zip(drop, drain, unit):
        if base[d] < 0.1e-6 or base[d] > 1.5e-6:
            continue
        ell = math.log(base[d] / 0.5e-6)
        x = vd - MIRROR_REFERENCE
        rows.append([x, ell * x, x * x, ell * x * x])
        target.append(math.log(u / base[d]))
    if len(rows) < 8:
        raise FitError("mirror: too few points in the current range")
    drain_fit, *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    params.update({f"mir_d{k + 1}": drain_fit[k] for k in range(4)})
    pick = [(d, base[d]) for d in drops if 0.1e-6 <= base[d] <= 1.5e-6]
    ell = np.log(np.array([u for _, u in pick]) / 0.5e-6)
    gate = np.polyfit(ell, [d for d, _ in pick], 3)[::-1]
    params.update({f"mir_h{k}": gate[k] for k in range(4)})
    return params


MIRROR_REFERENCE = 0.40


def ota_crossing(x, out, target):
    """Input difference at which the output crosses target, and the local gain."""
    x, out = np.asarray(x, dtype=float), np.asarray(out, dtype=float)
    above = out - target
    index = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    if len(index) != 1:
        raise FitError(f"error amplifier: output crosses {target:.4f} V {len(index)} times in the sweep")
    i = index[0]
    low, high = max(0, i - 2), min(len(x), i + 4)
    slope, offset = np.polyfit(x[low:high], out[low:high], 1)
    if slope == 0:
        raise FitError("error amplifier: no gain at the crossing")
    return (target - offset) / slope, slope


def fit_filter(level, shared, track1, track2):
    """Tracking fraction k and share factor alpha from per-period samples."""
    shared, track1, track2 = (np.asarray(a, dtype=float) for a in (shared, track1, track2))
    if len(shared) < 3 or len(track1) != len(shared) or len(track2) != len(shared):
        raise FitError("filter: sample counts do not match")
    gap = level - shared
    k = float(np.sum(gap * ((track1 - shared) + (track2 - shared))) / (2 * np.sum(gap * gap)))
    mean = (track1 + track2) / 2
    before = shared[:-1] - mean[:-1]
    alpha = float(np.sum(before * (shared[1:] - mean[:-1])) / np.sum(before * before))
    if not (0 < k <= 1) or not (0 <= alpha < 1):
        raise FitError(f"filter: k = {k:.3f} or alpha = {alpha:.3f} out of range")
    return k, alpha


# ----------------------------------------------------------------------------
# Model equations (the same as model/cabvor_model.sv)
# ----------------------------------------------------------------------------
def dtmost_voltage(p, current, temp):
    def poly(ell):
        t = (temp - 27.0) / 100.0
        value = slope = 0.0
        for j in range(DTMOST_ORDER[0] + 1):
            for k in range(DTMOST_ORDER[1] + 1):
                c = p[f"dtm_c{j}{k}"] * t ** k
                value += c * ell ** j
                if j:
                    slope += j * c * ell ** (j - 1)
        return value, slope

    ell = math.log(current / 1e-6)
    edge = min(max(ell, p["dtm_lmin"]), p["dtm_lmax"])
    value, slope = poly(edge)
    return value + slope * (ell - edge)


def resistance(p, name, temp):
    t = (temp - 27.0) / 100.0
    return p[f"{name}_r0"] * (1 + p[f"{name}_tc1"] * t + p[f"{name}_tc2"] * t * t)


def leak(p, name, temp):
    t = (temp - 27.0) / 100.0
    return p[f"{name}_leak0"] + p[f"{name}_leak1"] * t + p[f"{name}_leak2"] * t * t


def switch_resistance(p, name, vdd, source, temp):
    values = [p[f"{name}_{key}"] for key in SWITCH_NAMES]
    return 1.0 / float(switch_conductance(values, vdd, source, temp))


def r1_resistance(p, code, temp, vdd):
    base = p["r1_code0"] - sum(p[f"r1_step{k}"] for k in range(6) if (code >> k) & 1)
    t = (temp - 27.0) / 100.0
    return base * (1 + p["r1_tc1"] * t + p["r1_tc2"] * t * t) * (1 + p["r1_supply"] * (vdd - p["corner_vdd"]))


def drain_factor(p, drain, ell):
    x = drain - p["mir_drain_ref"]
    return math.exp((p["mir_d1"] + p["mir_d2"] * ell) * x + (p["mir_d3"] + p["mir_d4"] * ell) * x * x)


def solve_state(p, state, code, temp=None, vdd=None):
    """Static level of one chop state: the loop solved for the foot current."""
    temp = p["corner_temp"] if temp is None else temp
    vdd = p["corner_vdd"] if vdd is None else vdd
    shift_a = 0.0 if state == 1 else p["dtm_dv"]
    shift_f = p["dtm_dv"] if state == 1 else 0.0
    r1 = r1_resistance(p, code, temp, vdd) + (0.0 if state == 1 else p["r1_state2"])
    r2a, r2b = resistance(p, "r2a", temp), resistance(p, "r2b", temp)

    def branch(foot_current):
        anode_f = dtmost_voltage(p, foot_current, temp) + shift_f
        node_b = anode_f + (r1 + switch_resistance(p, "swf", vdd, anode_f, temp)) * foot_current
        # the mirror's share of node B, less what the amplifier and start-up inputs put in
        current_b = node_b / r2b - leak(p, "r2b", temp) + foot_current - p[f"ota_ib{state}"] - p["start_ib"]
        ell = math.log(current_b / 2 / drain_factor(p, node_b, 0.0) / 0.5e-6)
        gate = vdd - sum(p[f"mir_h{k}"] * ell ** k for k in range(4))
        offset = (p[f"ota_vos{state}"] + (gate - p["ota_vg_ref"]) / p["ota_gain"]
                  + p["ota_cm"] * (node_b - p["ota_vb_ref"]))
        node_a = node_b - offset
        current_a = p["mir_ratio_a"] * current_b * drain_factor(p, node_a, ell) / drain_factor(p, node_b, ell)
        current_x = current_a + p[f"ota_ia{state}"] - node_a / r2a + leak(p, "r2a", temp)
        return node_a, node_b, current_b, current_x, gate, ell

    def residual(foot_current):
        node_a, _, _, current_x, _, _ = branch(foot_current)
        if current_x <= 1e-12:
            return -1.0
        anode = node_a
        for _ in range(3):
            anode = node_a - switch_resistance(p, "swa", vdd, anode, temp) * current_x
        return dtmost_voltage(p, current_x, temp) + shift_a - anode

    # first crossing upwards, the loop's operating point
    low = math.log(0.02e-6)
    if residual(math.exp(low)) <= 0:
        raise FitError(f"model: no operating point in state {state} at {temp} C")
    high = low
    while True:
        low, high = high, high + 0.2
        if high > math.log(3e-6):
            raise FitError(f"model: no operating point in state {state} at {temp} C")
        if residual(math.exp(high)) <= 0:
            break
    for _ in range(60):
        middle = 0.5 * (low + high)
        if residual(math.exp(middle)) > 0:
            low = middle
        else:
            high = middle
    foot_current = math.exp(0.5 * (low + high))
    node_a, node_b, current_b, current_x, gate, ell = branch(foot_current)
    r3 = resistance(p, "r3", temp)
    vraw = 0.5
    for _ in range(6):
        current_raw = p["mir_ratio_raw"] * current_b * drain_factor(p, vraw, ell) / drain_factor(p, node_b, ell)
        vraw = r3 * (current_raw + leak(p, "r3", temp))
    return {"vraw": vraw, "va": node_a, "vb": node_b, "vg": gate, "ib": current_b, "ix": current_x,
            "iy": foot_current}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def write_params(path, params):
    lines = [f"{name} {value:.12e}" for name, value in sorted(params.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: '{fields[1]}' is not a number")
    return params


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; run this bench through signoff")
    return value


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^error|simulation\(s\) aborted|timestep too small", log_text):
        raise FitError(f"ngspice failed on {name}, see {log_path}")
    try:
        op_check.check_log(log_path)
    except ValueError as error:
        raise FitError(str(error))


def characterise_dtmost(folder, env):
    temperatures = unique_temperatures(env["temp"], DTMOST_TEMPERATURES)
    levels = grid(*DTMOST_LEVELS)
    data = {"x": ([], [], []), "y": ([], [], [])}
    for index, value in enumerate(temperatures):
        table = read_columns(folder / f"dtmost_{index}.txt", 3, len(levels))
        for device, column in (("x", 1), ("y", 2)):
            data[device][0].extend(table[:, column])
            data[device][1].extend([value] * len(table))
            data[device][2].extend(table[:, 0])
    data = {device: tuple(np.array(values) for values in columns) for device, columns in data.items()}
    params, worst = fit_dtmost(*data["x"])
    # Y less X at the same current, over the fit window at the corner
    current, temp, voltage = data["y"]
    pick = (temp == env["temp"]) & (current >= 0.1e-6) & (current <= 8e-6)
    params["dtm_dv"] = float(np.mean([voltage[i] - dtmost_voltage(params, current[i], temp[i])
                                       for i in np.nonzero(pick)[0]]))
    return params, worst


def characterise_resistors(folder, env):
    temperatures = unique_temperatures(env["temp"], BOX_TEMPERATURES)
    levels = grid(*RESISTOR_LEVELS)
    params = {}
    columns = {"r2a": 1, "r2b": 2, "r3": 3}
    for name, column in columns.items():
        voltage, current, temp = [], [], []
        for index, value in enumerate(temperatures):
            table = read_columns(folder / f"resistors_{index}.txt", 4, len(levels))
            voltage += list(table[:, 0])
            current += list(table[:, column])
            temp += [value] * len(table)
        params.update(fit_resistor(name, voltage, current, temp))
    return params


def characterise_switch(folder, env):
    temperatures = unique_temperatures(env["temp"], BOX_TEMPERATURES)
    anodes = grid(*SWITCH_ANODE)
    rows = []
    for index, temp in enumerate(temperatures):
        for number, gate in enumerate(SUPPLIES):
            table = read_columns(folder / f"switch_{index}_{number}.txt", 2, 2 * len(anodes))
            step = table[:len(anodes), 1] - table[len(anodes):, 1]
            for anode, change in zip(anodes, step):
                if change <= 0:
                    raise FitError("node A switch: no current for a step across it")
                rows.append((gate, anode, temp, SWITCH_STEP / change))
    return _switch_fit("swa", rows, env)


def _switch_fit(name, rows, env):
    rows = np.array(rows)
    keep = (rows[:, 1] >= 0.12) & (rows[:, 1] <= 0.48)
    corner = np.isclose(rows[:, 0], env["vdd"]) & np.isclose(rows[:, 2], env["temp"])
    weight = np.where(corner, 3.0, 1.0)
    return fit_switch(name, rows[keep, 0], rows[keep, 1], rows[keep, 2], rows[keep, 3], weight[keep])


def foot_path(path):
    """R1 plus foot switch from a foot sweep: (node B, anode, resistance) rows."""
    anodes, branches = grid(*FOOT_ANODE), grid(*FOOT_BRANCH)
    table = read_columns(path, 2, len(anodes) * len(branches))
    rows = []
    for number, node_b in enumerate(branches):
        block = table[number * len(anodes):(number + 1) * len(anodes), 1]
        zero = np.nonzero(np.isclose(anodes, node_b))[0]
        if len(zero) != 1:
            raise FitError(f"{path.name}: no point with the anode at node B")
        for anode, current in zip(anodes, block):
            drop = node_b - anode
            if 0.03 <= drop <= 0.10 + 1e-9:
                through = current - block[zero[0]]
                if through <= 0:
                    raise FitError(f"{path.name}: no current through R1")
                rows.append((node_b, anode, drop / through))
    return np.array(rows)


def characterise_foot(folder, env, code):
    temperatures = unique_temperatures(env["temp"], BOX_TEMPERATURES)
    switch_rows, r1_rows = [], []
    for index, temp in enumerate(temperatures):
        for number, gate in enumerate(SUPPLIES):
            single = foot_path(folder / f"foot_single_{index}_{number}.txt")
            pair = foot_path(folder / f"foot_pair_{index}_{number}.txt")
            # two equal switches in parallel halve the switch part
            ron = 2 * (single[:, 2] - pair[:, 2])
            r1 = 2 * pair[:, 2] - single[:, 2]
            switch_rows += [(gate, anode, temp, value) for anode, value in zip(single[:, 1], ron)]
            r1_rows += [(gate, temp, value) for value in r1]
    params, worst = _switch_fit("swf", switch_rows, env)

    r1_rows = np.array(r1_rows)
    at_supply = np.isclose(r1_rows[:, 0], env["vdd"])
    temps = np.unique(r1_rows[at_supply, 1])
    means = [np.mean(r1_rows[at_supply & np.isclose(r1_rows[:, 1], t), 2]) for t in temps]
    order = min(2, len(temps) - 1)
    shape = np.polyfit(tau(temps), means, order)[::-1]
    shape = np.concatenate([shape, np.zeros(3 - len(shape))])
    params["r1_tc1"], params["r1_tc2"] = shape[1] / shape[0], shape[2] / shape[0]
    at_temp = np.isclose(r1_rows[:, 1], env["temp"])
    slope, offset = np.polyfit(r1_rows[at_temp, 0], r1_rows[at_temp, 2], 1)
    params["r1_supply"] = slope / (offset + slope * env["vdd"])

    # R1 at the anchor codes, switch part taken off with the fit
    values = {}
    for value in ANCHOR_CODES:
        rows = foot_path(folder / f"code_{value}.txt")
        values[value] = np.mean([total - switch_resistance(params, "swf", env["vdd"], anode, env["temp"])
                                 for anode, total in zip(rows[:, 1], rows[:, 2])])
    scale = (1 + params["r1_tc1"] * tau(env["temp"]) + params["r1_tc2"] * tau(env["temp"]) ** 2)
    design = np.array([[1.0] + [-float((value >> k) & 1) for k in range(6)] for value in ANCHOR_CODES])
    solution, *_ = np.linalg.lstsq(design, np.array([values[v] / scale for v in ANCHOR_CODES]), rcond=None)
    params["r1_code0"] = solution[0]
    params.update({f"r1_step{k}": solution[k + 1] for k in range(6)})

    state1 = foot_path(folder / f"code_{code}.txt")
    state2 = foot_path(folder / "state2.txt")
    params["r1_state2"] = float(np.mean(state2[:, 2] - state1[:, 2]))
    return params, worst


def characterise_mirror(folder, env):
    drops = grid(*MIRROR_DROP)[::-1]
    drains = grid(*MIRROR_DRAIN)
    table = read_columns(folder / "mirror.txt", 5, len(drops) * len(drains))
    gate = table[:, 0]
    drop = np.round(env["vdd"] - gate, 6)
    drain = np.repeat(drains, len(drops))
    params = fit_mirror(drop, drain, table[:, 1], table[:, 2], table[:, 3], table[:, 4])
    params["mir_drain_ref"] = MIRROR_REFERENCE
    return params


def characterise_ota(folder, env, node_b, gate):
    """Input offset, gain and common-mode term, and the currents that the
    amplifier and start-up inputs put into nodes A and B."""
    params = {}
    steps = int(round(2 * OTA_SPAN / OTA_STEP)) + 1
    for state in (1, 2):
        crossings = []
        for number, common in enumerate((node_b, node_b - OTA_COMMON, node_b + OTA_COMMON)):
            table = read_columns(folder / f"ota_{state}_{number}.txt", 4, steps)
            difference = common - table[:, 0]
            order = np.argsort(difference)
            crossings.append(ota_crossing(difference[order], table[order, 1], gate))
            if number == 0:
                params[f"ota_ib{state}"] = float(np.interp(crossings[0][0], difference[order], table[order, 2]))
                params[f"ota_ia{state}"] = float(np.interp(crossings[0][0], difference[order], table[order, 3]))
        params[f"ota_vos{state}"] = crossings[0][0]
        if state == 1:
            params["ota_gain"] = crossings[0][1]
            params["ota_cm"] = (crossings[2][0] - crossings[1][0]) / (2 * OTA_COMMON)
    params["ota_vg_ref"] = gate
    params["ota_vb_ref"] = node_b
    params["start_ib"] = float(read_columns(folder / "startup.txt", 2, 1)[0, 1])
    return params


def characterise_filter(folder, level):
    table = read_columns(folder / "filter.txt", 4)
    time_axis = table[:, 0]

    def at(column, moments):
        return np.interp(moments, time_axis, table[:, column])

    # after each share, and after each tracking pulse
    periods = np.arange(FILTER_PERIODS)
    shared = at(3, SHARE[0] + SHARE[1] + 0.3e-6 + periods * PERIOD)
    track1 = at(1, TRACK1[0] + TRACK1[1] + 0.1e-6 + periods * PERIOD)
    track2 = at(2, TRACK2[0] + TRACK2[1] + 0.1e-6 + periods * PERIOD)
    k, alpha = fit_filter(level, shared, track1, track2)
    return {"flt_k": k, "flt_alpha": alpha, "flt_track_ns": TRACK1[1] * 1e9}


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------
MODEL_SOURCES = ("model/cabvor_model.sv", "model/tb_cabvor_model.sv")
MODEL_FIGURES = ("model_vraw1_mv", "model_vraw2_mv", "model_vavg_mv", "model_vref_mv", "model_ripple_uv")


def run_model(folder, params_path, code, periods=40):
    build = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "tb_cabvor_model",
               "--Mdir", str(build), *[str(ROOT / name) for name in MODEL_SOURCES]]
    with open(folder / "verilator.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FitError(f"Verilator failed, see {folder / 'verilator.log'}")
    with open(folder / "model.log", "w") as log:
        result = subprocess.run([str(build / "Vtb_cabvor_model"), f"+model_params={params_path}",
                                 f"+trim={code}", f"+periods={periods}"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FitError(f"the model run failed, see {folder / 'model.log'}")
    return dict(zip(MODEL_FIGURES, read_printed(folder / "model.log", MODEL_FIGURES)))


def read_reference(folder):
    names = ["v(vraw)", "v(xdut.va)", "v(xdut.vb)", "v(xdut.vg)", "v(xdut.xp)", "v(xdut.yp)"]
    return [dict(zip(("vraw", "va", "vb", "vg", "xp", "yp"), read_printed(folder / f"reference_{state}.txt", names)))
            for state in (1, 2)]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def fit_all(folder, env, code):
    params = {"corner_temp": env["temp"], "corner_vdd": env["vdd"]}
    run_deck(folder, "dtmost", dtmost_deck(env))
    run_deck(folder, "resistors", resistor_deck(env, code))
    run_deck(folder, "switch", switch_deck(env, code))
    run_deck(folder, "foot_y", foot_deck(env, code, "Y"))
    run_deck(folder, "foot_x", foot_deck(env, code, "X"))
    run_deck(folder, "foot_pair", foot_deck(env, code, "pair"))
    run_deck(folder, "mirror", mirror_deck(env))

    dtmost, dtmost_worst = characterise_dtmost(folder, env)
    switch, switch_worst = characterise_switch(folder, env)
    foot, foot_worst = characterise_foot(folder, env, code)
    params.update(dtmost)
    params.update(switch)
    params.update(foot)
    params.update(characterise_resistors(folder, env))
    params.update(characterise_mirror(folder, env))

    # The amplifier and filter are fitted at the operating point that the
    # other blocks give with an ideal amplifier.
    params.update({"ota_vos1": 0.0, "ota_vos2": 0.0, "ota_gain": 1e12, "ota_cm": 0.0,
                   "ota_vg_ref": 0.0, "ota_vb_ref": 0.0, "ota_ia1": 0.0, "ota_ia2": 0.0,
                   "ota_ib1": 0.0, "ota_ib2": 0.0, "start_ib": 0.0})
    point = solve_state(params, 1, code)
    bias = params["mir_ratio_bias"] * point["ib"]
    run_deck(folder, "ota", ota_deck(env, point["vb"], point["vg"], bias))
    params.update(characterise_ota(folder, env, point["vb"], point["vg"]))
    run_deck(folder, "filter", filter_deck(env, point["vraw"], resistance(params, "r3", env["temp"])))
    params.update(characterise_filter(folder, point["vraw"]))
    quality = {"fit_dtmost_uv": 1e6 * dtmost_worst, "fit_swa_pct": 100 * switch_worst,
               "fit_swf_pct": 100 * foot_worst}
    return params, quality


def main():
    start = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    env = {"header": environment("SIGNOFF_HEADER"), "netlist": environment("SIGNOFF_NETLIST"),
           "temp": float(environment("SIGNOFF_TEMP")), "vdd": float(environment("SIGNOFF_VDD"))}
    code = int(os.environ.get("SIGNOFF_CODE", "32"))
    if not 0 <= code <= 63:
        raise FitError(f"code {code} is outside 0 to 63")

    params, quality = fit_all(folder, env, code)
    params_path = folder / "model.params"
    write_params(params_path, params)
    twin = [solve_state(params, state, code)["vraw"] for state in (1, 2)]

    run_deck(folder, "reference", reference_deck(env, code))
    reference = read_reference(folder)
    figures = run_model(folder, params_path, code)

    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    transistor_mv = 500 * (reference[0]["vraw"] + reference[1]["vraw"])
    for name, value in quality.items():
        print(f"{name} = {value:.3f}")
    print(f"mirror_raw_ratio = {params['mir_ratio_raw']:.5f}")
    print(f"ota_offset_mv = {1000 * params['ota_vos1']:.4f}")
    print(f"filter_k = {params['flt_k']:.4f}")
    print(f"filter_alpha = {params['flt_alpha']:.4f}")
    print(f"python_vavg_mv = {500 * (twin[0] + twin[1]):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"transistor_vavg_mv = {transistor_mv:.4f}")
    print(f"transistor_split_mv = {1000 * abs(reference[0]['vraw'] - reference[1]['vraw']):.4f}")
    print(f"model_cpu_s = {cpu:.1f}")
    print(f"vref_error_mv = {figures['model_vavg_mv'] - transistor_mv:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        sys.exit(f"model_fit: {error}")
