import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "antenna"


def run(path, top="tile"):
    return subprocess.run([sys.executable, ROOT / "layout" / "antenna.py", str(path), "--top", top],
                          capture_output=True, text=True)


def test_clean_report_passes():
    result = run(CASES / "clean.lyrdb")
    assert result.returncode == 0, result.stderr
    assert "0 violations of 7 antenna rules in tile" in result.stdout


def test_violations_fail_and_are_counted():
    result = run(CASES / "violations.lyrdb")
    assert result.returncode == 1
    assert "Ant.b_Metal4: 2" in result.stdout
    assert "Ant.a: 3" in result.stdout  # an item placed three times counts three times
    assert "5 violations" in result.stdout


def test_missing_report_fails():
    result = run(CASES / "absent.lyrdb")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_unfinished_report_fails():
    result = run(CASES / "unfinished.lyrdb")
    assert result.returncode == 1
    assert "did not finish" in result.stderr


def test_report_on_another_cell_fails():
    result = run(CASES / "clean.lyrdb", top="pixel")
    assert result.returncode == 1
    assert "not 'pixel'" in result.stderr


def test_text_that_is_no_report_fails():
    result = run(ROOT / "tests" / "cases" / "layout" / "block_known.spice")
    assert result.returncode == 1
    assert "not a report database" in result.stderr
