#!/usr/bin/env python3
# ============================================================================
# phase_sim.py   Icarus runs of the synthesised phase logic
# ============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"

NETLIST = Path("build/phase/cabvor_phase.v")

# Liberty corners of the kit that span the supply and temperature range
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typ":  "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Output loads for the delay calculation, in pF. PH1 and PH2 drive the OTA
# choppers and the swap drivers' first stages, the sample lines drive one
# inverter and one switch of the filter plus the 10 fF wire estimate.
LOADS = {"PH1": 0.04, "PH2": 0.04, "S1": 0.015, "S2": 0.015, "SH": 0.015}

SIM_ERRORS = re.compile(r"^(?:.*\bERROR\b.*|FATAL.*|.*\$fatal.*|Error:.*|.*[Ss]egmentation.*)$", re.M)


class SimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------
def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    verilog = [cells / "verilog" / "sg13g2_udp.v", cells / "verilog" / "sg13g2_stdcell.v"]
    liberty = {corner: cells / "lib" / name for corner, name in LIBERTY.items()}
    for path in [*verilog, *liberty.values()]:
        if not path.is_file():
            raise SimError(f"kit file not found: {path}")
    return verilog, liberty


# ----------------------------------------------------------------------------
# Netlist and delays
# ----------------------------------------------------------------------------
def legal_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def legal_netlist(text):
    """The Yosys netlist with every escaped identifier made a plain one.

    Icarus reads a '.' inside an escaped instance name in SDF as a level of
    hierarchy, so the generate-block cells (g_gap[0].u_ph1_delay) would
    get no delay. They take the names of the SPICE netlist instead.
    """
    escaped = set(re.findall(r"\\(\S+)", text))
    plain = set(re.findall(r"(?<![\\\w$])([A-Za-z_][A-Za-z0-9_$]*)", re.sub(r"\\\S+", " ", text)))
    renamed = {}
    for name in sorted(escaped):
        new = legal_name(name)
        if new in plain or new in renamed.values():
            raise SimError(f"escaped name {name} collides with {new}")
        renamed[name] = new
    return re.sub(r"\\(\S+)", lambda match: renamed[match[1]], text)


def clean_sdf(text):
    """SDF of OpenSTA made fit for Icarus's annotator.

    The wire delays are zero without parasitics, so they are dropped after
    checking that they are zero, with the top cell's entry that held only
    them. The header's operating conditions
    carry no typical value, which Icarus reports as an error, so they are
    dropped too. Cell delays and timing checks stay.
    """
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("(INTERCONNECT"):
            values = re.findall(r"[-\d.]+(?=[:)])", stripped.split(" ", 3)[-1])
            if not values or any(float(value) != 0.0 for value in values):
                raise SimError(f"wire delay that is not zero: {stripped}")
            continue
        if re.match(r"\((VOLTAGE|PROCESS|TEMPERATURE)\b", stripped):
            continue
        lines.append(line)
    if not any("IOPATH" in line for line in lines):
        raise SimError("the SDF holds no cell delay")
    text = "\n".join(lines) + "\n"
    return re.sub(r"\(CELL\s*\(CELLTYPE \"\w+\"\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)\s*", "", text)


def run(command, log, folder):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    return result.returncode, text


def write_sdf(netlist, liberty, corner, folder):
    sdf = folder / f"cabvor_phase_{corner}.sdf"
    raw = folder / f"cabvor_phase_{corner}_sta.sdf"
    loads = "\n".join(f"set_load {load} [get_ports {port}]" for port, load in LOADS.items())
    script = folder / f"sdf_{corner}.tcl"
    script.write_text(f"read_liberty {liberty}\n"
                      f"read_verilog {netlist.resolve()}\n"
                      "link_design cabvor_phase\n"
                      f"{loads}\n"
                      f"write_sdf -divider . -include_typ {raw.resolve()}\n"
                      "exit\n")
    code, text = run(["sta", "-no_init", "-exit", str(script.resolve())], f"sta_{corner}.log", folder)
    if code != 0 or not raw.is_file() or re.search(r"^(Error|Warning)", text, re.M):
        raise SimError(f"OpenSTA could not write the {corner} delays, see {folder / f'sta_{corner}.log'}")
    sdf.write_text(clean_sdf(raw.read_text()))
    return sdf


def prepare(folder):
    """Legal netlist and SDF for each Liberty corner in folder."""
    if not NETLIST.is_file():
        raise SimError(f"{NETLIST} not found, run make logic first")
    verilog, liberty = kit_cells()
    netlist = folder / "cabvor_phase.v"
    netlist.write_text(legal_netlist(NETLIST.read_text()))
    delays = {corner: write_sdf(netlist, path, corner, folder) for corner, path in liberty.items()}
    return netlist, verilog, delays


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def compile_bench(top, sources, folder):
    for source in sources:
        if not Path(source).is_file():
            raise SimError(f"{source} not found")
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-I", str(BENCHES), "-o", str(binary.resolve()), "-s", top,
               *(str(Path(source).resolve()) for source in sources)]
    code, text = run(command, f"{top}_iverilog.log", folder)
    if code != 0 or not binary.is_file():
        raise SimError(f"iverilog failed for {top}, see {folder / f'{top}_iverilog.log'}")
    return binary


def simulate(binary, plusargs, log, folder):
    code, text = run(["vvp", "-n", str(binary.resolve()), *plusargs], log, folder)
    if code != 0:
        raise SimError(f"vvp exited with {code}, see {folder / log}")
    return text


def summary(text, name):
    """The count of the bench's last summary line, 'checks = N NAME = M'.

    The run fails on any simulator or SDF error, on a missing summary, and
    on a summary that counts no check.
    """
    errors = [line for line in SIM_ERRORS.findall(text)]
    if errors:
        raise SimError(f"simulation error: {errors[0].strip()}")
    found = re.findall(rf"^checks = (\d+) {name} = (\d+)\s*$", text, re.M)
    if not found:
        raise SimError(f"the bench printed no '{name}' summary")
    checks, count = (int(value) for value in found[-1])
    if checks == 0:
        raise SimError("the bench ran no check")
    return count


def figures(text, name):
    """Every value that the bench printed as 'name = number'."""
    return [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", text, re.M)]


def work_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR", default))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_seconds():
    """CPU time of this script and the tools it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
