#!/usr/bin/env python3
# ============================================================================
# flow_phase.py   stock OpenROAD flow of the phase logic
# ============================================================================
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "cabvor_phase"
PLATFORM = "ihp-sg13g2"
CONFIG = Path("flow/config.mk")
SDC = Path("flow/cabvor_phase.sdc")
REPORT_TCL = Path("flow/report.tcl")
BUILD = Path("build/flow")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
GAP_CORNER = "fast"
KEPT_CELLS = 30
RULE_NAMES = ("max_slew", "max_capacitance", "max_fanout", "antenna_nets")

# Rules over the whole chip (global density, coverage of 800 um windows) are
# met by the chip's own fill, so a block is not judged on them.
CHIP_RULE = re.compile(r"\bglobal\b.*\bdensity\b|coverage ratio for any .* chip area", re.IGNORECASE)


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_LINE = re.compile(rf"^[ \t]*({NUMBER})[ \t]+slack \((?:MET|VIOLATED)\)[ \t]*$", re.MULTILINE)
PATH_ROW = re.compile(rf"^[ \t]*{NUMBER}[ \t]+({NUMBER})[ \t]+([\^v])[ \t]+(\S+)[ \t]+\(", re.MULTILINE)
ARRIVAL_LINE = re.compile(rf"^[ \t]*({NUMBER})[ \t]+data arrival time[ \t]*$", re.MULTILINE)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report not found: {path}")
    return path.read_text()


def slacks(text, name="report"):
    if "No paths found" in text:
        raise FlowError(f"{name}: no paths found")
    paths = text.count("Startpoint:")
    values = [float(value) for value in SLACK_LINE.findall(text)]
    if not values or len(values) != paths:
        raise FlowError(f"{name}: {paths} paths but {len(values)} slack lines")
    return values


def worst_slack(texts):
    """Least slack over every named report, each of which must hold paths."""
    return min(min(slacks(text, name)) for name, text in texts.items())


def path_points(text, name="report"):
    """Pins of the one path in a report, each with its edge and arrival time."""
    if "No paths found" in text or text.count("Startpoint:") != 1:
        raise FlowError(f"{name}: expected exactly one path")
    arrival = ARRIVAL_LINE.search(text)
    if arrival is None:
        raise FlowError(f"{name}: no data arrival time")
    section = text[:arrival.start()]
    points = {pin: (edge, float(time)) for time, edge, pin in PATH_ROW.findall(section)}
    if not points:
        raise FlowError(f"{name}: no path rows")
    return points, float(arrival.group(1))


def point(points, pin, edge, name):
    if pin not in points:
        raise FlowError(f"{name}: {pin} is not on the path")
    found, time = points[pin]
    if found != edge:
        raise FlowError(f"{name}: {pin} has edge {found}, expected {edge}")
    return time


def gap(fall_text, rise_text, falling, rising):
    """Time from the falling phase port to the rising phase port, both timed
    from the falling phase's driver output on one path each."""
    driver = f"u_{falling.lower()}_driver/X"
    fall_points, fall_end = path_points(fall_text, f"{falling} fall")
    rise_points, rise_end = path_points(rise_text, f"{rising} rise")
    fall_port = point(fall_points, falling, "v", f"{falling} fall")
    rise_port = point(rise_points, rising, "^", f"{rising} rise")
    if abs(fall_port - fall_end) > 1e-3 or abs(rise_port - rise_end) > 1e-3:
        raise FlowError(f"gap {falling} to {rising}: a path does not end at its port")
    start_fall = point(fall_points, driver, "v", f"{falling} fall")
    start_rise = point(rise_points, driver, "v", f"{rising} rise")
    return (rise_port - start_rise) - (fall_port - start_fall)


def rule_counts(text, corner="corner"):
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 2 or not all(re.fullmatch(r"\d+", value) for value in fields[1:]):
            raise FlowError(f"rules of {corner}: unreadable line {line!r}")
        counts[fields[0]] = [int(value) for value in fields[1:]]
    missing = [name for name in ("kept_cells", "unchecked_lines") + RULE_NAMES if name not in counts]
    if missing:
        raise FlowError(f"rules of {corner}: no {', '.join(missing)}")
    if counts["kept_cells"] != [KEPT_CELLS, KEPT_CELLS]:
        raise FlowError(f"{corner}: kit cells of the RTL listed and kept as drawn {counts['kept_cells']}, "
                        f"expected {KEPT_CELLS} of {KEPT_CELLS}")
    if counts["unchecked_lines"] != [0]:
        raise FlowError(f"{corner}: check_setup reports unconstrained or unclocked paths")
    return sum(counts[name][0] for name in RULE_NAMES)


def route_errors(text):
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error}")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics: bad DRC count {value!r}")
    return value


def drc_errors(text):
    """Block-level and chip-level markers of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report unreadable: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("DRC report has no item list")
    described = {}
    for category in root.iter("category"):
        name = category.find("name")
        if name is not None:
            described[name.text] = category.findtext("description") or ""
    block = chip = 0
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip("'")
        if category not in described:
            raise FlowError(f"DRC marker of unknown rule {category!r}")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"DRC marker of {category!r} has multiplicity {multiplicity!r}")
        markers = int(multiplicity)
        if CHIP_RULE.search(described[category]):
            chip += markers
        else:
            block += markers
    return block, chip


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------
def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def kit_paths():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    libs = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    liberty = {corner: libs / name for corner, name in LIBERTY.items()}
    for path in liberty.values():
        if not path.is_file():
            raise FlowError(f"kit file not found: {path}")
    return Path(os.environ["FLOW_HOME"]), liberty


def run_flow():
    flow_home, liberty = kit_paths()
    work = Path.cwd() / BUILD
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    timing = work / "timing"
    timing.mkdir()

    # Synthesis to GDS, then the kit's KLayout rules on the GDS
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={Path.cwd() / CONFIG}",
         f"WORK_HOME={work}", "NUM_CORES=1", "finish", "drc"], work / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    sessions = [("timing", corner) for corner in liberty] + \
               [("gap_ph1", GAP_CORNER), ("gap_ph2", GAP_CORNER)]
    for task, corner in sessions:
        env = dict(os.environ, FLOW_TASK=task, FLOW_CORNER=corner, FLOW_RESULTS=str(results),
                   FLOW_LIBERTY=str(liberty[corner]), FLOW_SDC=str(Path.cwd() / SDC),
                   FLOW_REPORTS=str(timing))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(Path.cwd() / REPORT_TCL)],
            timing / f"{task}_{corner}.log", env)
    return work


def figures(work):
    timing = work / "timing"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    texts = {}
    for corner in LIBERTY:
        for check in ("setup", "hold"):
            name = f"{check}_{corner}.rpt"
            texts[name] = read_text(timing / name)
    slack = worst_slack(texts)

    rules = sum(rule_counts(read_text(timing / f"rules_{corner}.txt"), corner) for corner in LIBERTY)
    routing = route_errors(read_text(logs / "5_2_route.json"))
    block_drc, chip_drc = drc_errors(read_text(reports / "6_drc.lyrdb"))

    gaps = []
    for falling, rising in (("PH1", "PH2"), ("PH2", "PH1")):
        fall = read_text(timing / f"gap_{falling.lower()}_fall_{GAP_CORNER}.rpt")
        rise = read_text(timing / f"gap_{rising.lower()}_rise_{GAP_CORNER}.rpt")
        gaps.append(gap(fall, rise, falling, rising))

    return {
        "worst_slack_ns": slack,
        "violations": rules + routing + block_drc,
        "gap_ns": min(gaps),
    }, {"electrical and antenna": rules, "router": routing, "KLayout block rules": block_drc,
        "KLayout chip density rules (not judged)": chip_drc,
        "gap PH1 to PH2 ns": gaps[0], "gap PH2 to PH1 ns": gaps[1]}


def main():
    if not CONFIG.is_file():
        print(f"flow_phase: error: {CONFIG} not found, run from the project root", file=sys.stderr)
        return 1
    try:
        work = run_flow()
        values, details = figures(work)
    except FlowError as error:
        print(f"flow_phase: error: {error}", file=sys.stderr)
        return 1

    for name, value in details.items():
        print(f"flow_phase: {name}: {value:.4f}" if isinstance(value, float) else f"flow_phase: {name}: {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_phase: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in the flow and its reports")
    print(f"worst_slack_ns = {values['worst_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    print(f"gap_ns = {values['gap_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
