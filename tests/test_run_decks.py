import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decks"


def run(tmp_path, decks, status=0, latches=2):
    # The stand-in simulator prints the case log named after each deck and exits with the given status.
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "ngspice"
    stand_in.write_text(f"#!/bin/sh\ncat \"{CASES}/$(basename \"$2\" .spice).log\"\nexit {status}\n")
    stand_in.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = {**os.environ, "PATH": f"{bin_folder}:{os.environ['PATH']}", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    completed = subprocess.run([sys.executable, ROOT / "benches" / "run_decks.py", "--latches", str(latches),
                                *decks],
                               capture_output=True, text=True, env=environment)
    return completed, folder


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    return [line for line in completed.stdout.splitlines() if " = " in line]


def failed(completed):
    assert completed.returncode != 0
    assert " = " not in completed.stdout
    assert completed.stderr.strip() and "Traceback" not in completed.stderr


def test_figures_and_run_log_in_order(tmp_path):
    decks = [CASES / "low.spice", CASES / "bright.spice"]
    completed, folder = run(tmp_path, decks)
    assert figures(completed) == ["c_low_ff = 4.9949837100e+01", "dark_code_low = 2.220000000e+02",
                                  "c_bright_ff = 1.926300000e+02", "dark_code_bright = 2.250000000e+02",
                                  "trip_lag_max_ns = 1.500"]
    log = (folder / "run.log").read_text()
    assert log.index("point low") < log.index("point bright")
    deck = (folder / "low.spice").read_text().splitlines()
    assert deck[:3] == ["transfer of the low range", ".include header.spice", ".include cells.spice"]
    assert str(ROOT) in deck[-1]

    (tmp_path / "swapped").mkdir()
    completed, folder = run(tmp_path / "swapped", decks[::-1])
    log = (folder / "run.log").read_text()
    assert log.index("point bright") < log.index("point low")
    assert figures(completed)[-1] == "trip_lag_max_ns = 1.500"


def test_failed_deck_fails(tmp_path):
    failed(run(tmp_path, [CASES / "low.spice", CASES / "bright.spice"], status=1)[0])


def test_fatal_line_fails(tmp_path):
    failed(run(tmp_path, [CASES / "low.spice", CASES / "stopped.spice"])[0])


def test_missing_deck_fails(tmp_path):
    failed(run(tmp_path, [CASES / "low.spice", CASES / "absent.spice"])[0])


def test_latch_set_before_its_comparator_fails(tmp_path):
    failed(run(tmp_path, [CASES / "low.spice", CASES / "early.spice"])[0])


def test_wrong_count_of_latches_fails(tmp_path):
    failed(run(tmp_path, [CASES / "low.spice", CASES / "bright.spice"], latches=7)[0])
