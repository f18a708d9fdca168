# ------------------------------------------------------------------------------
# test_model_figures.py    Figures of the model draws
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

from model_figures import (CODES, WINDOWS, FigureError, dnl, enob, figures, ramp_dnl_error,  # noqa: E402
                           read_draw, window_dnl)

SAMPLES = 4096
CYCLES = 67


# ------------------------------------------------------------------------------
# Draw files
# ------------------------------------------------------------------------------

def sine_codes(amplitude=500.0, noise=0.0, seed=3):
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.1
    rng = np.random.default_rng(seed)
    return np.round(511.5 + amplitude * np.sin(phase) + noise * rng.standard_normal(SAMPLES)).astype(int)


def flat_windows(hits=(256, 256, 256, 256)):
    return [[m, 1, 1, *hits] for m in range(1, WINDOWS + 1)]


def write_draw(path, draw=0, calibration="done", windows=None, reference=None, histogram=None,
               sine=None, cycles=CYCLES, end=True):
    windows = flat_windows() if windows is None else windows
    reference = np.full(CODES, 1024) if reference is None else reference
    histogram = np.full(CODES, 256) if histogram is None else histogram
    sine = sine_codes() if sine is None else sine
    lines = [f"draw {draw}", f"calibration {calibration}", f"windows {WINDOWS}"]
    lines += [" ".join(str(value) for value in row) for row in windows]
    for name, counts in (("reference", reference), ("histogram", histogram)):
        lines.append(f"{name} {CODES}")
        lines += [" ".join(str(value) for value in counts[i:i + 16]) for i in range(0, CODES, 16)]
    lines.append(f"sine {len(sine)} {cycles}")
    lines += [" ".join(str(value) for value in sine[i:i + 16]) for i in range(0, len(sine), 16)]
    if end:
        lines.append("end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Signals with known answers
# ------------------------------------------------------------------------------

def test_dnl_of_one_wide_and_one_narrow_code():
    counts = np.full(CODES, 256)
    counts[100] = 384            # +0.5 LSB
    counts[101] = 128            # -0.5 LSB
    values = dnl(counts)
    assert values[99] == pytest.approx(0.5)
    assert values[100] == pytest.approx(-0.5)
    assert np.max(np.abs(np.delete(values, [99, 100]))) < 1e-12


def test_dnl_leaves_out_the_end_codes():
    counts = np.full(CODES, 256)
    counts[0] = 5000
    counts[-1] = 3
    assert np.max(np.abs(dnl(counts))) == pytest.approx(0.0)


def test_window_dnl_takes_its_height_from_the_outer_codes():
    assert window_dnl([200, 300, 250, 200]) == pytest.approx([0.0, 0.5, 0.25, 0.0])


def test_ramp_dnl_error_is_peak_to_peak_over_counted_windows():
    windows = flat_windows()
    windows[4] = [5, 1, 1, 256, 320, 256, 256]       # +0.25 LSB on code 159
    windows[9] = [10, 1, 1, 256, 192, 256, 256]      # -0.25 LSB on code 319
    windows[20] = [21, 1, 0, 256, 512, 256, 256]     # failed window, left out
    reference = np.full(CODES, 1024)
    assert ramp_dnl_error(windows, reference) == pytest.approx(0.5)


def test_ramp_dnl_error_counts_an_error_of_the_reference():
    reference = np.full(CODES, 1024)
    reference[32 * 7 - 1] = 1024 + 256              # reference +0.25 LSB, ramp flat
    assert ramp_dnl_error(flat_windows(), reference) == pytest.approx(0.25)


def test_ramp_dnl_error_needs_a_counted_window():
    windows = [[m, 1, 0, 256, 256, 256, 256] for m in range(1, WINDOWS + 1)]
    with pytest.raises(FigureError):
        ramp_dnl_error(windows, np.full(CODES, 1024))


def test_enob_of_a_quantised_sine():
    # Ideal rounding of a 500-code sine gives about 9.97 bits (SNR 6.02 N + 1.76 dB
    # for a 1000-code span), far from half or twice the bits.
    assert enob(sine_codes(), CYCLES) == pytest.approx(9.96, abs=0.05)


def test_enob_with_known_noise():
    # 1 LSB rms of added noise against 0.29 LSB of quantisation
    amplitude, noise = 500.0, 1.0
    sinad = 10 * np.log10(amplitude ** 2 / 2 / (noise ** 2 + 1 / 12))
    expected = (sinad - 1.76) / 6.02
    assert enob(sine_codes(amplitude, noise), CYCLES) == pytest.approx(expected, abs=0.05)


def test_enob_rejects_a_wrong_cycle_count():
    with pytest.raises(FigureError):
        enob(sine_codes(), SAMPLES)


# ------------------------------------------------------------------------------
# Worst over draws
# ------------------------------------------------------------------------------

def wide(code, extra):
    counts = np.full(CODES, 256)
    counts[code] += extra
    return counts


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_picked_in_either_order(tmp_path, order):
    good = dict(histogram=wide(300, 26), sine=sine_codes(), windows=flat_windows())
    windows = flat_windows()
    windows[3] = [4, 1, 1, 256, 352, 256, 256]
    bad = dict(histogram=wide(300, 128), sine=sine_codes(500.0, 2.0), windows=windows)
    for draw, record in zip(order, (good, bad)):
        write_draw(tmp_path / f"draw_{draw:03d}.txt", draw=draw, **record)
    values = figures(str(tmp_path), 2)
    counts = wide(300, 128)
    assert values["dnl_peak_lsb"] == pytest.approx(np.max(np.abs(dnl(counts))))
    assert values["ramp_dnl_error_pp_lsb"] == pytest.approx(0.375)
    assert values["enob_bits"] == pytest.approx(enob(sine_codes(500.0, 2.0), CYCLES))
    assert values["enob_bits"] < enob(sine_codes(), CYCLES) - 1


def test_failed_calibration_is_counted(tmp_path):
    write_draw(tmp_path / "draw_000.txt", calibration="failed")
    write_draw(tmp_path / "draw_001.txt", draw=1)
    assert figures(str(tmp_path), 2)["cal_failures"] == 1


def test_draw_without_a_window_leaves_the_ramp_error_out(tmp_path):
    windows = [[m, 1, 0, 0, 0, 0, 0] for m in range(1, WINDOWS + 1)]
    write_draw(tmp_path / "draw_000.txt", calibration="failed", windows=windows)
    write_draw(tmp_path / "draw_001.txt", draw=1)
    values = figures(str(tmp_path), 2)
    assert "ramp_dnl_error_pp_lsb" not in values
    assert values["cal_failures"] == 1
    assert values["windows_ok_min"] == 0


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_draw_fails(tmp_path):
    write_draw(tmp_path / "draw_000.txt")
    with pytest.raises(FigureError):
        figures(str(tmp_path), 2)


def test_uncalibrated_draw_fails(tmp_path):
    write_draw(tmp_path / "draw_000.txt", calibration="skipped")
    with pytest.raises(FigureError):
        figures(str(tmp_path), 1)


def test_truncated_draw_fails(tmp_path):
    write_draw(tmp_path / "draw_000.txt", end=False)
    with pytest.raises(FigureError):
        read_draw(str(tmp_path / "draw_000.txt"))


@pytest.mark.parametrize("change", [
    ("histogram 1024", "histogram 1000"),
    ("calibration done", "calibration maybe"),
    ("\n5 1 1 256 256 256 256\n", "\n5 1 1 256 256 2x6 256\n"),
    ("\n5 1 1 256 256 256 256\n", "\n6 1 1 256 256 256 256\n"),
])
def test_garbled_draw_fails(tmp_path, change):
    path = tmp_path / "draw_000.txt"
    write_draw(path)
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(FigureError):
        read_draw(str(path))


def test_sine_code_out_of_range_fails(tmp_path):
    sine = sine_codes()
    sine[10] = -1
    write_draw(tmp_path / "draw_000.txt", sine=sine)
    with pytest.raises(FigureError):
        figures(str(tmp_path), 1)
