#!/usr/bin/env python3
# ============================================================================
# datasheet.py   datasheet of cabvor from a sign-off run
# ============================================================================
"""Writes doc/datasheet.md and its plots from the folders that signoff run
and the long make targets leave under build/signoff. Every figure comes from
those folders, and the run that made each one is named in the text. A folder
or file that a section needs and that is missing is an error."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import op_check  # noqa: E402
import rawfile  # noqa: E402
import trim_search  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CORNER_TEXT = {
    "tt": "tt, 1.20 V, 27 °C",
    "slow": "ss, 1.08 V, -20 °C",
    "fast": "ff, 1.32 V, 105 °C",
}
PERIOD = 5e-6
PLOT_SIZE = (6.0, 3.4)
PLOT_DPI = 100


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def need(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} not found")
    return path


def read_rows(*configs):
    """[[spec]] rows of the configuration files, in order, by name."""
    rows = {}
    for config in configs:
        data = tomllib.loads(need(config).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(folder):
    """{row: [(where, value, unit)]} from a run's spec/values.csv."""
    values = {}
    with open(need(Path(folder) / "spec" / "values.csv"), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{folder}: values.csv has no row, where, value and unit columns")
        for line in reader:
            values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
    if not values:
        raise DatasheetError(f"{folder}: values.csv holds no figure")
    return values


def read_status(folder):
    """{about text: status} from a run's spec/table.md, as signoff wrote it."""
    status = {}
    for line in need(Path(folder) / "spec" / "table.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    return status


def printed(path, name):
    """Last value of 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", need(path).read_text(errors="replace"), re.M)
    if not found:
        raise DatasheetError(f"{path}: no '{name} = ...' line")
    return float(found[-1])


def table_columns(path):
    """Numeric columns of an ngspice print or wrdata file."""
    rows = []
    for line in need(path).read_text().splitlines():
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    if not rows:
        raise DatasheetError(f"{path}: no numeric rows")
    return list(zip(*rows))


BLOCKS = ("cabvor_core", "cabvor_mirror", "cabvor_ota", "cabvor_filter", "cabvor_startup", "cabvor_swapdrv")


def read_block(folder):
    """Area, wiring, locked row and verdict of a block's own run."""
    report = json.loads(need(Path(folder) / "report.json").read_text())
    name = Path(folder).name
    figures = report.get("figures", {})
    if f"{name}.area_um2" not in figures or f"{name}.wiring_fF" not in figures:
        raise DatasheetError(f"{folder}: report.json has no area or wiring figure")
    values = read_values(folder)
    if len(values) != 1:
        raise DatasheetError(f"{folder}: one locked row expected, found {sorted(values)}")
    row, found = next(iter(values.items()))
    return {
        "area": figures[f"{name}.area_um2"],
        "wiring": figures[f"{name}.wiring_fF"],
        "row": row,
        "values": {where: f"{number(value)} {unit}".strip() for where, value, unit in found},
        "verdict": report.get("verdict", "none"),
    }


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------
def number(value):
    magnitude = abs(value)
    if value == int(value) and magnitude < 1e6:
        return str(int(value))
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    if magnitude >= 1:
        return f"{value:.3f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"≥ {number(low)}{unit}"
    if high is not None:
        return f"≤ {number(high)}{unit}"
    return "printed only"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def plot_temperature(run, plots):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    codes = {}
    for corner in CORNERS:
        folder = need(run / "spec" / "trim" / corner)
        code = int(printed(folder / "command.log", "trim_code"))
        codes[corner] = code
        try:
            first, second = (trim_search.read_sweep(folder / f"sweep_{state}.txt")[code] for state in (1, 0))
        except measure.MeasureError as error:
            raise DatasheetError(f"{folder}: {error}") from error
        temperature = first[0]
        average = [250 * sum(levels) for levels in zip(*first[1:], *second[1:])]
        axes.plot(temperature, average, marker="o", label=f"{corner}, code {code}")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("averaged VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, plots / "vref_temperature.png")
    return codes


def plot_supply(run, plots):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        columns = table_columns(run / "spec" / "psr" / corner / "psr_sweep.txt")
        supply, average = columns[0], columns[-1]
        reference = average[len(average) // 2]
        axes.plot(supply, [1000 * (value - reference) for value in average], marker="o", label=corner)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("averaged VREF less its mid-range value (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, plots / "vref_supply.png")


def plot_loop(run, plots):
    frequency, gain, _, phase = table_columns(run / "spec" / "stab" / "tt" / "loop_gain.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(PLOT_SIZE[0], 4.4), sharex=True)
    upper.semilogx(frequency, gain)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.semilogx(frequency, phase)
    lower.set_ylabel("phase (°)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, plots / "loop_gain.png")


def plot_startup(run, plots):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in ("tt", "slow", "fast"):
        plot = rawfile.last_plot(need(run / "spec" / "startup" / corner / "startup.raw"))
        time = [1e6 * t for t in plot["time"]]
        axes.plot(time, plot["v(vref)"], label=f"VREF, {corner}")
        if corner == "tt":
            axes.plot(time, plot["v(vdd)"], color="grey", linewidth=0.8, label="VDD, tt")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, plots / "startup.png")


def plot_chop(run, plots, die):
    plot = rawfile.last_plot(need(run / "spec" / "tran" / die / "tran.raw"))
    time, ph1 = plot["time"], plot["v(xdut.ph1)"]
    starts = measure.crossings(time, ph1, max(ph1) / 2, rising=True)
    if len(starts) < 3:
        raise DatasheetError(f"{die}: fewer than three chop periods in tran.raw")
    begin, end = starts[-3], starts[-1]
    window = [index for index, t in enumerate(time) if begin <= t <= end]
    span = [1e6 * (time[index] - begin) for index in window]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(PLOT_SIZE[0], 4.4), sharex=True)
    upper.plot(span, [plot["v(xdut.vraw)"][index] for index in window])
    upper.set_ylabel("VRAW (V)")
    vref = [plot["v(vref)"][index] for index in window]
    middle = sum(vref) / len(vref)
    lower.plot(span, [1e6 * (value - middle) for value in vref])
    lower.set_ylabel("VREF less its mean (µV)")
    lower.set_xlabel("time from a PH1 rising edge (µs)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, plots / "chop_periods.png")


def mc_values(folder):
    """Averaged VREF of each sampled die, and the dies left out because their
    operating point is ngspice's transient fallback rather than a DC solution."""
    values, lost = [], []
    for log in sorted(need(Path(folder) / "spec" / "dc").glob("*_sample_*/run.log")):
        try:
            op_check.check_log(log)
        except ValueError:
            lost.append(int(log.parent.name.rsplit("_", 1)[1]))
            continue
        values.append(printed(log, "vref_avg_mv"))
    if len(values) < 2:
        raise DatasheetError(f"{folder}: fewer than two sampled dies")
    return values, sorted(lost)


def lost_text(corner, lost):
    if not lost:
        return ""
    dies = ", ".join(str(die) for die in lost)
    return (f" At {corner} {'die' if len(lost) == 1 else 'dies'} {dies} "
            f"{'is' if len(lost) == 1 else 'are'} left out, since ngspice found no DC operating point "
            "there and took the end of its transient fallback instead.")


def sigma(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def plot_histogram(sets, plots):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner, values in sets.items():
        axes.hist(values, bins=30, alpha=0.6, label=f"{corner}, {len(values)} dies, σ {sigma(values):.2f} mV")
    axes.set_xlabel("averaged VREF before trim (mV)")
    axes.set_ylabel("dies")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, plots / "mc_histogram.png")


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
def corner_value(values, row, corner):
    """The row's value at a corner, whose name may be followed by the row's conditions."""
    for where, value, _ in values.get(row, []):
        if re.split(r"[ ,]", where)[0] == corner:
            return number(value)
    return ""


def rows_table(rows, values, status, names):
    lines = []
    for name in names:
        row = rows[name]
        cells = [corner_value(values, name, corner) for corner in CORNERS]
        lines.append([row["about"], limit_text(row)] + cells + [status.get(row["about"], "not in the run")])
    return table(["Parameter", "Limit", "tt", "slow", "fast", "Status"], lines)


def sampled_table(rows, values, status, names):
    lines = []
    for name in names:
        row = rows[name]
        found = ", ".join(f"{number(value)} ({where})" for where, value, _ in values.get(name, []))
        lines.append([row["about"], limit_text(row), found or "no figure", status.get(row["about"], "not in the run")])
    return table(["Parameter", "Limit", "Dies", "Status"], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff", help="folder holding the runs")
    parser.add_argument("--run", required=True, help="name of the signoff run, for example 'CI run of commit abc1234'")
    parser.add_argument("--mc", required=True, help="name of the make mc run")
    parser.add_argument("--noise", required=True, help="name of the make noise run")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)
    for label in (args.run, args.mc, args.noise):
        if not label.strip():
            raise DatasheetError("every run needs its name (--run, --mc and --noise)")

    root = Path(args.signoff)
    run = need(root / "cabvor")
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    rows = read_rows("signoff/cabvor.limits.toml", "signoff/cabvor.toml")
    values, status = read_values(run), read_status(run)
    blocks = {block: read_block(root / block) for block in BLOCKS}

    codes = plot_temperature(run, plots)
    plot_supply(run, plots)
    plot_loop(run, plots)
    plot_startup(run, plots)
    plot_chop(run, plots, "fast_sample_1")
    mc, mc_lost = {}, {}
    for corner in ("tt", "slow"):
        mc[corner], mc_lost[corner] = mc_values(root / f"mc_{corner}")
    plot_histogram(mc, plots)
    noise, noise_shares = {}, {}
    for corner in CORNERS:
        folder = root / "noise" / "spec" / "noise" / corner
        noise[corner] = [printed(folder / "run.log", name) for name in
                         ("density_1k_nv", "density_1k_nv_state2", "lf_uv_rms", "lf_uv_rms_state2")]
        noise_shares[corner] = {block: printed(folder / "post.log", f"share_{block}_pct")
                                for block in ("ota", "core", "mirror")}

    source = (f"the {args.run}, in which every bench simulates the six analog blocks from their "
              "extracted layouts (capacitance only) and the phase logic as its synthesised netlist")
    pictures = Path("plots") if plots.parent == Path(args.out).parent else plots
    binding = [name for name in ("vref_main_tt", "vref_main", "vref_sigma", "tc_trimmed", "psr_dc",
                                 "chop_mean", "chop_ripple", "supply_current", "startup_time",
                                 "startup_final", "loop_pm") if name in rows]
    project = [name for name, row in rows.items()
               if name not in binding and not row.get("samples") and name in values
               and name not in ("vref_state_sigma", "model_match", "logic_bench", "logic_reset",
                                "flow_slack", "flow_violations")]
    sampled = [name for name, row in rows.items() if row.get("samples")]
    lines = [
        "<!-- Written by scripts/datasheet.py (make datasheet). Do not edit by hand. -->",
        "",
        "# cabvor datasheet",
        "",
        "cabvor is a 0.5 V chopper-stabilised DTMOST voltage reference on IHP SG13G2 for a 1.08 V to",
        "1.32 V rail and -20 °C to 105 °C. Its error amplifier is chopped and its two DTMOSTs swap",
        "branches in step, and a two-path sample-and-share filter passes the average of the two chop",
        "states to VREF, so the untrimmed spread is set by the unchopped mirror and resistor ratios.",
        f"Unless a section says otherwise, every figure below comes from {source}.",
        "",
        "## 1 Pins",
        "",
        "The pins of the top level are listed below.",
        "",
        table(["Pin", "Range", "Function"], [
            ["VDD", "1.08 V to 1.32 V", "supply of the reference and the phase logic"],
            ["VSS", "0 V", "ground and substrate"],
            ["CLK", "800 kHz", "chop clock, divided into 200 kHz chop phases"],
            ["RST_N", "VSS or VDD", "low holds chop state 1 with VREF following VRAW"],
            ["TRIM0 to TRIM5", "VSS or VDD", "temperature-coefficient trim of R1, code 0 to 63, held static; "
             "code 32 is the code before trim and every untrimmed figure is given there; the level moves "
             "with the code"],
            ["VREF", "0.5 V", "output, for 2 pF and the gate of a p-input stage"],
        ]),
        "",
        "## 2 Electrical characteristics",
        "",
        "The rows of the specification are given below at the three sign-off corners "
        f"({', '.join(f'{c}: {t}' for c, t in CORNER_TEXT.items())}). Averaged VREF is the mean of the "
        "DC solutions in the two static chop states. Every figure but the temperature coefficient after trim "
        "is taken at trim code 32, the code before trim. The status is the one that signoff gave. It says "
        "'on the schematic' whenever any cell of a bench is simulated from its schematic, which here "
        "holds only for the kit cells of the benches and of the synthesised phase logic.",
        "",
        rows_table(rows, values, status, binding),
        "",
        "The next table gives the rows that the design adds to the specification, from the same run, at "
        "code 32 except the supply rejection at codes 0 and 63.",
        "",
        rows_table(rows, values, status, project),
        "",
        "## 3 Mismatch",
        "",
        "At nominal the two chop states are equal, so the chop, trim and start-up rows are repeated on "
        "fixed-seed mismatch dies of the six extracted blocks, each of which must hold. The table gives "
        "every die, at code 32 except the rows of the trim search.",
        "",
        sampled_table(rows, values, status, sampled),
        "",
        f"The histogram below shows averaged VREF before trim over the dies of the {args.mc}, on the "
        "six extracted blocks. " + " ".join(
            f"At {corner} the sigma of {len(data)} dies is {sigma(data):.2f} mV." + lost_text(corner, mc_lost[corner])
            for corner, data in mc.items()),
        "",
        f"![Averaged VREF over mismatch]({pictures}/mc_histogram.png)",
        "",
        "## 4 Temperature and trim",
        "",
        "The trim search sweeps all 64 codes at five temperatures and picks the code with the smallest "
        "box coefficient. The plot gives averaged VREF against temperature at that code, "
        + ", ".join(f"{code} at {corner}" for corner, code in codes.items()) + ".",
        "",
        f"![VREF against temperature]({pictures}/vref_temperature.png)",
        "",
        "## 5 Supply",
        "",
        "Averaged VREF at code 32 against the supply, from the supply-rejection bench, is plotted below.",
        "",
        f"![VREF against supply]({pictures}/vref_supply.png)",
        "",
        "## 6 Loop stability",
        "",
        "The loop is broken at VG with the choppers static. The plot gives the loop gain at tt, code 32, "
        "chop state 1.",
        "",
        f"![Loop gain and phase]({pictures}/loop_gain.png)",
        "",
        "## 7 Start-up and chopped output",
        "",
        "The start-up after a 20 µs supply ramp is plotted below at each corner.",
        "",
        f"![Start-up]({pictures}/startup.png)",
        "",
        "VRAW and VREF over the last two chop periods of the chopped run on sampled die 1 at fast are "
        "plotted below.",
        "",
        f"![Chop periods]({pictures}/chop_periods.png)",
        "",
        "## 8 Noise",
        "",
        f"The output noise below is an estimate from .noise in each static chop state, from the {args.noise} "
        "(six extracted blocks). ngspice has no periodic noise analysis, so chopping, which moves the amplifier's "
        "flicker noise away from DC, and sampling, which folds wideband noise down, are not modelled.",
        "",
        table(["Corner", "1 kHz, state 1", "1 kHz, state 2", "0.1 Hz to 10 Hz, state 1",
               "0.1 Hz to 10 Hz, state 2"],
              [[corner, f"{number(d1)} nV/√Hz", f"{number(d2)} nV/√Hz", f"{number(n1)} µV rms",
                f"{number(n2)} µV rms"] for corner, (d1, d2, n1, n2) in noise.items()]),
        "",
        "The noise at 1 Hz in chop state 1 is split by block below, in shares of the output noise power. "
        "The amplifier and the DTMOSTs with their swap switches (the core) are chopped in operation, so "
        "their low-frequency noise is moved to the chop frequency and removed by the filter, while the "
        "mirror's is not.",
        "",
        table(["Corner", "Amplifier", "Core", "Mirror", "Mirror only, 0.1 Hz to 10 Hz"],
              [[corner, f"{number(split['ota'])} %", f"{number(split['core'])} %",
                f"{number(split['mirror'])} %",
                f"{number(noise[corner][2] * (split['mirror'] / 100) ** 0.5)} µV rms"]
               for corner, split in noise_shares.items()]),
        "",
        "The last column scales the integrated noise by the mirror's share, as a rough figure for the "
        "chopped output. It assumes that the mirror's share holds over the band, and no chopped noise "
        "analysis was run to confirm it.",
        "",
        "## 9 Model and phase logic",
        "",
        "The model, phase-logic and flow rows are given below with their status from the same run. The "
        "model's figure compares the real-number model, fitted at each corner from block simulations of "
        "the same netlist, with the transistors. The phase-logic figures come from Icarus runs of the "
        "synthesised netlist with the kit's Liberty delays, and the slack from static timing of the "
        "routed layout with its extracted parasitics.",
        "",
        rows_table(rows, values, status, [name for name in ("model_match", "logic_bench", "logic_reset",
                                                            "flow_slack", "flow_violations") if name in rows]),
        "",
        "## 10 Layout",
        "",
        "Every analog block is drawn in Magic with the kit's device generators. The table gives each "
        "block's area and extracted wiring capacitance and its own locked row on the extracted layout, "
        f"from the block's configuration in the {args.run}.",
        "",
        table(["Block", "Area", "Wiring", "Row", "tt", "slow", "fast", "Verdict"],
              [[block, f"{number(data['area'])} µm²", f"{number(data['wiring'])} fF", data["row"]]
               + [data["values"].get(corner, "") for corner in CORNERS] + [data["verdict"]]
               for block, data in blocks.items()]),
        "",
        "The centroids of the matched groups are traced on each GDS from its port labels. Each figure is "
        "the larger of the x and y offsets between two groups, in units of the device pitch, from the "
        "same run.",
        "",
        rows_table(rows, values, status, [name for name in rows if name.startswith("match_")]),
        "",
        *[f"![{block} layout]({block}_layout.png)\n" for block in BLOCKS],
        "## 11 Open items",
        "",
        "Every row above that is not met, and every part not built yet, stands in the pending list, "
        "given below as it was when the datasheet was written.",
        "",
        "```",
        need("signoff/pending").read_text().rstrip(),
        "```",
        "",
    ]
    Path(args.out).write_text("\n".join(lines))
    print(f"datasheet: wrote {args.out} and {len(list(plots.glob('*.png')))} plots in {plots}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, rawfile.RawFileError, measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
