#!/usr/bin/env python3
"""Writes the datasheet's electrical table and plots from one sign-off run."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
CONFIGS = {"wilrom": "signoff/wilrom.toml", "rom_column": "signoff/rom_column.toml"}
HEADER = ["row", "where", "value", "unit", "netlist"]

# command benches that simulate no deck
COMMAND_SOURCES = {"model": "model", "logic": "RTL (Icarus)", "flow": "routed netlist"}

COLUMN_IN_DECK = re.compile(r"^\s*(x\S*\s.*\b(rom_core|rom_column)\s*$|\.include\s+\S*rom_core\.spice)", re.I | re.M)


class DatasheetError(RuntimeError):
    pass


# configuration

def load_config(path, root=ROOT):
    """Spec rows (included files first) and benches of one configuration."""
    path = root / path
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    rows, benches, drawn = [], {}, set()
    if "include" in config:
        rows, benches, drawn = load_config(config["include"], root)
    rows = rows + config.get("spec", [])
    benches = benches | {bench["name"]: bench for bench in config.get("bench", [])}
    library = config.get("library", {})
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn.add(cell["name"])
        else:
            drawn.discard(cell["name"])
    return rows, benches, drawn


def expected_corners(row):
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return ["tt"]
    return list(CORNERS)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    statistic = row.get("statistic", "worst")
    if statistic != "worst":
        text += f" ({statistic} of {row['samples']})"
    return text + " (stretch)" * bool(row.get("stretch"))


def source_of(row, benches, drawn, netlists, root=ROOT):
    """Model, schematic, extracted column or extracted layout, from the bench and the run's netlist column."""
    bench_name = row["figure"].split(".")[0]
    bench = benches.get(bench_name)
    if bench is None:
        raise DatasheetError(f"row {row['name']} reads bench {bench_name}, which no configuration lists")
    if "deck" not in bench:
        if bench_name not in COMMAND_SOURCES:
            raise DatasheetError(f"bench {bench_name} is a command of unknown source")
        return COMMAND_SOURCES[bench_name]
    if "layout" in netlists:
        return "extracted layout"
    deck = (root / bench["deck"]).read_text()
    if "rom_column" in drawn and COLUMN_IN_DECK.search(deck):
        return "extracted column"
    return "schematic"


# run

def read_values(path):
    """{row: [(corner, value, unit, netlist)]} from a run's spec/values.csv. A line that does not parse raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: '{text}' is not finite")
        corner = re.split(r"[\s,]", where.strip(), maxsplit=1)[0]
        if not name or not corner:
            raise DatasheetError(f"{path}:{number}: no row or no corner")
        values.setdefault(name, []).append((corner, value, unit, netlist))
    return values


def margin(row, value):
    """Distance inside the limit; the smallest is the worst."""
    found = []
    if row.get("min") is not None:
        found.append(value - row["min"])
    if row.get("max") is not None:
        found.append(row["max"] - value)
    return min(found)


def summarize(row, entries):
    """Least, typical (worst at tt) and greatest value of a row, and the corners that gave no value."""
    corners = expected_corners(row)
    numbers = [value for corner, value, _, _ in entries if corner in corners]
    strange = sorted({corner for corner, _, _, _ in entries if corner not in corners})
    if strange:
        raise DatasheetError(f"row {row['name']} has values at {', '.join(strange)}, outside its corners")
    typical = [value for corner, value, _, _ in entries if corner == "tt"]
    return {
        "min": min(numbers) if numbers else None,
        "typ": min(typical, key=lambda value: margin(row, value)) if typical else None,
        "max": max(numbers) if numbers else None,
        "missing": [corner for corner in corners if corner not in {entry[0] for entry in entries}],
        "netlists": sorted({entry[3] for entry in entries}),
    }


def report_statuses(path):
    """{row: status words} from a run's report.json spec check."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    report = json.loads(path.read_text())
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise DatasheetError(f"{path} has no spec check")
    words = {"pass": "met", "fail": "not met", "error": "error", "n/a": "not applicable"}
    statuses = {}
    for item in spec.get("items", []):
        name = item["name"]
        if name.endswith("/schematic"):
            base = name.removesuffix("/schematic")
            statuses.setdefault(base, "not in the report")
            statuses[base] += ", within the limit" if item["status"] == "pass" else ", outside the limit"
            continue
        statuses[name] = "open (signoff/pending)" if item.get("pending") else words.get(item["status"], item["status"])
    return report, statuses


def number(value):
    if value is None:
        return "missing"
    return f"{value:.4g}"


def within(row, entries):
    return all(margin(row, value) >= 0 for _, value, _, _ in entries)


def table_rows(run, extras=()):
    """Lines of the table, for every row of both configurations. A row that the run lacks is taken from the
    first of the extra signoff sim folders (wilrom rows only) that holds it."""
    lines = []
    for config_name, config_path in CONFIGS.items():
        rows, benches, drawn = load_config(config_path)
        values = read_values(Path(run.folder) / config_name / "spec" / "values.csv")
        _, statuses = report_statuses(Path(run.folder) / config_name / "report.json")
        known = {row["name"] for row in rows}
        if unknown := sorted(set(values) - known):
            raise DatasheetError(f"{config_name}: values.csv holds rows that no configuration lists: {', '.join(unknown)}")
        extra_values = [(extra, read_values(Path(extra.folder) / "spec" / "values.csv"))
                        for extra in extras] if config_name == "wilrom" else []
        for row in rows:
            entries, source_run, status = values.get(row["name"], []), run, statuses.get(row["name"])
            if not entries:
                for extra, found_values in extra_values:
                    if found_values.get(row["name"]):
                        entries, source_run = found_values[row["name"]], extra
                        status = "within the limit" if within(row, entries) else "outside the limit"
                        status += " (signoff sim, not judged)"
                        break
            if status is None and entries and row.get("stretch"):
                status = "stretch, met" if within(row, entries) else "stretch, missed"
            elif status is None:
                status = "not in the report" if entries else "not in the run"
            # a row of a part not built yet has no bench; the run must hold it open in signoff/pending
            bench_name = row["figure"].split(".")[0]
            unbuilt = bench_name not in benches and not entries
            if unbuilt and status != "open (signoff/pending)":
                raise DatasheetError(f"row {row['name']} reads bench {bench_name}, which no "
                                     "configuration lists, and the run does not hold it open")
            found = summarize(row, entries)
            units = {entry[2] for entry in entries}
            if len(units) > 1 or (units and units != {row.get("unit", "")}):
                raise DatasheetError(f"row {row['name']}: unit {sorted(units)} in the run, {row.get('unit', '')!r} in the configuration")
            notes = []
            if found["missing"] and len(found["missing"]) < len(expected_corners(row)):
                notes.append("no value at " + ", ".join(found["missing"]))
            elif found["missing"]:
                notes.append("no value in the run")
            if len(expected_corners(row)) < len(CORNERS):
                notes.append("at " + ", ".join(expected_corners(row)) + " only")
            lines.append([
                row.get("about", row["name"]),
                row["name"],
                limit_text(row),
                number(found["min"]),
                number(found["typ"]) if "tt" in expected_corners(row) else "not at tt",
                number(found["max"]),
                row.get("unit", ""),
                "not built yet (no bench)" if unbuilt else source_of(row, benches, drawn, found["netlists"]),
                source_run.commit[:7] if entries else "",
                status,
                "; ".join(notes),
            ])
    return lines


def write_list_table(path, title, header, widths, lines):
    out = [f".. Generated by tools/datasheet.py from {header}. Do not edit by hand.", ""]
    out += [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for line in lines:
        out.append("   * - " + (line[0] or " "))
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    Path(path).write_text("\n".join(out) + "\n")


def write_table(run, extras, path, run_text):
    lines = table_rows(run, extras)
    titles = ["Parameter", "Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Source", "Run", "Status", "Note"]
    write_list_table(path, f"Electrical characteristics, {run_text}", run_text, "26 12 10 6 6 6 5 9 7 10 12",
                     [titles, *lines])
    return lines


# run folders

# figures that no row judges, read from the run logs: (bench, figure, corners, unit, description, source)
RUN_FIGURES = [
    ("read_checkerboard", "supply_current_ua", CORNERS, "uA",
     "Active current of VDDA and VDDD, checkerboard read", "extracted column"),
    ("sleep", "boundary_current_na", ["ff_hot"], "nA",
     "VDDD current of the boundary standard cells, EN low", "extracted column"),
    ("model", "ibias_shunt_pct", CORNERS, "%",
     "Share of IBIAS taken by the bench source's 100 Mohm shunt", "schematic"),
    ("model", "cell_na", CORNERS, "nA", "Cell current at the wordline level", "schematic"),
    ("model", "margin_trip", CORNERS, "",
     "Margin read trip point, fraction of a nominal cell's current", "model"),
    ("model", "nominal_flag_log10", CORNERS, "",
     "Margin read flagging a nominal cell on a part, log10 of the probability", "model"),
    ("flow", "power_uw", ["tt"], "uW",
     "Sequencer total power at 1 MHz, library corner ff_n40C_1v95", "routed netlist"),
]


def figures_of(log_path, names):
    """{name: float} from the 'name = number' lines of a run log; a missing or garbled one raises."""
    import run_model

    path = Path(log_path)
    if not path.is_file():
        raise DatasheetError(f"no run log {path}")
    try:
        return run_model.parse_figures(path.read_text(errors="replace"), names, str(path))
    except run_model.BenchError as error:
        raise DatasheetError(str(error)) from None


def log_of(spec, bench, corner):
    """The run log of a deck (run.log) or of a command (command.log), or None."""
    folder = Path(spec) / bench / corner
    return next((folder / name for name in ("run.log", "command.log") if (folder / name).is_file()), None)


class Run:
    def __init__(self, folder, commit, spec, label):
        self.folder, self.commit, self.spec, self.label = Path(folder), commit, Path(spec), label


def run_figure(runs, bench, name, corner):
    """(value, run) of a figure from the first run log that holds it, or (None, None)."""
    for run in runs:
        path = log_of(run.spec, bench, corner)
        if path is None:
            continue
        try:
            return figures_of(path, [name])[name], run
        except DatasheetError as error:
            if "no line" not in str(error):
                raise
    return None, None


def write_figures(runs, path, run_text):
    lines = []
    for bench, name, corners, unit, about, source in RUN_FIGURES:
        found = {corner: run_figure(runs, bench, name, corner) for corner in corners}
        numbers = [value for value, _ in found.values() if value is not None]
        missing = [corner for corner, (value, _) in found.items() if value is None]
        commits = sorted({run.commit[:7] for _, run in found.values() if run is not None})
        notes = []
        if missing and len(missing) < len(corners):
            notes.append("no value at " + ", ".join(missing))
        elif missing:
            notes.append("no value in the runs")
        if len(corners) < len(CORNERS):
            notes.append("at " + ", ".join(corners) + " only")
        lines.append([about, f"{bench}.{name}", number(min(numbers) if numbers else None), number(found["tt"][0]) if "tt" in found else "not at tt",
                      number(max(numbers) if numbers else None), unit, source, ", ".join(commits), "; ".join(notes)])
    titles = ["Parameter", "Figure", "Min", "Typ (tt)", "Max", "Unit", "Source", "Run", "Note"]
    write_list_table(path, "Further figures, read from the run logs", run_text, "32 18 6 6 6 5 10 7 10", [titles, *lines])
    return lines


def read_raw(path):
    """{name: array} from an ngspice binary raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no waveform file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DatasheetError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")
    if "complex" in header.lower().split("flags:")[1].splitlines()[0]:
        raise DatasheetError(f"{path} holds complex data")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)[:variables]
    if len(names) != variables:
        raise DatasheetError(f"{path}: {len(names)} variable names for {variables} variables")
    array = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if array.size < variables * points:
        raise DatasheetError(f"{path}: {array.size} numbers for {points} points of {variables} variables")
    array = array[:variables * points].reshape(points, variables)
    return {name.lower(): array[:, index] for index, name in enumerate(names)}


# plots

def save(figure, path):
    figure.savefig(path, dpi=90, metadata={"Software": None})
    size = Path(path).stat().st_size
    if size > 100_000:
        raise DatasheetError(f"{path} is {size} bytes, above 100 kB")
    return size


def plot_differential(run, run_text, path):
    series = []
    for config_name, row_name, label in (("wilrom", "bitline_differential", "sense bench"),
                                         ("rom_column", "column_differential", "column bench")):
        rows, _, _ = load_config(CONFIGS[config_name])
        row = next(row for row in rows if row["name"] == row_name)
        entries = read_values(Path(run) / config_name / "spec" / "values.csv").get(row_name, [])
        worst = {}
        for corner, value, _, _ in entries:
            worst[corner] = min(worst.get(corner, value), value)
        series.append((label, worst, row["min"]))

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    positions = np.arange(len(CORNERS))
    for offset, (label, worst, _) in zip((-0.18, 0.18), series):
        heights = [worst.get(corner, np.nan) for corner in CORNERS]
        axes.bar(positions + offset, heights, width=0.34, label=label)
        for place, height in zip(positions + offset, heights):
            if np.isnan(height):
                axes.text(place, 5, "no value", rotation=90, ha="center", va="bottom", fontsize=8)
            else:
                axes.text(place, height + 2, f"{height:.0f}", ha="center", va="bottom", fontsize=7)
    axes.axhline(series[0][2], color="black", linestyle="--", linewidth=1, label=f"limit, {series[0][2]:g} mV")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("differential at the sense edge (mV)")
    axes.set_ylim(0, 1.25 * max(max(worst.values(), default=0) for _, worst, _ in series) + 10)
    axes.legend(fontsize=7, loc="upper left", ncol=3)
    axes.set_title(f"Bitline differential over corners, extracted column\n{run_text}", fontsize=9)
    figure.tight_layout()
    size = save(figure, path)
    plt.close(figure)
    return size


def plot_margin_trip(runs, path):
    import wilrom_model as model

    names = ["cell_na", "reference_na", "margin_na", "bitline_ff", "eval_ns", "offset_mv", "margin_trip"]
    holder = next((run for run in runs if all(log_of(run.spec, "model", corner) for corner in CORNERS)), None)
    if holder is None:
        raise DatasheetError("no run holds the model bench at all five corners")
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    strength = np.linspace(0.3, 1.2, 200)
    for corner in CORNERS:
        found = figures_of(log_of(holder.spec, "model", corner), names)
        cell, reference, margin_current = (found[name] * 1e-9 for name in ("cell_na", "reference_na", "margin_na"))
        eval_time, bitline_cap, offset = found["eval_ns"] * 1e-9, found["bitline_ff"] * 1e-15, found["offset_mv"] * 1e-3
        trip = model.margin_trip(cell, reference, margin_current, eval_time, bitline_cap, offset)
        if abs(trip - found["margin_trip"]) > 1e-3 * max(1.0, abs(trip)):
            raise DatasheetError(f"model at {corner}: margin trip {trip:.4f} from the figures, {found['margin_trip']:.4f} printed")
        volts = [model.differential(level * cell, reference + margin_current, eval_time, bitline_cap) for level in strength]
        threshold = 3 * offset * 1e3
        line, = axes.plot(strength, np.array(volts) * 1e3, linewidth=1.2,
                          label=f"{corner}, trip {trip:.3f}, 3 sigma offset {threshold:.1f} mV")
        axes.axhline(threshold, color=line.get_color(), linestyle="--", linewidth=0.8)
        axes.plot([trip], [threshold], "o", color=line.get_color(), markersize=4)
    axes.axhline(0, color="grey", linewidth=0.6)
    for level, text in ((0.5, "half-width cell"), (1.0, "nominal cell")):
        axes.axvline(level, color="grey", linestyle=":", linewidth=1)
        axes.text(level + 0.01, axes.get_ylim()[0] * 0.9, text, fontsize=7, color="grey")
    axes.set_xlabel("cell strength, fraction of a nominal cell's current")
    axes.set_ylabel("margin read differential (mV)")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Margin read trip point, model bench at five corners\n{holder.label}", fontsize=9)
    figure.tight_layout()
    size = save(figure, path)
    plt.close(figure)
    return size


def plot_sense(raw_path, bench_text, path):
    waves = read_raw(raw_path)
    time = waves["time"] * 1e6
    window = (time >= 3.9) & (time <= 6.1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[4, 1])
    for name, label, style, color in (("v(blone)", "BL, column of 1s", "-", "tab:blue"),
                                      ("v(rblone)", "RBL, column of 1s", "--", "tab:blue"),
                                      ("v(blzero)", "BL, column of 0s", "-", "tab:orange"),
                                      ("v(rblzero)", "RBL, column of 0s", "--", "tab:orange")):
        if name not in waves:
            raise DatasheetError(f"{raw_path} has no {name}")
        upper.plot(time[window], waves[name][window], style, color=color, linewidth=1, label=label)
    for edge in (5.0, 6.0):
        upper.axvline(edge, color="black", linestyle=":", linewidth=1)
        lower.axvline(edge, color="black", linestyle=":", linewidth=1)
    upper.text(5.0, upper.get_ylim()[1], " sense edge, row 0", fontsize=7, va="top")
    upper.text(6.0, upper.get_ylim()[1], " row 1", fontsize=7, va="top")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="lower left", ncol=2)
    lower.plot(time[window], waves["v(clk)"][window], color="black", linewidth=0.8)
    lower.set_ylabel("CLK (V)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"Bitline pairs of two extracted columns at the sense edges of rows 0 and 1, tt\n{bench_text}", fontsize=9)
    figure.tight_layout()
    size = save(figure, path)
    plt.close(figure)
    return size


def rising_crossings(time, signal, level):
    """Times at which signal rises through level, by linear interpolation between samples."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def plot_wake(raw_path, bench_text, path):
    waves = read_raw(raw_path)
    for name in ("i(vdda_source)", "i(vddd_source)", "v(en_pad)"):
        if name not in waves:
            raise DatasheetError(f"{raw_path} has no {name}")
    time = waves["time"]

    # the step is uneven, so average over each 1 us clock period by integration
    edges = np.arange(0.0, time[-1] + 1e-12, 1e-6)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (waves["i(vdda_source)"][1:] + waves["i(vdda_source)"][:-1]))])
    average = -np.diff(np.interp(edges, time, charge)) / 1e-6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True, height_ratios=[4, 1])
    upper.plot(time * 1e6, -waves["i(vdda_source)"] * 1e6, color="tab:blue", linewidth=0.4, alpha=0.5, label="VDDA, instantaneous")
    upper.step(edges[1:] * 1e6, average * 1e6, where="pre", color="tab:blue", linewidth=1.5, label="VDDA, average over each CLK period")
    upper.set_ylim(-2, 3 * max(average.max() * 1e6, 1))
    upper.set_ylabel("supply current (uA)")
    upper.legend(fontsize=7, loc="upper right")
    lower.plot(time * 1e6, waves["v(en_pad)"], color="black", linewidth=0.8)
    lower.set_ylabel("EN (V)")
    lower.set_xlabel("time (us)")
    rises = rising_crossings(time, waves["v(en_pad)"], 0.5 * waves["v(en_pad)"].max())
    if len(rises) == 0:
        raise DatasheetError(f"{raw_path}: EN never rises")
    at = ", ".join(f"{rise * 1e6:.2f}" for rise in rises)
    upper.set_title(f"VDDA current over {len(rises)} wakes (EN high at {at} us), tt\n{bench_text}", fontsize=9)
    figure.tight_layout()
    size = save(figure, path)
    plt.close(figure)
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="build/signoff folder of one sign-off run, holding wilrom/ and rom_column/")
    parser.add_argument("--commit", help="commit of that run, when its report.json does not hold it")
    parser.add_argument("--extra", action="append", default=[], metavar="FOLDER=COMMIT",
                        help="a signoff sim folder of wilrom benches that the run lacks, and its commit")
    parser.add_argument("--waveforms", help="signoff sim folder of the datasheet benches (signoff/records/datasheet.toml)")
    parser.add_argument("--waveform-commit", help="commit that the datasheet benches ran on")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    folder = Path(args.run)
    report_path = folder / "wilrom" / "report.json"
    report = json.loads(report_path.read_text()) if report_path.is_file() else {}
    commit = args.commit or report.get("commit")
    if not commit:
        raise DatasheetError("the run's commit is neither given nor in its report.json")
    run_text = f"the sign-off run of commit {commit[:7]}"
    run = Run(folder, commit, folder / "wilrom" / "spec", run_text)
    extras = []
    for text in args.extra:
        if "=" not in text:
            raise DatasheetError(f"--extra takes FOLDER=COMMIT, not {text}")
        extra_folder, extra_commit = text.rsplit("=", 1)
        if not (Path(extra_folder) / "spec" / "values.csv").is_file():
            raise DatasheetError(f"no values file in {extra_folder}/spec")
        extras.append(Run(extra_folder, extra_commit, Path(extra_folder) / "spec", f"signoff sim at commit {extra_commit[:7]}"))
    header = run_text + "".join(f", with {label}" for label in dict.fromkeys(extra.label for extra in extras))
    doc = Path(args.doc)

    lines = write_table(run, extras, doc / "datasheet_table.rst", header)
    print(f"{doc / 'datasheet_table.rst'}: {len(lines)} rows from {header}")
    lines = write_figures([run, *extras], doc / "datasheet_figures.rst", header)
    print(f"{doc / 'datasheet_figures.rst'}: {len(lines)} figures")
    made = {
        "datasheet_differential.png": plot_differential(run.folder, run_text, doc / "datasheet_differential.png"),
        "datasheet_margin_trip.png": plot_margin_trip([run, *extras], doc / "datasheet_margin_trip.png"),
    }
    if args.waveforms:
        if not args.waveform_commit:
            raise DatasheetError("--waveforms needs --waveform-commit")
        waves = Path(args.waveforms) / "spec"
        made["datasheet_sense.png"] = plot_sense(waves / "datasheet_column" / "tt" / "column.raw",
                                                 f"bench datasheet_column, signoff sim at commit {args.waveform_commit[:7]}",
                                                 doc / "datasheet_sense.png")
        made["datasheet_wake.png"] = plot_wake(waves / "datasheet_wake" / "tt" / "wake.raw",
                                               f"bench datasheet_wake, signoff sim at commit {args.waveform_commit[:7]}",
                                               doc / "datasheet_wake.png")
    for name, size in made.items():
        print(f"{doc / name}: {size} bytes")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
