# ------------------------------------------------------------------------------
# model_figures.py    DNL, ramp DNL error and ENOB from model draws
# ------------------------------------------------------------------------------

import os

import numpy as np

CODES = 1024
WINDOWS = 31


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Draw files
# ------------------------------------------------------------------------------

def _integers(line, path, number, count=None):
    try:
        values = [int(word) for word in line.split()]
    except ValueError:
        raise FigureError(f"{path}:{number}: not integers")
    if count is not None and len(values) != count:
        raise FigureError(f"{path}:{number}: expected {count} values, got {len(values)}")
    return values


def _heading(lines, index, path, name, fields):
    if index >= len(lines):
        raise FigureError(f"{path}: ends before {name}")
    words = lines[index].split()
    if len(words) != fields + 1 or words[0] != name:
        raise FigureError(f"{path}:{index + 1}: expected '{name}' with {fields} fields")
    return words[1:]


def _block(lines, index, path, total):
    """Integers over as many lines as it takes to reach total values."""
    values = []
    while len(values) < total:
        if index >= len(lines):
            raise FigureError(f"{path}: ends inside a block")
        values += _integers(lines[index], path, index + 1)
        index += 1
    if len(values) != total:
        raise FigureError(f"{path}:{index}: block overruns {total} values")
    return np.array(values), index


def read_draw(path):
    """One draw file of the model testbench."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]

    draw = {}
    _heading(lines, 0, path, "draw", 1)
    draw["calibration"] = _heading(lines, 1, path, "calibration", 1)[0]
    if draw["calibration"] not in ("done", "failed", "skipped", "missing"):
        raise FigureError(f"{path}: unknown calibration state {draw['calibration']}")
    if _heading(lines, 2, path, "windows", 1) != [str(WINDOWS)]:
        raise FigureError(f"{path}: expected {WINDOWS} windows")
    if len(lines) < 3 + WINDOWS:
        raise FigureError(f"{path}: ends inside the windows")
    windows = np.array([_integers(lines[3 + m], path, 4 + m, 7) for m in range(WINDOWS)])
    if not np.array_equal(windows[:, 0], np.arange(1, WINDOWS + 1)):
        raise FigureError(f"{path}: windows out of order")
    draw["windows"] = windows
    index = 3 + WINDOWS

    for name in ("reference", "histogram"):
        if _heading(lines, index, path, name, 1) != [str(CODES)]:
            raise FigureError(f"{path}: {name} is not {CODES} codes")
        draw[name], index = _block(lines, index + 1, path, CODES)
        if np.any(draw[name] < 0):
            raise FigureError(f"{path}: negative count in {name}")

    samples, cycles = (int(word) for word in _heading(lines, index, path, "sine", 2))
    draw["sine"], index = _block(lines, index + 1, path, samples)
    draw["cycles"] = cycles
    if index != len(lines) - 1 or lines[index] != "end":
        raise FigureError(f"{path}: no end line")
    return draw


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def dnl(histogram):
    """DNL of codes 1 to 1022 from a ramp histogram, in LSB."""
    counts = np.asarray(histogram, dtype=float)
    if counts.shape != (CODES,):
        raise FigureError(f"histogram of {counts.shape} codes, expected {CODES}")
    inner = counts[1:-1]
    if inner.sum() <= 0:
        raise FigureError("empty histogram")
    return inner / inner.mean() - 1


def window_dnl(counts):
    """DNL of codes 32m-2 to 32m+1 from their counts, H from the two outer codes."""
    counts = np.asarray(counts, dtype=float)
    height = (counts[0] + counts[3]) / 2
    if height <= 0:
        raise FigureError("window without counts on its outer codes")
    return counts / height - 1


def ramp_dnl_error(windows, reference):
    """Peak to peak of the embedded ramp's DNL against the reference ramp's,
    over every code of every window that the calibration counted."""
    differences = []
    for m, seen, ok, *hits in windows:
        if seen < 1 or not ok:
            continue
        codes = slice(32 * m - 2, 32 * m + 2)
        differences += list(window_dnl(hits) - window_dnl(reference[codes]))
    if not differences:
        raise FigureError("no window succeeded")
    return max(differences) - min(differences)


def enob(codes, cycles):
    """ENOB of a coherent sine from its codes, noise and distortion from every
    bin but DC and the signal."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 64 or np.any(codes < 0) or np.any(codes > CODES - 1):
        raise FigureError("sine codes missing or out of range")
    if not 0 < cycles < codes.size // 2:
        raise FigureError(f"{cycles} cycles do not fit {codes.size} samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise FigureError("sine spectrum has no signal or no noise")
    sinad = 10 * np.log10(signal / rest)
    return (sinad - 1.76) / 6.02


def figures(folder, draws, calibrated=True):
    """Worst figures over the draws in folder. Every draw must have been
    calibrated unless calibrated is False, which gives raw figures. The ramp
    DNL error is left out when a draw has no counted window, so that the
    calibration failures are still reported."""
    worst = {"dnl_peak_lsb": -np.inf, "ramp_dnl_error_pp_lsb": -np.inf, "enob_bits": np.inf}
    failures = 0
    windows_ok = CODES
    without_window = 0
    for draw in range(draws):
        record = read_draw(os.path.join(folder, f"draw_{draw:03d}.txt"))
        state = record["calibration"]
        if calibrated and state not in ("done", "failed"):
            raise FigureError(f"draw {draw}: calibration {state}")
        failures += state == "failed"
        worst["dnl_peak_lsb"] = max(worst["dnl_peak_lsb"], np.max(np.abs(dnl(record["histogram"]))))
        worst["enob_bits"] = min(worst["enob_bits"], enob(record["sine"], record["cycles"]))
        if calibrated:
            windows = record["windows"]
            counted = int(np.sum((windows[:, 1] > 0) & (windows[:, 2] > 0)))
            windows_ok = min(windows_ok, counted)
            if counted == 0:
                without_window += 1
                continue
            worst["ramp_dnl_error_pp_lsb"] = max(worst["ramp_dnl_error_pp_lsb"],
                                                 ramp_dnl_error(windows, record["reference"]))
    if draws < 1:
        raise FigureError("no draws")
    if not calibrated:
        return {"raw_dnl_peak_lsb": worst["dnl_peak_lsb"], "raw_enob_bits": worst["enob_bits"]}
    if without_window:
        del worst["ramp_dnl_error_pp_lsb"]
    worst["cal_failures"] = failures
    worst["windows_ok_min"] = windows_ok
    return worst
