#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# converter_bench.py    Converter bench as two parallel transients
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys

from codes import CodeError, fail, read_codes
from converter_codes import DC_CODES, FINE, figures
import model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# deck, codes taken from its run (first and count)
PARTS = [
    ("converter_dc", 0, len(DC_CODES)),
    ("converter_ramp", 1, len(FINE)),
]

VALUE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|failed to load|"
                     r"cannot open shared library", re.IGNORECASE)


def compose(deck, header, netlist):
    """The part's deck behind the corner's header and cells, title line dropped."""
    body = "".join(model_bench.expand(deck)[1:])
    return f"* {os.path.basename(deck)}\n.include {header}\n.include {netlist}\n{body}"


def read_values(log):
    """Figures printed as name = number, and the first simulator failure."""
    values = {}
    with open(log) as handle:
        for line in handle:
            if FAILURE.search(line):
                raise CodeError(f"{log}: {line.strip()}")
            match = VALUE.match(line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    return values


def require(values, name, log):
    if name not in values:
        raise CodeError(f"{log}: no value for {name}")
    return values[name]


def combine(parts):
    """Figures from the runs' values and codes, in the order of PARTS."""
    (dc_values, dc_codes), (ramp_values, ramp_codes) = parts
    codes = []
    for (_, first, count), part_codes in zip(PARTS, (dc_codes, ramp_codes)):
        if len(part_codes) < first + count:
            raise CodeError(f"{len(part_codes)} codes from a part that needs {first + count}")
        codes += part_codes[first:first + count]
    values, dc, ramp = figures(codes)
    values["first_valid_frame"] = dc_values["first_valid_frame"]
    values["top_min_v"] = min(dc_values["top_min_v"], ramp_values["top_min_v"])
    values["test_entry_top_min_v"] = ramp_values["test_entry_top_min_v"]
    return values, dc, ramp


def model_difference(header, netlist, folder, transistor_codes):
    """Worst difference between the model's codes and the transistors' on
    the eight DC levels, with the model's parameters from block runs at the
    same corner."""
    vref = model_bench.header_value(header, r"^\.param\s+vref\s*=\s*([-+0-9.eE]+)", "vref")
    lsb = 2 * vref / 1024
    levels = [(code - 511.5) * lsb for code in DC_CODES]
    parameters = model_bench.block_parameters(header, netlist, os.path.join(folder, "blocks"))
    model_codes = model_bench.dc_codes(parameters, levels, os.path.join(folder, "model"))
    print("Model DC level codes: " + " ".join(str(code) for code in model_codes))
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        fail(f"{missing} is not set")

    # both parts at once, one thread each
    runs = []
    for name, _, _ in PARTS:
        work = os.path.join(folder, name)
        os.makedirs(work, exist_ok=True)
        deck = os.path.join(work, "run.sp")
        with open(deck, "w") as handle:
            handle.write(compose(os.path.join(ROOT, "benches", name + ".sp"), header, netlist))
        log = open(os.path.join(work, "run.log"), "w")
        runs.append((work, log, subprocess.Popen(["ngspice", "-b", deck], cwd=work,
                                                 stdout=log, stderr=subprocess.STDOUT)))

    parts = []
    try:
        for (work, log, process), (name, _, _) in zip(runs, PARTS):
            process.wait()
            log.close()
            if process.returncode != 0:
                raise CodeError(f"{name}: ngspice exited with {process.returncode}")
            values = read_values(log.name)
            for needed in (("first_valid_frame", "top_min_v") if name == "converter_dc"
                           else ("top_min_v", "test_entry_top_min_v")):
                require(values, needed, log.name)
            parts.append((values, read_codes(os.path.join(work, "codes.txt"))))
        values, dc, ramp = combine(parts)
    except CodeError as error:
        for _, _, process in runs:
            process.kill()
        fail(str(error))

    print("DC level codes: " + " ".join(str(code) for code in dc))
    print("Ramp codes: " + " ".join(str(code) for code in ramp))
    try:
        values["model_diff_lsb"] = model_difference(header, netlist, folder, dc)
    except (model_bench.BenchError, OSError) as error:
        fail(f"model: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    # CPU time of the block runs, both transients and the model, for the
    # bench time table
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
