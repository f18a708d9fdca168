#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sfdr.py    SFDR of the sampled-sine record from the sampling bench
# ------------------------------------------------------------------------------
"""Read the held differential samples that benches/sampling.sp writes with
wrdata (time and value a line) and print the spurious-free dynamic range.

The record must hold exactly 128 coherent samples, or the count given with
--samples or, from a row's parameters, in SIGNOFF_FRAMES. Any missing, short
or unreadable record exits non-zero without printing a figure."""

import cmath
import math
import os
import sys

from codes import CodeError, read_wrdata

SAMPLES = 128


class RecordError(Exception):
    pass


def read_record(path, samples=SAMPLES):
    try:
        _, columns = read_wrdata(path)
    except CodeError as error:
        raise RecordError(str(error))
    if len(columns) != 1:
        raise RecordError(f"{path}: expected time and value")
    values = columns[0]
    if len(values) != samples:
        raise RecordError(f"{path}: {len(values)} samples, expected {samples}")
    return values


def amplitudes(values):
    count = len(values)
    spectrum = []
    for k in range(count // 2 + 1):
        total = sum(value * cmath.exp(-2j * math.pi * k * n / count)
                    for n, value in enumerate(values))
        scale = 1 if k in (0, count // 2) else 2
        spectrum.append(scale * abs(total) / count)
    return spectrum


def sfdr(values):
    spectrum = amplitudes(values)
    bins = range(1, len(spectrum))
    fundamental = max(bins, key=lambda k: spectrum[k])
    if spectrum[fundamental] <= 0:
        raise RecordError("record holds no signal")
    spur = max((k for k in bins if k != fundamental), key=lambda k: spectrum[k])
    floor = max(spectrum[spur], 1e-300)
    return 20 * math.log10(spectrum[fundamental] / floor), spectrum[fundamental], fundamental, spur


def main(argv):
    samples = int(float(os.environ.get("SIGNOFF_FRAMES", SAMPLES)))
    if len(argv) > 2 and argv[1] == "--samples":
        samples = int(argv[2])
        argv = argv[:1] + argv[3:]
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "samples.txt")
    else:
        print("sfdr.py: no record given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2

    try:
        values = read_record(path, samples)
        ratio, amplitude, fundamental, spur = sfdr(values)
    except RecordError as error:
        print(f"sfdr.py: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {ratio:.2f}")
    print(f"fundamental_v = {amplitude:.5f}")
    print(f"fundamental_bin = {fundamental}")
    print(f"worst_spur_bin = {spur}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
