#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_cal_solve.py    Carry-step solve map and its SystemVerilog package
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Converter and calibration constants
# ------------------------------------------------------------------------------
UNITS       = [1, 1, 2, 4, 8, 16, 32, 64, 128, 256]      # by capacitor index
NOMINAL     = [2.0 * UNITS[10 - k] for k in range(1, 11)]  # W_k in LSB, k = 1..10
CARRIES     = range(1, 32)
UPPER       = 5                                          # decisions with own unknowns
LOWER_SUM   = sum(NOMINAL[UPPER:])                       # 32 LSB
FULL_SCALE  = 1024.0
CONSTRAINT  = np.array([1.0] * UPPER + [LOWER_SUM / NOMINAL[UPPER]])

# Fixed-point formats, as fractional bits in LSB
STEP_FRAC   = 10
STEP_INT    = 4                                          # |step| below 16 LSB
COEFF_FRAC  = 12
ACC_FRAC    = 14
WEIGHT_FRAC = 4

DELTA       = 0.01                                       # LSB, for the sensitivities

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "cal_solve_pkg.sv"


class SolveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Behavioural SAR
# ------------------------------------------------------------------------------
def clip_code(value):
    return min(max(value, 0), 1023)


def segments(weights, low, high):
    """Code intervals of the differential input x (LSB) between low and high.

    weights are the real weights of decisions 1..10 in LSB; the capacitor that
    decision k switches is half of W_k. Each comparison of the monotonic SAR is
    x > t for a threshold t set by the earlier decisions, so the decision tree
    gives exact, ordered intervals. The code uses nominal weights.
    """
    out = []

    def walk(k, threshold, a, b, total):
        if k == 11:
            if a < min(b, threshold):
                out.append((a, min(b, threshold), clip_code(int(total) - 1)))
            if max(a, threshold) < b:
                out.append((max(a, threshold), b, clip_code(int(total))))
            return
        cap = weights[k - 1] / 2.0
        if a < threshold:
            walk(k + 1, threshold - cap, a, min(b, threshold), total)
        if b > threshold:
            walk(k + 1, threshold + cap, max(a, threshold), b, total + NOMINAL[k - 1])

    walk(1, 0.0, low, high, 0.0)
    return out


def window_hits(weights, m):
    """Widths of codes 32m-2 .. 32m+1 between the first 32m-2 and the first
    code of 32m+3 or above, as the ramp stepper counts them."""
    centre = 32 * m - 512
    pieces = segments(weights, centre - 10.0, centre + 10.0)
    start = next((a for a, b, code in pieces if code == 32 * m - 2), None)
    if start is None:
        raise SolveError(f"carry {m}: code {32 * m - 2} not reached")
    stop = next((a for a, b, code in pieces if a > start and code >= 32 * m + 3), None)
    if stop is None:
        raise SolveError(f"carry {m}: code {32 * m + 3} not reached")
    hits = [0.0] * 4
    for a, b, code in pieces:
        offset = code - (32 * m - 2)
        if 0 <= offset < 4:
            hits[offset] += max(0.0, min(b, stop) - max(a, start))
    return hits


def carry_step(hits):
    """Carry step in LSB from the four counts, outer codes as reference."""
    if len(hits) != 4:
        raise SolveError(f"{len(hits)} counts, expected 4")
    if min(hits) <= 0:
        raise SolveError("a code got no count")
    reference = (hits[0] + hits[3]) / 2.0
    return (hits[1] + hits[2] - hits[0] - hits[3]) / reference


def carry_steps(weights):
    return np.array([carry_step(window_hits(weights, m)) for m in CARRIES])


def weights_from_unknowns(unknowns):
    """Decisions 1..5 move by their own error, decisions 6..10 by one scale,
    given as the change of W6 in LSB."""
    weights = list(NOMINAL)
    for k in range(UPPER):
        weights[k] += unknowns[k]
    scale = 1.0 + unknowns[UPPER] / NOMINAL[UPPER]
    for k in range(UPPER, 10):
        weights[k] *= scale
    return weights


def weights_from_caps(caps):
    """True weights in LSB of capacitor sizes by index, summing to 1024."""
    caps = np.asarray(caps, dtype=float)
    return [FULL_SCALE * caps[10 - k] / caps.sum() for k in range(1, 11)]


# ------------------------------------------------------------------------------
# Constrained least-squares map
# ------------------------------------------------------------------------------
def sensitivity():
    columns = []
    for j in range(UPPER + 1):
        plus = np.zeros(UPPER + 1)
        plus[j] = DELTA
        step_up = carry_steps(weights_from_unknowns(plus))
        step_down = carry_steps(weights_from_unknowns(-plus))
        columns.append((step_up - step_down) / (2 * DELTA))
    return np.column_stack(columns)


def solve_map(matrix):
    """Map from the 31 steps to the six unknowns, least squares on the plane
    where the ten weights sum to 1024 LSB."""
    _, _, vt = np.linalg.svd(CONSTRAINT[np.newaxis, :])
    basis = vt[1:].T
    reduced = matrix @ basis
    if np.linalg.cond(reduced) > 1e3:
        raise SolveError("carry steps do not determine the weights")
    return basis @ np.linalg.pinv(reduced)


# ------------------------------------------------------------------------------
# Fixed point, bit for bit as cal_engine computes it
# ------------------------------------------------------------------------------
def quantise_map(solve):
    return np.rint(solve * 2**COEFF_FRAC).astype(int)


def step_fixed(step):
    """Sign and magnitude in 1/2^STEP_FRAC LSB, truncated as the divider does."""
    magnitude = int(abs(step) * 2**STEP_FRAC)
    if magnitude >= 2**(STEP_FRAC + STEP_INT):
        raise SolveError(f"carry step {step:.3f} LSB out of range")
    return step < 0, magnitude


def step_from_counts(hits):
    numerator = 2 * (hits[1] + hits[2] - hits[0] - hits[3])
    denominator = hits[0] + hits[3]
    if min(hits) <= 0:
        raise SolveError("a code got no count")
    if abs(numerator) >= 2**STEP_INT * denominator:
        raise SolveError("carry step out of range")
    return numerator < 0, (abs(numerator) << STEP_FRAC) // denominator


def accumulate(coefficients, fixed_steps):
    if len(fixed_steps) != len(CARRIES):
        raise SolveError(f"{len(fixed_steps)} carry steps, expected {len(CARRIES)}")
    shift = STEP_FRAC + COEFF_FRAC - ACC_FRAC
    sums = [0] * (UPPER + 1)
    for m_index, (negative, magnitude) in enumerate(fixed_steps):
        for j in range(UPPER + 1):
            product = (int(coefficients[j, m_index]) * magnitude + (1 << (shift - 1))) >> shift
            sums[j] += -product if negative else product
    return sums


def weight_corrections(sums):
    """Corrections in 1/16 LSB for decisions 1..10, rounded on the running
    sum so that they add up to zero."""
    fine = list(sums[:UPPER]) + [sums[UPPER] >> n for n in range(4)]
    shift = ACC_FRAC - WEIGHT_FRAC
    corrections = []
    running, previous = 0, 0
    for k in range(10):
        if k < 9:
            running += fine[k]
            rounded = (running + (1 << (shift - 1))) >> shift
        else:
            rounded = 0
        corrections.append(rounded - previous)
        previous = rounded
    return corrections


def calibrated_weights(coefficients, steps):
    """Weights of decisions 1..10 in 1/16 LSB from carry steps in LSB."""
    sums = accumulate(coefficients, [step_fixed(s) for s in steps])
    corrections = weight_corrections(sums)
    return [int(16 * NOMINAL[k]) + corrections[k] for k in range(10)]


# ------------------------------------------------------------------------------
# Package text
# ------------------------------------------------------------------------------
def package_text(coefficients):
    bound = np.abs(coefficients).sum(axis=1).max() * 2**(STEP_FRAC + STEP_INT)
    acc_bits = int(np.ceil(np.log2(bound))) - (STEP_FRAC + COEFF_FRAC - ACC_FRAC) + 2
    coeff_bits = int(np.ceil(np.log2(np.abs(coefficients).max() + 1))) + 1

    rule = "// " + "-" * 77
    lines = [
        rule,
        "// cal_solve_pkg.sv    Carry solve coefficients (generated, do not edit)",
        rule,
        "",
        "// Written by tools/gen_cal_solve.py, which must be rerun after a change of the solve.",
        "",
        "package cal_solve_pkg;",
        "",
        f"  localparam int STEP_FRAC   = {STEP_FRAC};",
        f"  localparam int STEP_INT    = {STEP_INT};",
        f"  localparam int COEFF_FRAC  = {COEFF_FRAC};",
        f"  localparam int COEFF_WIDTH = {coeff_bits};",
        f"  localparam int ACC_FRAC    = {ACC_FRAC};",
        f"  localparam int ACC_WIDTH   = {acc_bits};",
        "",
        "  // Gains of carry m onto the errors of W1..W5 and W6",
        "  function automatic logic signed [COEFF_WIDTH-1:0] coeff(input logic [4:0] m,",
        "                                                          input logic [2:0] j);",
        "    case ({m, j})",
    ]
    for m_index, m in enumerate(CARRIES):
        for j in range(UPPER + 1):
            value = int(coefficients[j, m_index])
            if value:
                sign = "-" if value < 0 else " "
                lines.append(f"      {{5'd{m:<2d}, 3'd{j}}}: coeff = {sign}{coeff_bits}'sd{abs(value)};")
    lines += [
        "      default:        coeff = '0;",
        "    endcase",
        "  endfunction",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def build():
    matrix = sensitivity()
    solve = solve_map(matrix)
    return matrix, solve, quantise_map(solve)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=PACKAGE)
    parser.add_argument("--check", action="store_true",
                        help="fail if the package differs from a fresh build")
    args = parser.parse_args()
    try:
        _, _, coefficients = build()
    except SolveError as error:
        print(f"gen_cal_solve: {error}", file=sys.stderr)
        return 1
    text = package_text(coefficients)
    if args.check:
        if not args.out.is_file() or args.out.read_text() != text:
            print(f"gen_cal_solve: {args.out} is out of date", file=sys.stderr)
            return 1
        return 0
    args.out.write_text(text)
    print(f"gen_cal_solve: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
