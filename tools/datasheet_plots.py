#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py    Curves of the datasheet from named runs
# ------------------------------------------------------------------------------
"""Two steps, called by make datasheet-plots:

    datasheet_plots.py deck OUT.sp        the noise deck with six common modes
    datasheet_plots.py plot MODEL_RUN NOISE_RUN_PREFIX

MODEL_RUN is the run folder of the model bench at typical, NOISE_RUN_PREFIX
the common part of the noise sweep's run folders (one a corner)."""

import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt          # noqa: E402
import numpy as np                       # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_figures                     # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "Vmodel_tb")
DOC = os.path.join(ROOT, "doc")
CORNERS = ["slow_cold", "typical", "fast_hot"]
TAGS = ["0", "01", "02", "03", "04", "05"]
NOISE = re.compile(r"^noise_uv_cm(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    print(f"datasheet_plots: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Noise deck
# ------------------------------------------------------------------------------

def write_deck(out):
    """The comparator noise bench with six common modes instead of two."""
    with open(os.path.join(ROOT, "benches", "comparator_noise.sp")) as handle:
        text = handle.read()
    if text.count("foreach tag 0 05\n") != 1:
        fail("benches/comparator_noise.sp has no single 'foreach tag 0 05' line")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text.replace("foreach tag 0 05\n", "foreach tag " + " ".join(TAGS) + "\n"))


# ------------------------------------------------------------------------------
# Model curves
# ------------------------------------------------------------------------------

def raw_draw(model_run):
    """Draw 0 of the model run again, without calibration."""
    parameters = os.path.abspath(os.path.join(model_run, "draws", "parameters.txt"))
    if not os.path.isfile(parameters):
        fail(f"{parameters} is missing")
    folder = os.path.join(os.path.dirname(os.path.abspath(model_run)), "raw")
    os.makedirs(folder, exist_ok=True)
    command = [MODEL, f"+params={parameters}", f"+out={folder}", "+draws=1", "+seed=1",
               "+half_periods=20000000", "+calibrate=0"]
    with open(os.path.join(folder, "model.log"), "w") as log:
        if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
            fail(f"the raw model run failed, see {folder}/model.log")
    return model_figures.read_draw(os.path.join(folder, "draw_000.txt"))


def plot_linearity(raw, calibrated, out):
    codes = np.arange(1, 1023)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for record, label in ((raw, "before calibration"), (calibrated, "after calibration")):
        dnl = model_figures.dnl(record["histogram"])
        inl = np.cumsum(dnl)
        inl -= np.linspace(inl[0], inl[-1], inl.size)
        axes[0].plot(codes, dnl, lw=0.6, label=label)
        axes[1].plot(codes, inl, lw=0.8, label=label)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=8, loc="upper right")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_spectrum(calibrated, out):
    codes = np.asarray(calibrated["sine"], dtype=float)
    window = codes - codes.mean()
    power = np.abs(np.fft.rfft(window)) ** 2
    power_db = 10 * np.log10(power / power[calibrated["cycles"]] + 1e-30)
    bins = np.arange(power.size) / codes.size
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(bins[1:], power_db[1:], lw=0.6)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("power (dB to the signal)")
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Noise curve
# ------------------------------------------------------------------------------

def noise_points(log):
    points = {}
    with open(log) as handle:
        for line in handle:
            match = NOISE.match(line.strip())
            if match:
                points[int(match.group(1)) / 10] = float(match.group(2))
    if sorted(points) != sorted(int(tag) / 10 for tag in TAGS):
        fail(f"{log}: noise missing at some common modes ({sorted(points)})")
    return points


def plot_noise(prefix, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        log = os.path.join(f"{prefix}_{corner}", "spec", "noise_cm", corner, "run.log")
        if not os.path.isfile(log):
            fail(f"{log} is missing")
        points = noise_points(log)
        common = sorted(points)
        axis.plot(common, [points[cm] for cm in common], "o-", ms=3, label=corner)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("input noise (uV rms)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "deck":
        write_deck(sys.argv[2])
        return
    if len(sys.argv) != 4 or sys.argv[1] != "plot":
        fail("usage: datasheet_plots.py deck OUT.sp | plot MODEL_RUN NOISE_RUN_PREFIX")
    model_run, prefix = sys.argv[2], sys.argv[3]
    calibrated = model_figures.read_draw(os.path.join(model_run, "draws", "draw_000.txt"))
    if calibrated["calibration"] != "done":
        fail(f"draw 0 of {model_run}: calibration {calibrated['calibration']}")
    raw = raw_draw(model_run)
    plot_linearity(raw, calibrated, os.path.join(DOC, "model_dnl_inl.png"))
    plot_spectrum(calibrated, os.path.join(DOC, "model_spectrum.png"))
    plot_noise(prefix, os.path.join(DOC, "comparator_noise_cm.png"))
    for name, record in (("before", raw), ("after", calibrated)):
        dnl = model_figures.dnl(record["histogram"])
        print(f"draw 0 {name} calibration: peak DNL {np.max(np.abs(dnl)):.3f} LSB")
    print(f"draw 0 ENOB after calibration: "
          f"{model_figures.enob(calibrated['sine'], calibrated['cycles']):.3f} bits")


if __name__ == "__main__":
    main()
