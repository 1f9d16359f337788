import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trips"
sys.path.insert(0, str(ROOT / "benches"))

import trip_check  # noqa: E402
from readings import InputError  # noqa: E402


def line(name, trip, latch, slope=-1):
    return f"latch {name} trip {trip} set {latch} slope {slope}"


def check(*lines, count=None):
    return trip_check.check("\n".join(lines) + "\n", len(lines) if count is None else count)


# KNOWN ANSWERS

def test_lag_of_one_latch():
    lines, worst = check(line("xpix0/1", 10e-6, 10.0012e-6))
    assert worst == pytest.approx(1.2e-9, rel=1e-6)
    assert lines == ["trip lag xpix0/1: 1.20 ns of 5.00"]


def test_window_follows_a_slow_ramp():
    # 2 mV at 20 mV/us takes 100 ns, so a lag of 50 ns passes there and fails on a fast ramp
    assert check(line("slow", 10e-6, 10.05e-6, 20e3))[1] == pytest.approx(50e-9)
    with pytest.raises(InputError, match="more than 5.00 ns"):
        check(line("fast", 10e-6, 10.05e-6, 1e6))


def test_floor_of_five_nanoseconds():
    assert check(line("xpix0/1", 10e-6, 10.0049e-6))[1] == pytest.approx(4.9e-9)
    with pytest.raises(InputError, match="more than 5.00 ns"):
        check(line("xpix0/1", 10e-6, 10.0051e-6))


def test_worst_lag_in_both_orders():
    first, second = line("a/1", 2e-6, 2.0007e-6), line("b/1", 5e-6, 5.0031e-6)
    assert check(first, second)[1] == pytest.approx(3.1e-9)
    assert check(second, first)[1] == pytest.approx(3.1e-9)


def test_untripped_pixel_is_listed_and_passes():
    lines, worst = check(line("dark/1", -1, -1), line("lit/1", 2e-6, 2.001e-6))
    assert lines[0] == "trip lag dark/1: no trip"
    assert worst == pytest.approx(1e-9)


def test_column_case():
    lines, worst = trip_check.check((CASES / "column.log").read_text(), 4)
    assert worst == pytest.approx(1.1e-9, rel=1e-3)
    assert "trip lag xpix2/1: no trip" in lines


# MISSES

def test_latch_set_before_its_comparator_fails():
    with pytest.raises(InputError, match="1.10 ns before"):
        check(line("xpix0/1", 12.5523e-6, 12.5512e-6))


def test_latch_set_without_its_comparator_fails():
    with pytest.raises(InputError, match="without its comparator"):
        trip_check.check((CASES / "sf_cold_early.log").read_text(), 3)


def test_comparator_without_a_latch_fails():
    with pytest.raises(InputError, match="never set"):
        check(line("xpix0/1", 12.5e-6, -1))


def test_deck_where_no_latch_set_fails():
    with pytest.raises(InputError, match="no latch set"):
        check(line("dark/1", -1, -1))


# GARBLED INPUT

def test_garbled_line_fails():
    with pytest.raises(InputError, match="garbled"):
        trip_check.check((CASES / "garbled.log").read_text(), 2)


@pytest.mark.parametrize("text", [
    "latch a/1 trip x set 1e-6 slope 1",
    "latch a/1 trip 1e-6 set -2e-6 slope 1",
    "latch a/1 trip 1e-6 set 2e-6 slope nan",
    "latch a/1 trip 1e-6 set 2e-6 slope 1\nlatch a/1 trip 1e-6 set 2e-6 slope 1",
])
def test_bad_values_fail(text):
    with pytest.raises(InputError):
        trip_check.check(text, 1)


def test_wrong_count_fails():
    with pytest.raises(InputError, match="expected 5"):
        trip_check.check((CASES / "column.log").read_text(), 5)
    with pytest.raises(InputError, match="0 latch lines"):
        trip_check.check("", 1)


# COMMAND LINE

def run(arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, ROOT / "benches" / "trip_check.py", *arguments],
                          capture_output=True, text=True, env=environment)


def test_command_prints_the_worst_lag(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "column.log").read_text())
    completed = run(["--latches", "4"], tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines()[-1] == "trip_lag_max_ns = 1.100"


def test_command_fails_on_a_miss():
    completed = run(["--latches", "3", str(CASES / "sf_cold_early.log")])
    assert completed.returncode != 0 and " = " not in completed.stdout
    assert "without its comparator" in completed.stderr and "Traceback" not in completed.stderr


def test_command_fails_without_its_log(tmp_path):
    for completed in (run(["--latches", "4"]), run(["--latches", "4"], tmp_path)):
        assert completed.returncode != 0 and " = " not in completed.stdout
        assert "Traceback" not in completed.stderr
