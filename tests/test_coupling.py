import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


def run(path):
    return subprocess.run([sys.executable, ROOT / "layout" / "coupling.py", str(path)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_known_couplings():
    values = figures(run(CASES / "known.spice"))
    assert values["g0"] == pytest.approx(0.006, abs=1e-6)  # two capacitors in parallel
    assert values["bl3"] == pytest.approx(0.012, abs=1e-6)  # the pair written in both orders
    assert values["g7"] == pytest.approx(0.02, abs=1e-6)  # continued line
    assert values["g1"] == 0.0 and values["bl1"] == 0.0  # coupling between two lines is not the node's
    assert values["total"] == pytest.approx(0.038, abs=1e-6)
    assert len(values) == 17


def test_missing_file_fails():
    result = run(CASES / "absent.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_value_fails():
    result = run(CASES / "garbled.spice")
    assert result.returncode != 0
    assert "zero" in result.stderr


def test_missing_line_fails():
    result = run(CASES / "no_line.spice")
    assert result.returncode != 0
    assert "bl7" in result.stderr


def test_capacitor_without_second_net_fails():
    result = run(CASES / "short_line.spice")
    assert result.returncode != 0
    assert ":3:" in result.stderr
