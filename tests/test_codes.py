# ------------------------------------------------------------------------------
# test_codes.py    Tests of the converter code reader and figures
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import codes                                 # noqa: E402
import carry_codes                           # noqa: E402
import converter_codes                       # noqa: E402
import offset_gain                           # noqa: E402

HIGH = 1.2
STEP = 10e-9
PULSE = 714e-9


def write_trace(path, code_list, gap=10e-6):
    """A wrdata file with one CODE_VALID pulse a code, bits MSB first."""
    rows = []
    time = 0.0
    end = gap * (len(code_list) + 1)
    while time < end:
        slot = int(time // gap) - 1
        inside = slot >= 0 and (time - (slot + 1) * gap) < PULSE
        code = code_list[slot] if slot >= 0 else 0
        valid = HIGH if inside else 0.0
        bits = [HIGH if (code >> bit) & 1 else 0.0 for bit in range(9, -1, -1)]
        rows.append(" ".join(f"{time:.9e} {value:.4f}" for value in [valid] + bits))
        time += STEP
    path.write_text("\n".join(rows) + "\n")


def run_tool(name, path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / name), str(path)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Reading codes
# ------------------------------------------------------------------------------

def test_codes_read_back(tmp_path):
    sent = [0, 1023, 512, 341, 682, 1]
    trace = tmp_path / "codes.txt"
    write_trace(trace, sent)
    assert codes.read_codes(str(trace)) == sent


def test_missing_file_fails(tmp_path):
    with pytest.raises(codes.CodeError):
        codes.read_codes(str(tmp_path / "none.txt"))


def test_garbled_file_fails(tmp_path):
    trace = tmp_path / "codes.txt"
    write_trace(trace, [64] * 16)
    lines = trace.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(codes.CodeError):
        codes.read_codes(str(trace))


def test_dead_outputs_fail(tmp_path):
    trace = tmp_path / "codes.txt"
    write_trace(trace, [0] * 16)
    trace.write_text(trace.read_text().replace("1.2000", "0.0000"))
    with pytest.raises(codes.CodeError):
        codes.read_codes(str(trace))


# ------------------------------------------------------------------------------
# Converter figures
# ------------------------------------------------------------------------------

IDEAL_RAMP = [508, 509, 510, 511, 512, 513, 514, 515]


def test_ideal_converter():
    values, _, _ = converter_codes.figures(converter_codes.DC_CODES + IDEAL_RAMP)
    assert values["code_error_lsb"] == pytest.approx(0.0)
    assert values["inl_lsb"] == pytest.approx(0.0)
    assert values["ramp_rise_error_lsb"] == pytest.approx(0.0)


def test_ramp_equation_known_point():
    assert converter_codes.ramp_ideal(256, 32) == pytest.approx(508.0)
    assert converter_codes.ramp_ideal(256, 480) == pytest.approx(515.0)
    assert converter_codes.ramp_ideal(0, 0) == pytest.approx(-0.5)


def test_inl_bow_in_both_orders():
    dc = list(converter_codes.DC_CODES)
    dc[3] += 3
    dc[5] -= 1
    values, _, _ = converter_codes.figures(dc + IDEAL_RAMP)
    assert values["inl_lsb"] == pytest.approx(3.0)
    dc = list(converter_codes.DC_CODES)
    dc[3] -= 1
    dc[5] += 3
    values, _, _ = converter_codes.figures(dc + IDEAL_RAMP)
    assert values["inl_lsb"] == pytest.approx(3.0)


def test_gain_error_is_not_inl():
    dc = [round(511.5 + 1.02 * (code - 511.5)) for code in converter_codes.DC_CODES]
    values, _, _ = converter_codes.figures(dc + IDEAL_RAMP)
    assert values["inl_lsb"] <= 0.5
    assert values["code_error_lsb"] == pytest.approx(9.0)


def test_dead_fine_level_is_caught():
    values, _, _ = converter_codes.figures(converter_codes.DC_CODES + [512] * 8)
    assert values["ramp_rise_error_lsb"] == pytest.approx(7.0)
    assert values["code_error_lsb"] == pytest.approx(4.0)


def test_reversed_fine_level_is_caught():
    values, _, _ = converter_codes.figures(converter_codes.DC_CODES + IDEAL_RAMP[::-1])
    assert values["ramp_rise_error_lsb"] == pytest.approx(14.0)


def test_too_few_codes_fail():
    with pytest.raises(codes.CodeError):
        converter_codes.figures(converter_codes.DC_CODES)


# ------------------------------------------------------------------------------
# Offset and gain
# ------------------------------------------------------------------------------

def test_offset_sign():
    values, _, _ = offset_gain.figures([963, 67])
    assert values["offset_lsb"] == pytest.approx(3.5)
    values, _, _ = offset_gain.figures([955, 59])
    assert values["offset_lsb"] == pytest.approx(-4.5)


def test_gain_error_known_answer():
    values, _, _ = offset_gain.figures([511.5 + 448 * 1.02, 511.5 - 448 * 1.02])
    assert values["gain_error_pct"] == pytest.approx(2.0)
    assert values["offset_lsb"] == pytest.approx(0.0)


def test_swapped_levels_give_negative_gain():
    values, _, _ = offset_gain.figures([64, 959])
    assert values["gain_error_pct"] < -100


def test_offset_tool_missing_file_fails(tmp_path):
    result = run_tool("offset_gain.py", tmp_path / "none.txt")
    assert result.returncode != 0
    assert "=" not in result.stdout


# ------------------------------------------------------------------------------
# Mid-scale carry
# ------------------------------------------------------------------------------

def test_clean_carry():
    values, below, above = carry_codes.figures([959, 64, 511, 512])
    assert (below, above) == (511, 512)
    assert values["carry_step_error_lsb"] == pytest.approx(0.0)
    assert values["offset_lsb"] == pytest.approx(0.0)


def test_carry_jump_in_both_orders():
    values, _, _ = carry_codes.figures([959, 64, 509, 515])
    assert values["carry_step_error_lsb"] == pytest.approx(5.0)
    values, _, _ = carry_codes.figures([959, 64, 515, 509])
    assert values["carry_step_error_lsb"] == pytest.approx(7.0)


def test_carry_offset_and_gain_follow_the_levels():
    values, _, _ = carry_codes.figures([963, 67, 513, 514])
    assert values["offset_lsb"] == pytest.approx(3.5)
    assert values["gain_error_pct"] == pytest.approx(0.0)


def test_carry_too_few_codes_fail():
    with pytest.raises(codes.CodeError):
        carry_codes.figures([959, 64, 511])


def test_carry_tool_missing_file_fails(tmp_path):
    result = run_tool("carry_codes.py", tmp_path / "none.txt")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_carry_tool_prints_figures(tmp_path):
    trace = tmp_path / "codes.txt"
    write_trace(trace, [959, 64, 509, 515])
    result = run_tool("carry_codes.py", trace)
    assert result.returncode == 0
    assert "carry_step_error_lsb = 5.000" in result.stdout
