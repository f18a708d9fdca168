#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py    OpenROAD flow of sar_ctrl, its figures and netlist check
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

from logic_bench import MODEL, RTL, BenchError, run, verilator_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join("ihp-sg13g2", "sar_ctrl", "base")

CORNERS = ("slow", "fast")

# Power is taken at the fast corner (1.32 V), where switching costs most, with
# the timer's default activity on the inputs.
POWER_CORNER = "fast"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------
# Each corner is timed in its own OpenROAD session (flow/corner_sta.tcl) with
# only that corner's Liberty loaded, on 6_final.odb with the flow's extracted
# SPEF and constraint.sdc read again, derates included. Its summary sits at the
# end of the report, after a line "=== summary".
SUMMARY_LINE = re.compile(r"^(worst slack|tns) (max|min) (\S+)$")


def read_corner(text, where):
    """(setup, hold) worst slack in ns from one corner's report."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "=== summary"]
    if len(starts) != 1:
        raise ReportError(f"{where}: expected one summary section, found {len(starts)}")

    found = {}
    for line in lines[starts[0] + 1:]:
        line = line.strip()
        if not line:
            continue
        match = SUMMARY_LINE.match(line)
        if not match:
            raise ReportError(f"{where}: unreadable summary line '{line}'")
        key = (match.group(1), match.group(2))
        if key in found:
            raise ReportError(f"{where}: '{key[0]} {key[1]}' appears twice")
        found[key] = number(match.group(3), where)

    slacks = []
    for side in ("max", "min"):
        if ("worst slack", side) not in found:
            raise ReportError(f"{where}: no 'worst slack {side}' line")
        slacks.append(found[("worst slack", side)])
    return tuple(slacks)


def worst_of(corners):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if set(corners) != set(CORNERS):
        raise ReportError(f"corners {sorted(corners)} instead of {list(CORNERS)}")
    setup = min(value[0] for value in corners.values())
    hold = min(value[1] for value in corners.values())
    return setup, hold


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def read_route_violations(text, where):
    """Violation count after the last detailed routing iteration."""
    counts = []
    for line in text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match or not match.group(1).isdigit():
            raise ReportError(f"{where}: unreadable line '{line.strip()}'")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{where}: no violation count from detailed routing")
    if ROUTE_DONE not in text:
        raise ReportError(f"{where}: detailed routing did not complete")
    return counts[-1]


# ------------------------------------------------------------------------------
# Cells, area and power
# ------------------------------------------------------------------------------
CELL_ROW = re.compile(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$")
CORE_AREA = re.compile(rf"\[INFO IFP-0102\] Core area:\s+({NUMBER}) um\^2\s*$")
POWER_ROW = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")


def read_cell_count(text, where):
    """Standard cells in the final report's cell type table, fill cells left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise ReportError(f"{where}: expected one cell type report, found {len(starts)}")

    counts = {}
    for line in lines[starts[0] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            raise ReportError(f"{where}: unreadable cell type row '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
        if match.group(1) == "Total":
            break
    else:
        raise ReportError(f"{where}: the cell type report has no total")

    total = counts.pop("Total")
    if sum(counts.values()) != total:
        raise ReportError(f"{where}: cell type rows add up to {sum(counts.values())}, not {total}")
    return total - counts.get("Fill cell", 0)


def read_core_area(text, where):
    """Core area in um^2 from the floorplan log."""
    areas = [CORE_AREA.search(line) for line in text.splitlines() if "IFP-0102" in line]
    if len(areas) != 1 or areas[0] is None:
        raise ReportError(f"{where}: expected one readable core area line, found {len(areas)}")
    return number(areas[0].group(1), where)


def read_power(text, corner, where):
    """Total power in uW of one corner from the flow's power report."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.fullmatch(r"\S+ report_power", line.strip())]
    if len(starts) != 1:
        raise ReportError(f"{where}: expected one report_power section, found {len(starts)}")

    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        section.append(line)

    tables = [index for index, line in enumerate(section) if line.strip() == f"Corner: {corner}"]
    if len(tables) != 1:
        raise ReportError(f"{where}: expected one power table for corner {corner}, found {len(tables)}")

    for line in section[tables[0] + 1:]:
        if line.startswith("Corner:"):
            break
        if line.startswith("Total"):
            match = POWER_ROW.match(line)
            if not match:
                raise ReportError(f"{where}: unreadable power total '{line.strip()}'")
            return number(match.group(4), where) * 1e6
    raise ReportError(f"{where}: the power table of corner {corner} has no total")


# ------------------------------------------------------------------------------
# Synthesized netlist against the RTL
# ------------------------------------------------------------------------------
# tb/calibration_tb.sv runs two calibrations, each followed by a ramp of codes,
# through the model with the controller's ports alone. It runs once on the RTL
# in Verilator, the simulator of the cosim library, and once on the netlist
# that the flow's synthesis writes, with cells built by Yosys from their
# Liberty functions. Both take the logic bench's draw, and every calibration
# and ramp line must agree.
NETLIST = "1_2_yosys.v"
CELL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
BENCH = "tb/calibration_tb.sv"

CALIBRATION_LINE = re.compile(r"^calibration (\d+): CAL_DONE ([01]), CAL_FAIL ([01]), (\d+) conversions$")
RAMP_LINE = re.compile(r"^ramp (\d+) level (\d+): code (\d+)$")
COUNT_LINE = re.compile(r"^(calibrations|cal_failures) = (\d+)$")
RAMP_LEVELS = 64


def read_transcript(text, where):
    """The calibration and ramp lines of a calibration_tb run, and per
    calibration (done, failed, conversions)."""
    lines, calibrations, counts = [], [], {}
    for line in text.splitlines():
        line = line.strip()
        calibration = CALIBRATION_LINE.match(line)
        if calibration:
            if int(calibration.group(1)) != len(calibrations) + 1:
                raise ReportError(f"{where}: calibration {calibration.group(1)} out of order")
            calibrations.append((calibration.group(2) == "1", calibration.group(3) == "1",
                                 int(calibration.group(4))))
            lines.append(line)
        elif RAMP_LINE.match(line):
            lines.append(line)
        elif COUNT_LINE.match(line):
            name, value = COUNT_LINE.match(line).groups()
            if name in counts:
                raise ReportError(f"{where}: '{name}' appears twice")
            counts[name] = int(value)
        elif line.startswith(("calibration", "ramp", "cal_failures")):
            raise ReportError(f"{where}: unreadable line '{line}'")

    if set(counts) != {"calibrations", "cal_failures"}:
        raise ReportError(f"{where}: no summary of calibrations and failures")
    if not calibrations or counts["calibrations"] != len(calibrations):
        raise ReportError(f"{where}: {len(calibrations)} calibration lines for {counts['calibrations']} calibrations")
    if len(lines) != len(calibrations) * (1 + RAMP_LEVELS):
        raise ReportError(f"{where}: {len(lines) - len(calibrations)} ramp lines, "
                          f"expected {len(calibrations) * RAMP_LEVELS}")
    failed = sum(1 for done, fail, _ in calibrations if fail or not done)
    if counts["cal_failures"] != failed:
        raise ReportError(f"{where}: cal_failures = {counts['cal_failures']}, but {failed} calibrations failed")
    return lines, calibrations


def differences(reference, other):
    """Lines of other that differ from reference, position by position, with
    every line that only one of them has."""
    return sum(1 for a, b in zip(reference, other) if a != b) + abs(len(reference) - len(other))


def calibration_run(folder, name, controller):
    """Builds and runs calibration_tb around the given controller sources."""
    sources = [os.path.join(ROOT, path) for path in MODEL + [BENCH]] + controller
    text = verilator_bench("calibration_tb", sources, folder, f"obj_{name}", f"{name}.log")
    return read_transcript(text, os.path.join(folder, f"{name}.log"))


def netlist_figures(work):
    netlist = os.path.join(work, "results", DESIGN, NETLIST)
    liberty = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2", "lib", CELL_LIBERTY)
    for path in (netlist, liberty):
        if not os.path.isfile(path):
            raise ReportError(f"{path}: missing")
    folder = os.path.join(work, "netlist_check")
    os.makedirs(folder, exist_ok=True)

    # Cells without a function (the clock gates) are left out, so a netlist
    # that used one would not build.
    cells = os.path.join(folder, "cells.v")
    run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {liberty}; write_verilog -noattr {cells}"],
        folder, "cells.log")

    rtl_lines, rtl = calibration_run(folder, "rtl", [os.path.join(ROOT, path) for path in RTL])
    netlist_lines, built = calibration_run(folder, "netlist", [cells, netlist])
    return [
        ("rtl_cal_failures", str(sum(1 for done, fail, _ in rtl if fail or not done))),
        ("netlist_cal_failures", str(sum(1 for done, fail, _ in built if fail or not done))),
        ("netlist_cal_conversions", str(max(conversions for _, _, conversions in built))),
        ("netlist_differences", str(differences(rtl_lines, netlist_lines))),
    ]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def read_file(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def figures(work):
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)

    corners = {}
    for corner in CORNERS:
        path = os.path.join(reports, f"corner_{corner}.rpt")
        corners[corner] = read_corner(read_file(path), path)
    setup, hold = worst_of(corners)

    route = os.path.join(logs, "5_2_route.log")
    final = os.path.join(logs, "6_report.log")
    floorplan = os.path.join(logs, "2_1_floorplan.log")
    power = os.path.join(reports, "6_finish.rpt")

    return [
        ("setup_slack_ns", f"{setup:.4f}"),
        ("hold_slack_ns", f"{hold:.4f}"),
        ("route_violations", str(read_route_violations(read_file(route), route))),
        ("cell_count", str(read_cell_count(read_file(final), final))),
        ("core_area_um2", f"{read_core_area(read_file(floorplan), floorplan):.1f}"),
        ("logic_power_uw", f"{read_power(read_file(power), POWER_CORNER, power):.2f}"),
    ]


def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow of sar_ctrl and print its figures.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    work = args.out or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow_bench: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    work = os.path.abspath(work)

    start = time.monotonic()
    result = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work], cwd=ROOT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        print(f"flow_bench: the flow failed (exit {result.returncode})", file=sys.stderr)
        return 1

    try:
        values = figures(work) + netlist_figures(work)
    except (ReportError, BenchError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    values += [("flow_wall_s", f"{wall:.0f}"), ("flow_cpu_s", f"{usage.ru_utime + usage.ru_stime:.0f}")]
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
