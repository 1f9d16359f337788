import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "counter"
PATCH = ROOT / "tests" / "faults" / "counter_binary_last_code.patch"
SEQUENCER_CASES = ROOT / "tests" / "cases" / "sequencer"
SEQUENCER_PATCH = ROOT / "tests" / "faults" / "sequencer_skips_last_column.patch"


def run(tmp_path, *arguments, path=None):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, ROOT / "benches" / "counter.py", *arguments],
                          capture_output=True, text=True, env=environment)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    return completed.stdout.splitlines()


def failed(completed):
    assert completed.returncode != 0
    assert " = " not in completed.stdout
    assert completed.stderr.strip() and "Traceback" not in completed.stderr


# CLEAN AND FAULTY COUNTER
def test_clean_counter(tmp_path):
    assert figures(run(tmp_path)) == ["failures = 0", "unknown_outputs = 0"]


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "gray_counter.sv", copy / "rtl")
    subprocess.run(["git", "apply", PATCH], cwd=copy, check=True)
    lines = figures(run(tmp_path, "--rtl", copy / "rtl" / "gray_counter.sv"))
    assert lines[0].startswith("failures = ")
    assert int(lines[0].split(" = ")[1]) > 0


# RESULT LINES
def test_known_count_passes_through(tmp_path):
    lines = figures(run(tmp_path, "--bench", "failures", CASES / "known_tb.sv"))
    assert lines == ["failures = 3", "unknown_outputs = 0"]


def test_missing_line_fails(tmp_path):
    failed(run(tmp_path, "--bench", "failures", CASES / "silent_tb.sv"))
    failed(run(tmp_path, "--bench", "unknown_outputs", CASES / "silent_tb.sv"))


def test_garbled_line_fails(tmp_path):
    failed(run(tmp_path, "--bench", "failures", CASES / "garbled_tb.sv"))


def test_doubled_line_fails(tmp_path):
    failed(run(tmp_path, "--bench", "failures", CASES / "doubled_tb.sv"))


# TOOLS AND FILES
def test_stopped_simulation_fails(tmp_path):
    failed(run(tmp_path, "--bench", "failures", CASES / "fatal_tb.sv"))


def test_compile_error_fails(tmp_path):
    failed(run(tmp_path, "--bench", "failures", CASES / "broken_tb.sv"))


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    failed(run(tmp_path, path=str(empty)))


def test_missing_rtl_fails(tmp_path):
    failed(run(tmp_path, "--rtl", tmp_path / "absent.sv"))


# TILE CONTROL
def test_clean_sequencer(tmp_path):
    assert figures(run(tmp_path, "--design", "sequencer")) == ["failures = 0", "unknown_outputs = 0"]


def test_sequencer_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", SEQUENCER_PATCH], cwd=copy, check=True)
    rtl = [copy / "rtl" / "gray_counter.sv", copy / "rtl" / "tile_control.sv"]
    lines = figures(run(tmp_path, "--design", "sequencer", "--rtl", *rtl))
    assert lines[0].startswith("failures = ")
    assert int(lines[0].split(" = ")[1]) > 0
    assert lines[1] == "unknown_outputs = 0"


def test_each_floating_bit_is_counted(tmp_path):
    # One floating output in each of four controls, counted at twelve points
    lines = figures(run(tmp_path, "--design", "sequencer",
                        "--rtl", SEQUENCER_CASES / "floating_overrun.sv",
                        "--bench", "failures", CASES / "known_tb.sv"))
    assert lines == ["failures = 3", "unknown_outputs = 48"]


def test_sequencer_missing_line_fails(tmp_path):
    failed(run(tmp_path, "--design", "sequencer", "--bench", "failures", CASES / "known_tb.sv",
               "--bench", "unknown_outputs", CASES / "silent_tb.sv"))


def test_sequencer_missing_rtl_fails(tmp_path):
    failed(run(tmp_path, "--design", "sequencer", "--rtl", ROOT / "rtl" / "gray_counter.sv",
               tmp_path / "absent.sv"))


def test_unknown_design_fails(tmp_path):
    failed(run(tmp_path, "--design", "adder"))
