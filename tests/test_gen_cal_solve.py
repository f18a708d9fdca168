# ------------------------------------------------------------------------------
# test_gen_cal_solve.py    Tests of the carry-step solve generator
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_cal_solve as gen                  # noqa: E402

SIXTEENTH = 1.0 / 16


@pytest.fixture(scope="module")
def solve():
    matrix, exact, coefficients = gen.build()
    return matrix, exact, coefficients


def planted_caps(errors=None, lower=0.0):
    caps = np.array(gen.UNITS, dtype=float)
    for index, error in (errors or {}).items():
        caps[index] += error
    caps[:5] *= 1.0 + lower
    return caps


# Capacitor index 9..5 carries decisions 1..5
PLANTED = [({index: sign * 0.3}, lower)
           for index in range(5, 10) for sign in (-1, 1) for lower in (-0.01, 0.0, 0.01)]
PLANTED += [({9: 0.3, 8: -0.3, 6: 0.3}, 0.01),
            ({9: -0.3, 5: 0.3}, -0.02),
            ({8: 0.3, 7: 0.3, 6: -0.3, 5: -0.3}, 0.0)]


# ------------------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------------------
def test_sensitivity_known_values(solve):
    matrix, _, _ = solve
    # Carry 16 sees W1 once and every lower decision against it
    assert matrix[15] == pytest.approx([1, -1, -1, -1, -1, -2], abs=1e-6)
    # Carry 1 sees W5 against the lower group
    assert matrix[0] == pytest.approx([0, 0, 0, 0, 1, -2], abs=1e-6)
    assert matrix[:, 5] == pytest.approx(-2.0, abs=1e-6)


def test_steps_of_a_planted_error():
    # +0.3 unit on the 256-unit capacitor widens the mid-scale carry only, by
    # 0.3 LSB on each side of it, because either first decision leaves 0.3 unit
    # that the lower capacitors cannot take back
    steps = gen.carry_steps(gen.weights_from_caps(planted_caps({9: 0.3})))
    assert steps[15] == pytest.approx(0.6, abs=0.01)
    assert np.abs(np.delete(steps, 15)).max() < 0.02


# ------------------------------------------------------------------------------
# Fixed-point map
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("errors,lower", PLANTED)
def test_planted_errors_recovered(solve, errors, lower):
    _, _, coefficients = solve
    truth = np.array(gen.weights_from_caps(planted_caps(errors, lower)))
    steps = gen.carry_steps(truth)
    sums = gen.accumulate(coefficients, [gen.step_fixed(s) for s in steps])
    scale = 2.0**-gen.ACC_FRAC
    fine = [s * scale for s in sums[:5]] + [sums[5] * scale / 2**n for n in range(4)]
    fine.append(-sum(fine))
    assert np.abs(np.array(gen.NOMINAL) + fine - truth).max() < SIXTEENTH

    weights = np.array(gen.calibrated_weights(coefficients, steps))
    assert weights.sum() == 16 * 1024
    assert np.abs(weights / 16 - np.array(gen.NOMINAL) - fine).max() <= SIXTEENTH


def test_lower_group_sign(solve):
    _, _, coefficients = solve
    truth = gen.weights_from_caps(planted_caps(lower=0.02))
    weights = gen.calibrated_weights(coefficients, gen.carry_steps(truth))
    assert weights[5] > 16 * 16 and weights[0] < 16 * 512


# ------------------------------------------------------------------------------
# Carry step from counts
# ------------------------------------------------------------------------------
def test_step_from_counts_known_answer():
    assert gen.step_from_counts([256, 300, 280, 256]) == (False, 272)
    assert gen.step_from_counts([256, 200, 230, 256]) == (True, 328)
    assert gen.carry_step([256, 300, 280, 256]) == pytest.approx(68 / 256)


def test_step_uses_outer_codes_as_reference():
    # A wider outer code lowers the step, in either position
    assert gen.carry_step([300, 256, 256, 256]) < 0
    assert gen.carry_step([256, 256, 256, 300]) < 0
    assert gen.carry_step([256, 300, 256, 256]) == pytest.approx(gen.carry_step([256, 256, 300, 256]))


@pytest.mark.parametrize("hits", [[256, 0, 256, 256], [256, 256, 256], [0, 256, 256, 256]])
def test_bad_counts_fail(hits):
    with pytest.raises(gen.SolveError):
        gen.carry_step(hits)


def test_step_out_of_range_fails():
    with pytest.raises(gen.SolveError):
        gen.step_from_counts([10, 200, 200, 10])


def test_missing_step_fails(solve):
    _, _, coefficients = solve
    with pytest.raises(gen.SolveError):
        gen.accumulate(coefficients, [(False, 0)] * 30)


def test_missing_code_fails():
    # +1.5 unit on the 16-unit capacitor leaves code 31 empty
    with pytest.raises(gen.SolveError):
        gen.carry_steps(gen.weights_from_caps(planted_caps({5: 1.5})))


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------
def test_package_is_current():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_cal_solve.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_check_fails_on_a_changed_package(tmp_path):
    stale = tmp_path / "cal_solve_pkg.sv"
    stale.write_text(gen.PACKAGE.read_text().replace("5'd16", "5'd17", 1))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_cal_solve.py"),
                             "--check", "--out", str(stale)], capture_output=True, text=True)
    assert result.returncode != 0
