#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py    Controller bench around the model, and reset test
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RTL = ["rtl/cal_solve_pkg.sv", "rtl/cal_engine.sv", "rtl/sar_ctrl.sv"]
MODEL = ["model/model_pkg.sv", "model/beta_ladder.sv", "model/bootstrap_switch.sv",
         "model/cdac.sv", "model/comparator.sv", "model/driver3.sv",
         "model/top_ground.sv", "model/virtrim_model.sv"]

# Typical block figures, fixed, because this bench judges the logic. The
# draw has no mismatch and +0.3 unit on the 128-unit capacitor.
PLUSARGS = ["+params=" + os.path.join(ROOT, "tests/cases/logic_params.txt"),
            "+mismatch=0", "+cap_error_index=8", "+cap_error_units=0.3", "+seed=1"]


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    """Run a command in folder with its output in log_name; its output."""
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")
    return text


def figure(text, name, where):
    """The one value printed as 'name = N' in text."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def model_sources():
    sources = [os.path.join(ROOT, path) for path in MODEL[:1] + RTL + MODEL[1:]]
    return sources + [os.path.join(ROOT, "tb/logic_tb.sv")]


def bench_failures(text, where):
    """Failures of the self-checking bench from its transcript."""
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    checks = figure(text, "checks", where)
    if checks < 10:
        raise BenchError(f"{where}: only {checks} checks ran")
    return figure(text, "failures", where)


def verilator_bench(top, sources, folder, objects, log_name):
    """Builds the bench top from sources in folder/objects with Verilator, and
    runs it with the logic bench's draw; the transcript."""
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", top, "-Mdir", objects, "-o", top] + sources,
        folder, f"{os.path.splitext(log_name)[0]}_build.log")
    return run([os.path.join(folder, objects, top)] + PLUSARGS, folder, log_name)


def model_bench(folder):
    """Failures of the self-checking bench in Verilator, built here from the sources."""
    text = verilator_bench("logic_tb", model_sources(), folder, "obj", "logic.log")
    return bench_failures(text, "logic.log")


def icarus_bench(folder):
    """Failures of the same bench in Icarus. The model's sources carry no
    timescale, and Icarus would give them 1 s, so the command file sets the
    bench's own."""
    with open(os.path.join(folder, "icarus.cmd"), "w") as handle:
        handle.write("+timescale+1ns/1ps\n")
    run(["iverilog", "-g2012", "-c", "icarus.cmd", "-s", "logic_tb", "-o", "logic.vvp"] + model_sources(),
        folder, "icarus_build.log")
    text = run(["vvp", "-n", "logic.vvp"] + PLUSARGS, folder, "icarus.log")
    return bench_failures(text, "icarus.log")


def reset_test(folder):
    """Outputs still unknown after reset in Icarus."""
    sources = [os.path.join(ROOT, "tb/reset_tb.sv")] + [os.path.join(ROOT, path) for path in RTL]
    run(["iverilog", "-g2012", "-o", "reset.vvp"] + sources, folder, "reset_build.log")
    text = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    for line in text.splitlines():
        if line.startswith("unknown output "):
            print(line)
    return figure(text, "unknown_outputs", "reset.log")


def main():
    parser = argparse.ArgumentParser(description="Run the controller's bench around the model.")
    parser.add_argument("--icarus", action="store_true",
                        help="run the bench in Icarus instead of Verilator and the reset test")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(2)
    os.makedirs(folder, exist_ok=True)
    try:
        if args.icarus:
            print(f"failures = {icarus_bench(folder)}")
            return
        failures = model_bench(folder)
        unknown = reset_test(folder)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)

    # an unknown output after reset fails the reset test, which counts once
    print(f"failures = {failures + (1 if unknown else 0)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
