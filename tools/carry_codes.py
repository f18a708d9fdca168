#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# carry_codes.py    Mid-scale carry step, offset and gain
# ------------------------------------------------------------------------------

import os
import sys

import offset_gain
from codes import CodeError, fail, read_codes, run_folder

COUNT = 4


def figures(codes):
    """Codes of +0.875 V, -0.875 V and the centres of codes 511 and 512."""
    if len(codes) < COUNT:
        raise CodeError(f"{len(codes)} codes, expected {COUNT}")
    values, _, _ = offset_gain.figures(codes[:2])
    below, above = codes[2], codes[3]
    values["carry_step_error_lsb"] = abs(above - below - 1)
    return values, below, above


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(run_folder(), "codes.txt")
    try:
        codes = read_codes(path)
        values, below, above = figures(codes)
    except CodeError as error:
        fail(str(error))
    print(f"Codes at +0.875 V and -0.875 V: {codes[0]} {codes[1]}")
    print(f"Codes at the centres of 511 and 512: {below} {above}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
