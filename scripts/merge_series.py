#!/usr/bin/env python3
# ============================================================================
# merge_series.py   series rppd units of an extracted netlist merged
# ============================================================================
"""Reads a flat netlist that Magic extracted with capacitance only and
writes it again with every chain of rppd units in series merged into one
device of the chain's length. A node is merged away when it is no port and
touches exactly two rppd of one width and one body net and no other device.
Each parasitic capacitor on a merged node is split between the two ends of
its chain in proportion to the node's place along the chain, so the total
capacitance is kept. Capacitors on one pair of nodes are then summed."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise MergeError(f"cannot read the value {text}")
    return float(found.group(1)) * UNIT.get(found.group(2), 1.0)


def parse(text):
    """Header, ports, devices as word lists, capacitors as (a, b, farads), footer."""
    lines = text.splitlines()
    devices, capacitors, head, tail = [], [], [], []
    ports = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            (tail if ports is not None and devices else head).append(line)
        elif words[0].lower() == ".subckt":
            ports = words[2:]
            head.append(line)
        elif words[0].lower().startswith(".ends"):
            tail.append(line)
        elif words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((words[1], words[2], value(words[3])))
        elif words[0][0] in "XxRr":
            devices.append(words)
        else:
            raise MergeError(f"unexpected line: {line[:60]}")
    if ports is None:
        raise MergeError("no .subckt line")
    return head, ports, devices, capacitors, tail


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def nets(words):
    return [word for word in words[1:] if "=" not in word][:-1]


def model(words):
    return [word for word in words[1:] if "=" not in word][-1]


def merge(text):
    head, ports, devices, capacitors, tail = parse(text)
    resistors = [d for d in devices if model(d) == "rppd"]
    others = [d for d in devices if model(d) != "rppd"]

    touches = defaultdict(int)
    on_node = defaultdict(list)
    for device in others:
        for net in nets(device):
            touches[net] += 1
    for device in resistors:
        a, b, body = nets(device)
        touches[a] += 1
        touches[b] += 1
        on_node[a].append(device)
        on_node[b].append(device)

    def inner(net):
        pair = on_node[net]
        if net in ports or touches[net] != 2 or len(pair) != 2:
            return False
        first, second = (params(d) for d in pair)
        return first["w"] == second["w"] and nets(pair[0])[2] == nets(pair[1])[2]

    # walk each chain from an end that is not merged away
    used = set()
    chains = []
    for start in resistors:
        if id(start) in used:
            continue
        a, b, _ = nets(start)
        if inner(a) and inner(b):
            continue
        node = b if not inner(a) else a
        end = a if node == b else b
        chain, places = [start], []
        used.add(id(start))
        length = value(params(start)["l"])
        while inner(node):
            places.append((node, length))
            step = [d for d in on_node[node] if id(d) not in used][0]
            used.add(id(step))
            chain.append(step)
            length += value(params(step)["l"])
            node = [net for net in nets(step)[:2] if net != node][0]
        chains.append((end, node, chain, places, length))
    if len(used) != len(resistors):
        raise MergeError("a ring of rppd units has no end")

    # split the capacitors of merged nodes between the chain's ends
    where = {}
    for end, other, chain, places, length in chains:
        for node, position in places:
            fraction = position / length
            where[node] = [(end, 1.0 - fraction), (other, fraction)]
    summed = defaultdict(float)
    for a, b, farads in capacitors:
        for node_a, share_a in where.get(a, [(a, 1.0)]):
            for node_b, share_b in where.get(b, [(b, 1.0)]):
                if node_a != node_b:
                    summed[tuple(sorted((node_a, node_b)))] += farads * share_a * share_b

    out = list(head)
    for device in others:
        out.append(" ".join(device))
    for end, other, chain, places, length in chains:
        first = chain[0]
        body = nets(first)[2]
        settings = params(first)
        settings["l"] = f"{length * 1e6:.6g}u"
        out.append(" ".join([first[0], end, other, body, "rppd"] + [f"{k}={v}" for k, v in settings.items()]))
    for index, ((a, b), farads) in enumerate(sorted(summed.items())):
        out.append(f"Cm{index} {a} {b} {farads:.6g}")
    out += tail
    report = (len(resistors), len(chains), len(capacitors), len(summed),
              sum(c for _, _, c in capacitors), sum(summed.values()))
    return "\n".join(out) + "\n", report


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    try:
        text, (units, merged, caps, kept, before, after) = merge(args.source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_series: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"{args.target}: {units} rppd units in {merged} devices, {caps} capacitors in {kept}, "
          f"{before * 1e15:.1f} fF before and {after * 1e15:.1f} fF after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
