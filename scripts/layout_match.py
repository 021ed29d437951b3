#!/usr/bin/env python3
# ============================================================================
# layout_match.py   centroids of matched groups traced on the GDS
# ============================================================================
"""Extracts each drawn block with the kit's KLayout LVS deck in net-only
mode, so that every device comes with its position and every net that
reaches a port label carries the port's name. Matched groups are then
found from that connectivity alone and their centroids compared. Each
figure is the larger of the x and y offsets between two centroids, in
units of the smallest spacing between like devices of the two groups in
that direction. Exits 1 when a block cannot be extracted or a group is
missing or malformed."""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAYOUTS = ROOT / "build" / "layout"
WORK = ROOT / "build" / "match"

DEVICE = re.compile(r"^\* device instance \$(\d+) (\S+) \*1 (-?[\d.]+),(-?[\d.]+) (\S+)$")
GRID = 0.005

# KLayout's orientation codes applied to a vector
ORIENTATIONS = {
    "r0":   lambda x, y: (x, y),
    "r90":  lambda x, y: (-y, x),
    "r180": lambda x, y: (-x, -y),
    "r270": lambda x, y: (y, -x),
    "m0":   lambda x, y: (x, -y),
    "m45":  lambda x, y: (y, x),
    "m90":  lambda x, y: (-x, y),
    "m135": lambda x, y: (-y, -x),
}


class MatchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
class Device:
    def __init__(self, name, model, orientation, x, y, nets, params):
        self.name = name
        self.model = model
        self.orientation = orientation
        self.x = x
        self.y = y
        self.nets = nets
        self.params = params

    def centre(self):
        """Centre of a MIM plate, whose position is a corner; the position of
        any other device."""
        if self.model != "cap_cmim":
            return self.x, self.y
        half_x = float(self.params["w"].rstrip("u")) / 2
        half_y = float(self.params["l"].rstrip("u")) / 2
        dx, dy = ORIENTATIONS[self.orientation](half_x, half_y)
        return self.x + dx, self.y + dy

    @property
    def kind(self):
        if self.model.endswith("pmos"):
            return "pmos"
        if self.model.endswith("nmos"):
            return "nmos"
        return self.model

    def channel(self):
        """Drain and source of a MOS, which the extractor may swap."""
        return {self.nets[0], self.nets[2]}

    def gate(self):
        return self.nets[1]

    def ends(self):
        return {self.nets[0], self.nets[1]}


def canonical(net, ports):
    """A net that carries the labels of kit cells as well as a port label
    (A|S1) is named by the port."""
    names = net.replace("\\", "").split("|")
    named = [name for name in names if name in ports]
    return named[0] if named else "|".join(names)


def parse_netlist(path, ports=()):
    """Devices of a flat netlist written with the deck's spice comments."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    devices = []
    place = None
    for line in lines:
        found = DEVICE.match(line)
        if found:
            place = found.groups()
            continue
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if place is None:
            raise MatchError(f"{path}: device line without its position: {line[:60]}")
        words = line.split()
        params = {}
        nets = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                nets.append(canonical(word, ports))
        model = nets.pop()
        if model != place[4]:
            raise MatchError(f"{path}: {words[0]} is {model}, its position names {place[4]}")
        devices.append(Device(words[0], model, place[1], float(place[2]), float(place[3]), nets, params))
        place = None
    if not devices:
        raise MatchError(f"{path}: no devices")
    return devices


def extract(block):
    gds = LAYOUTS / f"{block}.gds"
    if not gds.is_file():
        raise MatchError(f"{gds} is missing; run make layout")
    python = os.environ.get("PYTHON_EXE")
    pdk = os.environ.get("PDK_ROOT")
    if not python or not pdk:
        raise MatchError("PYTHON_EXE and PDK_ROOT must name the Python with klayout and the kit")
    deck = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    folder = WORK / block
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{block}_extracted.cir"
    netlist.unlink(missing_ok=True)
    command = [python, str(deck), f"--layout={gds}", f"--run_dir={folder}", f"--topcell={block}",
               "--net_only", "--no_simplify", "--spice_comments"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.is_file():
        raise MatchError(f"{block}: the kit's extraction failed, see {folder / 'extract.log'}")
    return parse_netlist(netlist, block_ports(block))


def block_ports(block):
    path = ROOT / "cells" / f"{block}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == block:
            return words[2:]
    raise MatchError(f"{path} holds no .subckt {block}")


# ----------------------------------------------------------------------------
# Tracing helpers
# ----------------------------------------------------------------------------
def only(devices, what):
    if not devices:
        raise MatchError(f"no {what} found")
    return devices


def mos_on(devices, kind, net=None, gate=None):
    return [d for d in devices if d.kind == kind
            and (net is None or net in d.channel())
            and (gate is None or d.gate() == gate)]


def chain(devices, start, stop):
    """Resistors in series from net start to net stop, through nets that
    touch nothing but two resistors. Exactly one such path must exist."""
    count = defaultdict(int)
    for device in devices:
        for net in device.nets[:3] if device.kind in ("pmos", "nmos") else device.nets[:2]:
            count[net] += 1
    resistors = [d for d in devices if d.model == "rppd" and len(d.ends()) == 2]
    paths = []
    for first in [r for r in resistors if start in r.ends()]:
        path = [first]
        net = (first.ends() - {start}).pop()
        while net != stop and count[net] == 2:
            step = [r for r in resistors if net in r.ends() and r is not path[-1]]
            if len(step) != 1:
                break
            path.append(step[0])
            net = (step[0].ends() - {net}).pop()
        if net == stop:
            paths.append(path)
    if len(paths) != 1:
        raise MatchError(f"{len(paths)} series chains run from {start} to {stop}, one is needed")
    return paths[0]


def network(devices, start, barriers):
    """Resistors reachable from net start without crossing a barrier net."""
    resistors = [d for d in devices if d.model == "rppd"]
    seen = {start}
    found = []
    frontier = [start]
    while frontier:
        net = frontier.pop()
        for resistor in resistors:
            if net in resistor.ends() and resistor not in found:
                found.append(resistor)
                for other in resistor.ends() - seen - set(barriers):
                    seen.add(other)
                    frontier.append(other)
    return found


def centroid(devices):
    centres = [d.centre() for d in devices]
    return (sum(x for x, y in centres) / len(centres), sum(y for x, y in centres) / len(centres))


def pitch(values):
    steps = sorted({round(abs(a - b) / GRID) * GRID for a in values for b in values})
    steps = [s for s in steps if s > GRID / 2]
    return steps[0] if steps else None


def offset(first, second, what):
    """Centroid offset of two groups in units of their device pitch."""
    if not first or not second:
        raise MatchError(f"{what}: a group is empty")
    group = first + second
    if len({(d.model, d.orientation) for d in group}) != 1:
        raise MatchError(f"{what}: the groups mix device kinds or orientations")
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    pitch_x = pitch([d.x for d in group])
    pitch_y = pitch([d.y for d in group])
    pitch_x = pitch_x or pitch_y
    pitch_y = pitch_y or pitch_x
    if pitch_x is None:
        raise MatchError(f"{what}: every device sits at one point")
    figure = max(abs(x1 - x2) / pitch_x, abs(y1 - y2) / pitch_y)
    return figure, (x1 - x2, y1 - y2, pitch_x, pitch_y)


def worst(pairs):
    figure, detail, name = max((offset(a, b, n) + (n,) for n, a, b in pairs), key=lambda item: item[0])
    return figure, detail, name


# ----------------------------------------------------------------------------
# Groups of each block
# ----------------------------------------------------------------------------
def core(devices):
    pair_x = mos_on(devices, "pmos", "XP")
    pair_y = mos_on(devices, "pmos", "YP")
    chains = {
        "R3":  chain(devices, "VRAW", "VSS"),
        "R2B": chain(devices, "VB", "VSS"),
        "R2A": chain(devices, "VA", "VSS"),
    }
    chains["R1"] = [r for r in network(devices, "VB", ["VSS"]) if r not in chains["R2B"]]
    everything = [r for group in chains.values() for r in group]
    return {
        "core_pair":   [("DTMOST X against Y", pair_x, pair_y)],
        "core_chains": [(f"{name} against all chains", group, everything) for name, group in chains.items()],
    }


def mirror_units(devices, port):
    drains = mos_on(devices, "pmos", port)
    middles = {net for d in drains for net in d.channel() - {port}}
    sources = [d for d in mos_on(devices, "pmos") if d.channel() & middles and d not in drains]
    tops = {net for d in sources for net in d.channel() - middles}
    resistors = []
    for net in tops:
        resistors += chain(devices, net, "VDD")
    return only(drains + sources, f"mirror units on {port}"), only(resistors, f"source resistors of {port}")


def mirror(devices):
    units = {port: mirror_units(devices, port) for port in ("IA", "IB", "IRAW")}
    return {
        "mirror_b_r3": [("B against R3, transistors", units["IB"][0], units["IRAW"][0]),
                        ("B against R3, resistors", units["IB"][1], units["IRAW"][1])],
        "mirror_a_b":  [("A against B, transistors", units["IA"][0], units["IB"][0]),
                        ("A against B, resistors", units["IA"][1], units["IB"][1])],
    }


def ota(devices):
    def chopped_gate(source):
        switches = mos_on(devices, "nmos", source, gate="PH1")
        return only({net for d in switches for net in d.channel() - {source}}, f"PH1 switch on {source}")

    inputs = []
    loads = []
    for source in ("INP", "INN"):
        gates = chopped_gate(source)
        pair = [d for d in mos_on(devices, "pmos") if d.gate() in gates]
        inputs.append(only(pair, f"input device driven from {source}"))
        drains = {net for d in pair for net in d.channel()}
        cascodes = [d for d in mos_on(devices, "nmos", gate="IBIAS") if d.channel() & drains]
        feet = {net for d in cascodes for net in d.channel() - drains}
        below = [d for d in mos_on(devices, "nmos") if d.channel() & feet and d not in cascodes]
        widest = max(float(d.params["w"].rstrip("u")) for d in only(below, f"load below {source}"))
        loads.append([d for d in below if float(d.params["w"].rstrip("u")) == widest])
    return {
        "ota_input": [("input pair", inputs[0], inputs[1])],
        "ota_load":  [("load pair", loads[0], loads[1])],
    }


def filter_block(devices, axis):
    def capacitor(track):
        switches = mos_on(devices, "nmos", "IN", gate=track)
        nodes = {net for d in only(switches, f"switch from IN gated by {track}") for net in d.channel()} - {"IN"}
        return only([d for d in devices if d.model == "cap_cmim" and set(d.nets[:2]) & nodes],
                    f"capacitor tracked by {track}")

    first, second = capacitor("S1"), capacitor("S2")
    if {(d.params["w"], d.params["l"]) for d in first + second} != {(first[0].params["w"], first[0].params["l"])}:
        raise MatchError("C1 and C2 differ in size")
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    unit = float(first[0].params["w"].rstrip("u"))
    if len(first) > 1:
        unit = pitch([d.centre()[0] for d in first + second])
    figure = max(abs((x1 + x2) / 2 - axis) / unit, abs(y1 - y2) / unit)
    return {"filter_c": (figure, ((x1 + x2) / 2 - axis, y1 - y2, unit, unit), "C1 and C2 about the block axis")}


def block_axis(block):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(LAYOUTS / f"{block}.gds"))
    return layout.top_cell().dbbox().center().x


BLOCKS = {
    "cabvor_core":   core,
    "cabvor_mirror": mirror,
    "cabvor_ota":    ota,
    "cabvor_filter": None,
}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def figures(block):
    devices = extract(block)
    if block == "cabvor_filter":
        return filter_block(devices, block_axis(block))
    result = {}
    for name, pairs in BLOCKS[block](devices).items():
        result[name] = worst(pairs)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args()

    failed = False
    for block in args.blocks:
        if block not in BLOCKS:
            print(f"layout_match: no matched groups are defined for {block}", file=sys.stderr)
            failed = True
            continue
        try:
            for name, (figure, detail, what) in figures(block).items():
                dx, dy, pitch_x, pitch_y = detail
                print(f"# {name}: worst is {what}, offset {dx:+.3f} um, {dy:+.3f} um "
                      f"at pitch {pitch_x:.3f} um, {pitch_y:.3f} um")
                print(f"{name} = {figure:.4f}")
        except MatchError as error:
            print(f"layout_match: {block}: {error}", file=sys.stderr)
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
