import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "wilrom_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")

# power is taken at the fast corner (ff_n40C_1v95), the highest supply the flow loads
POWER_CORNER = "fast"


class FigureError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{what}: '{text}' is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: {error}") from None
    if key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{path}: {key} is '{value}', not a number")
    return number(str(value), key)


def corner_slack(text):
    slack = {"setup": {}, "hold": {}}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in slack:
            raise FigureError(f"corner slack: can't read '{line}'")
        corner, check, value = words
        slack[check][corner] = number(value, f"{check} slack at {corner}")
    for check, corners in slack.items():
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise FigureError(f"corner slack: no {check} slack at {', '.join(missing)}")
    return slack


def worst(values):
    return min(values)


def derate_percent(sdc):
    factors = {"-early": set(), "-late": set()}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [word for word in words if word in factors]
        if len(sides) != 1:
            raise FigureError(f"derate: can't read '{line.strip()}'")
        factors[sides[0]].add(number(words[-1], "derate"))
    for side, values in factors.items():
        if len(values) != 1:
            raise FigureError(f"derate: {side} is set {len(values)} ways, not once")
    early = 1.0 - factors["-early"].pop()
    late = factors["-late"].pop() - 1.0
    if not math.isclose(early, late, abs_tol=1e-6):
        raise FigureError(f"derate: early {early:.4f} and late {late:.4f} differ")
    return round(late * 100, 3)


def total_power(report, corner):
    # the power section holds one report_power table after each 'Corner: NAME' line
    section = re.search(r"^\S+ report_power\n-+\n(.*?)(?=^=+$|\Z)", report, flags=re.MULTILINE | re.DOTALL)
    if not section:
        raise FigureError("power: no report_power section")
    parts = re.split(r"^Corner: (\S+)\s*$", section.group(1), flags=re.MULTILINE)
    tables = dict(zip(parts[1::2], parts[2::2]))
    if corner not in tables:
        raise FigureError(f"power: no table at the {corner} corner")
    for line in tables[corner].splitlines():
        words = line.split()
        if words and words[0] == "Total":
            if len(words) < 5:
                raise FigureError(f"power: can't read '{line.strip()}'")
            return number(words[4], "total power")
    raise FigureError(f"power: no total at the {corner} corner")


def cell_counts(netlist):
    """{cell type: instances} of the final Verilog netlist."""
    counts = {}
    for match in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", netlist, flags=re.MULTILINE):
        counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    if not counts:
        raise FigureError("final netlist: no standard cell instance")
    return counts


def count_of(counts, pattern):
    return sum(number for cell, number in counts.items() if re.fullmatch(pattern, cell))


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    slack = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    setup = worst(slack["setup"].values())
    hold = worst(slack["hold"].values())

    # the corner figures and the flow's own worst slack come from the same session and must agree
    final = logs / "6_report.json"
    for check, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(final, f"finish__timing__{check}__ws")
        if not math.isclose(value, flow_value, abs_tol=1e-3):
            raise FigureError(f"{check} slack: corners give {value}, the flow's metric {flow_value}")

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FigureError(f"route violations: {violations} is not a count")

    counts = cell_counts(read_text(results / "6_final.v"))
    prefix = "sky130_fd_sc_hd__"
    for cell, number in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        print(f"flow: {number} {cell[len(prefix):]}", file=sys.stderr)

    return {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "route_violations": f"{int(violations)}",
        "derate_percent": f"{derate_percent(read_text(results / '6_final.sdc')):g}",
        "power_uw": f"{total_power(read_text(reports / '6_finish.rpt'), POWER_CORNER) * 1e6:.3g}",
        "cells": f"{sum(counts.values())}",
        "flops": str(count_of(counts, prefix + r"df\w+")),
        "latches": str(count_of(counts, prefix + r"dl(x|r)\w+")),
        "clock_buffers": str(count_of(counts, prefix + r"clk(buf|inv)_\d+")),
        "delay_buffers": str(count_of(counts, prefix + r"(dlygate|clkdlybuf|dlymetal)\w+")),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
