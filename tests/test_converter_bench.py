# ------------------------------------------------------------------------------
# test_converter_bench.py    Tests of the two-part converter bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import codes                                 # noqa: E402
import converter_bench                       # noqa: E402
from converter_codes import DC_CODES         # noqa: E402

RAMP = [508, 509, 510, 511, 512, 513, 514, 515]
DC_VALUES = {"first_valid_frame": 2.0, "top_min_v": -0.04}
RAMP_VALUES = {"top_min_v": -0.06, "test_entry_top_min_v": -0.05}


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_values_read_back(tmp_path):
    log = write_log(tmp_path / "run.log", [
        "Circuit: * converter_dc.sp",
        "first_valid_frame = 2.000000e+00",
        "top_min_v = -4.355153e-02",
        "No. of Data Rows : 99702",
    ])
    values = converter_bench.read_values(log)
    assert values == {"first_valid_frame": 2.0, "top_min_v": pytest.approx(-0.04355153)}


def test_simulator_error_fails(tmp_path):
    log = write_log(tmp_path / "run.log", [
        "first_valid_frame = 2.000000e+00",
        "doAnalyses: TRAN:  Timestep too small; time = 9.75059e-05",
    ])
    with pytest.raises(codes.CodeError):
        converter_bench.read_values(log)


def test_missing_value_fails():
    with pytest.raises(codes.CodeError):
        converter_bench.require({"top_min_v": -0.04}, "first_valid_frame", "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        converter_bench.read_values(str(tmp_path / "none.log"))


# ------------------------------------------------------------------------------
# Figures from both parts
# ------------------------------------------------------------------------------

def test_parts_combine_in_order():
    values, dc, ramp = converter_bench.combine([(DC_VALUES, DC_CODES), (RAMP_VALUES, [960] + RAMP)])
    assert dc == DC_CODES
    assert ramp == RAMP
    assert values["code_error_lsb"] == pytest.approx(0.0)
    assert values["first_valid_frame"] == 2.0
    assert values["test_entry_top_min_v"] == pytest.approx(-0.05)


def test_normal_frame_of_ramp_part_is_not_a_ramp_point():
    values, _, _ = converter_bench.combine([(DC_VALUES, DC_CODES), (RAMP_VALUES, [0] + RAMP)])
    assert values["ramp_rise_error_lsb"] == pytest.approx(0.0)
    assert values["code_error_lsb"] == pytest.approx(0.0)


def test_lowest_plate_in_both_orders():
    low_dc = dict(DC_VALUES, top_min_v=-0.09)
    values, _, _ = converter_bench.combine([(low_dc, DC_CODES), (RAMP_VALUES, [960] + RAMP)])
    assert values["top_min_v"] == pytest.approx(-0.09)
    values, _, _ = converter_bench.combine([(DC_VALUES, DC_CODES), (RAMP_VALUES, [960] + RAMP)])
    assert values["top_min_v"] == pytest.approx(-0.06)


def test_ramp_error_reaches_the_figures():
    values, _, _ = converter_bench.combine([(DC_VALUES, DC_CODES), (RAMP_VALUES, [960] + [512] * 8)])
    assert values["ramp_rise_error_lsb"] == pytest.approx(7.0)


def test_short_part_fails():
    with pytest.raises(codes.CodeError):
        converter_bench.combine([(DC_VALUES, DC_CODES[:7]), (RAMP_VALUES, [960] + RAMP)])
    with pytest.raises(codes.CodeError):
        converter_bench.combine([(DC_VALUES, DC_CODES), (RAMP_VALUES, RAMP)])


def test_deck_gets_header_cells_and_includes(tmp_path):
    deck = tmp_path / "part.sp"
    deck.write_text("Title line\n.include $ROOT/benches/test_pins_idle.spice\n"
                    ".model logic d_cosim simulation=\"$ROOT/build/logic.so\"\n.end\n")
    text = converter_bench.compose(str(deck), "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "Rten test_en 0 50" in lines
    assert f'simulation="{converter_bench.ROOT}/build/logic.so"' in text
    assert "$ROOT" not in text
    assert "Title line" not in text


def test_logic_that_did_not_load_fails(tmp_path):
    log = write_log(tmp_path / "run.log", [
        "Instance: a.xtop.actrl   Message: d_cosim failed to load simulation binary x.so.",
        "top_min_v = 9.8469500000e-01",
    ])
    with pytest.raises(codes.CodeError):
        converter_bench.read_values(log)
