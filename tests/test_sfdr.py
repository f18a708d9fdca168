# ------------------------------------------------------------------------------
# test_sfdr.py    Tests of the sampled-sine SFDR measurement
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "sfdr.py"
CASES = ROOT / "tests" / "cases"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# known answers

def test_tone_with_spur_60_db_down():
    result = run(CASES / "sfdr_spur_high_bin.txt")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert abs(values["sfdr_db"] - 60.0) < 0.01
    assert abs(values["fundamental_v"] - 1.0) < 1e-4
    assert values["fundamental_bin"] == 13
    assert values["worst_spur_bin"] == 39


def test_larger_spur_wins_in_either_bin_order():
    high = figures(run(CASES / "sfdr_spur_high_bin.txt").stdout)
    low = figures(run(CASES / "sfdr_spur_low_bin.txt").stdout)
    assert abs(high["sfdr_db"] - 60.0) < 0.01
    assert abs(low["sfdr_db"] - 60.0) < 0.01
    assert high["worst_spur_bin"] == 39
    assert low["worst_spur_bin"] == 26


def test_record_from_signoff_dir(tmp_path):
    (tmp_path / "samples.txt").write_text((CASES / "sfdr_spur_low_bin.txt").read_text())
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = run(env=env)
    assert result.returncode == 0
    assert abs(figures(result.stdout)["sfdr_db"] - 60.0) < 0.01


def write_tone(path, count, tone_bin, spur_bin, spur_db):
    spur = 10 ** (-spur_db / 20)
    path.write_text("".join(
        f" {n * 1e-5:.8e}  {math.sin(2 * math.pi * tone_bin * n / count) + spur * math.cos(2 * math.pi * spur_bin * n / count):.12e} \n"
        for n in range(count)))


def test_record_length_from_row_parameters(tmp_path):
    path = tmp_path / "samples.txt"
    write_tone(path, 32, 15, 5, 60.0)
    env = {"SIGNOFF_FRAMES": "32", "PATH": "/usr/bin:/bin"}
    values = figures(run(path, env=env).stdout)
    assert abs(values["sfdr_db"] - 60.0) < 0.01
    assert values["fundamental_bin"] == 15
    assert values["worst_spur_bin"] == 5


def test_record_length_must_match_row_parameters(tmp_path):
    env = {"SIGNOFF_FRAMES": "32", "PATH": "/usr/bin:/bin"}
    assert_refused(run(CASES / "sfdr_spur_high_bin.txt", env=env))
    path = tmp_path / "samples.txt"
    write_tone(path, 32, 15, 5, 60.0)
    assert_refused(run(path))


# bad records

def assert_refused(result):
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout


def test_missing_record(tmp_path):
    assert_refused(run(tmp_path / "samples.txt"))


def test_short_record():
    assert_refused(run(CASES / "sfdr_short.txt"))


def test_nan_in_record():
    assert_refused(run(CASES / "sfdr_garbled.txt"))


def test_text_in_record(tmp_path):
    lines = (CASES / "sfdr_spur_high_bin.txt").read_text().splitlines()
    lines[10] = " 1.1e-04  Error: no such vector"
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run(path))


def test_flat_record(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("".join(f" {n:d}e-5  0.0 \n" for n in range(128)))
    assert_refused(run(path))
